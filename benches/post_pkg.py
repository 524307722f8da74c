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
NODES = ("rfout", "vdd", "vssi", "vsso", "vca")
# The kick is at 200 ns; windows of 15 ns just after it and 43 ns later
EARLY = (201 * NS, 216 * NS)
LATE = (244 * NS, 259 * NS)
# 20 points a cycle of a 2 GHz mode
MAX_STEP = 25e-12
# A node quieter than 1 uV rms in the early window is judged against 1 uV
FLOOR = 1e-6


def case_figures(folder, label, nodes):
    data = read_wrdata(os.path.join(folder, f"pkg_{label}.dat"), list(nodes))
    ratios, late = {}, {}
    for node in nodes:
        what = f"pkg_{label} {node}"
        ratios[node], _, late[node] = envelope_ratio(data.scale, data.get(node), EARLY, LATE,
                                                     MAX_STEP, FLOOR, what=what)
    _, ratio = worst(ratios)
    _, loudest = worst(late)
    return ratio, loudest


def pkg_figures(folder, nodes):
    """Envelope ratio of each range (worst node) and of the run (worst range), at the bond
    that the run was given"""
    values = {}
    for label in RANGES:
        ratio, loudest = case_figures(folder, label, nodes)
        values[f"env_ratio_{label}"] = ratio
        values[f"env_late_{label}_uv"] = loudest * 1e6
    values["env_ratio"] = max(values[f"env_ratio_{label}"] for label in RANGES)
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--nodes", nargs="+", default=list(NODES), help="vectors of each case file")
    arguments = parser.parse_args()
    return report("post_pkg", lambda folder: pkg_figures(folder, arguments.nodes))


if __name__ == "__main__":
    sys.exit(main())
