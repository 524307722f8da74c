"""Nitrel's model: gain, compression, supply sensitivity, pair imbalance and noise floor"""
