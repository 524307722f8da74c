"""Nitrel S-parameter figures"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from measure.rf import at_frequency, band_min, db20, mixed_mode_3port, rollett, s_from_columns
from measure.report import report
from measure.wrdata import read_wrdata

F0 = 4.5e9
F_LOW = 0.1e9
F_HIGH = 20e9
NAMES = [f"S_{i}_{j}" for j in (1, 2, 3) for i in (1, 2, 3)]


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


def main():
    return report("post_sp", all_figures)

if __name__ == "__main__":
    sys.exit(main())
