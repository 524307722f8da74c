"""Nitrel tone figures on the package: the gain that rfgnd's bond costs"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from measure.report import report
from measure.tgain import transducer_gain_db
from measure.wrdata import read_wrdata

F0 = 4.5e9
NS = 1e-9
# Whole cycles after the tank and the coupling capacitors have settled
WINDOW = (12 * NS, 20 * NS)


def tone_figures(folder):
    values = {}
    for label in ("ref", "bond"):
        data = read_wrdata(os.path.join(folder, f"tone_{label}.dat"), ["vout", "vemf"])
        values[f"gain_{label}_db"] = transducer_gain_db(data.scale, data.get("vout"), data.get("vemf"),
                                                        F0, *WINDOW)
    values["rfgnd_cost_db"] = values["gain_ref_db"] - values["gain_bond_db"]
    return values


if __name__ == "__main__":
    sys.exit(report("post_pkgtone", tone_figures))
