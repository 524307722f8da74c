"""Nitrel measurement code: wrdata tables, S-parameters, transient gain, loop gain."""
