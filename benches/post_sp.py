"""Nitrel S-parameter figures"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from measure.rf import at_frequency, band_min, db20, group_delay, mixed_mode_3port, rollett, s_from_columns
from measure.report import report
from measure.wrdata import read_wrdata

F0 = 4.5e9
F_LOW = 0.1e9
F_HIGH = 20e9
NAMES = [f"S_{i}_{j}" for j in (1, 2, 3) for i in (1, 2, 3)]
# UWB channel 3, over which the high range's group delay is read
CHANNEL_LOW = 4243.2e6
CHANNEL_HIGH = 4742.4e6


def load_range(folder, label):
    # join the sweep with its exact points (4.5, 12.25 and 20 GHz)
    sweep = read_wrdata(os.path.join(folder, f"sp_{label}_sweep.dat"), NAMES)
    points = read_wrdata(os.path.join(folder, f"sp_{label}_points.dat"), NAMES)
    freq = np.concatenate([sweep.scale, points.scale])
    s3 = np.concatenate([s_from_columns(sweep), s_from_columns(points)])
    order = np.argsort(freq, kind="stable")
    return freq[order], s3[order]


def figures(folder, label):
    freq, s3 = load_range(folder, label)
    s2 = mixed_mode_3port(s3)
    k, mu = rollett(s2)
    kmin, f_kmin = band_min(freq, k, F_LOW, F_HIGH)
    mumin, f_mumin = band_min(freq, mu, F_LOW, F_HIGH)
    return {
        f"gain_{label}_db": db20(at_frequency(freq, s2[:, 1, 0], F0)),
        f"s11_{label}_db": db20(at_frequency(freq, s2[:, 0, 0], F0)),
        f"s22_{label}_db": db20(at_frequency(freq, s2[:, 1, 1], F0)),
        f"rev_{label}_db": db20(at_frequency(freq, s2[:, 0, 1], F0)),
        f"kmin_{label}": kmin,
        f"fkmin_{label}_ghz": f_kmin / 1e9,
        f"mumin_{label}": mumin,
        f"fmumin_{label}_ghz": f_mumin / 1e9,
    }


def all_figures(folder):
    values = figures(folder, "hi")
    values.update(figures(folder, "lo"))
    values["step_db"] = values["gain_hi_db"] - values["gain_lo_db"]
    return values


def delay_figures(folder):
    """Group delay of the differential S21, high range, from the channel sweep (2.4 MHz
    steps, one step beyond each channel edge): at 4.5 GHz, and its least and greatest over
    channel 3, edges included."""
    table = read_wrdata(os.path.join(folder, "sp_hi_channel.dat"), NAMES)
    s21 = mixed_mode_3port(s_from_columns(table))[:, 1, 0]
    freq, tau = group_delay(table.scale, s21)
    at_f0 = at_frequency(freq, tau, F0)
    least, _ = band_min(freq, tau, CHANNEL_LOW, CHANNEL_HIGH)
    negated_greatest, _ = band_min(freq, -tau, CHANNEL_LOW, CHANNEL_HIGH)
    return {
        "gd_hi_ns": at_f0 * 1e9,
        "gd_min_hi_ns": least * 1e9,
        "gd_max_hi_ns": -negated_greatest * 1e9,
    }


def bench_figures(folder):
    """Bench sp's figures: both ranges, the range step and the high range's group delay."""
    values = all_figures(folder)
    values.update(delay_figures(folder))
    return values


def main():
    return report("post_sp", bench_figures)

if __name__ == "__main__":
    sys.exit(main())
