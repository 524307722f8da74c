"""Nitrel gain over supply"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from measure.rf import at_frequency, db20, mixed_mode_3port, s_from_columns
from measure.report import report
from measure.wrdata import read_wrdata

F0 = 4.5e9
SUPPLIES = ("1.71", "1.80", "1.89")
NAMES = [f"S_{i}_{j}" for j in (1, 2, 3) for i in (1, 2, 3)]


def supply_figures(folder):
    values = {}
    for supply in SUPPLIES:
        data = read_wrdata(os.path.join(folder, f"supply_{supply}.dat"), NAMES)
        s2 = mixed_mode_3port(s_from_columns(data))
        label = "gain_" + supply.replace(".", "v") + "_db"
        values[label] = db20(at_frequency(data.scale, s2[:, 1, 0], F0))
    gains = list(values.values())
    values["dgain_db"] = max(gains) - min(gains)
    return values


def main():
    return report("post_supply", supply_figures)


if __name__ == "__main__":
    sys.exit(main())
