"""Nitrel package figures: envelope decay after the ground kick"""

import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from measure.envelope import envelope_ratio, worst
from measure.report import report
from measure.wrdata import read_wrdata

NS = 1e-9
RANGES = ("hi", "lo")
BONDS = ("0n5", "1n0", "2n0")
NODES = ("rfout", "vdd", "vssi", "vsso", "vca")
# The kick is at 200 ns; windows of 15 ns just after it and 43 ns later
EARLY = (201 * NS, 216 * NS)
LATE = (244 * NS, 259 * NS)
# 20 points a cycle of a 2 GHz mode
MAX_STEP = 25e-12
# A node quieter than 1 uV rms in the early window is judged against 1 uV
FLOOR = 1e-6


def case_figures(folder, label, bond, nodes):
    data = read_wrdata(os.path.join(folder, f"pkg_{label}_{bond}.dat"), list(nodes))
    ratios, late = {}, {}
    for node in nodes:
        what = f"pkg_{label}_{bond} {node}"
        ratios[node], _, late[node] = envelope_ratio(data.scale, data.get(node), EARLY, LATE,
                                                     MAX_STEP, FLOOR, what=what)
    _, ratio = worst(ratios)
    _, loudest = worst(late)
    return ratio, loudest


def pkg_figures(folder, bonds, nodes):
    values = {}
    for bond in bonds:
        for label in RANGES:
            ratio, loudest = case_figures(folder, label, bond, nodes)
            values[f"env_ratio_{label}_{bond}"] = ratio
            values[f"env_late_{label}_{bond}_uv"] = loudest * 1e6
        values[f"env_ratio_{bond}"] = max(values[f"env_ratio_{label}_{bond}"] for label in RANGES)
    values["env_ratio_max"] = max(values[f"env_ratio_{bond}"] for bond in bonds)
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bonds", nargs="+", default=list(BONDS), help="bond cases, as in the file names")
    parser.add_argument("--nodes", nargs="+", default=list(NODES), help="vectors of each case file")
    arguments = parser.parse_args()
    return report("post_pkg", lambda folder: pkg_figures(folder, arguments.bonds, arguments.nodes))


if __name__ == "__main__":
    sys.exit(main())
