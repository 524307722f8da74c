"""Nitrel common-mode damping at the output drains"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from measure.report import report
from measure.rf import MeasureError
from measure.resonance import least_damping
from measure.wrdata import read_wrdata

# the common-mode ring sits near 26 GHz; the differential tank near 4.5 GHz
CM_BAND = (5e9, 80e9)
DM_BAND = (2e9, 8e9)


def drain_admittance(folder, mode, label):
    """Admittance at the drains: common mode (1 A into each, both in parallel) or
    differential (1 A in at outp and out at outn)"""
    name = f"drain_{mode}_{label}.dat"
    data = read_wrdata(os.path.join(folder, name), ["vp", "vn"])
    for vector in ("vp", "vn"):
        # a column lost from header and rows reads as a real vector; the sum stays complex
        if not data.is_complex(vector):
            raise MeasureError(f"{name}: {vector!r} has one column; an AC vector has two (real, imaginary)")
    vp, vn = data.get("vp"), data.get("vn")
    if mode == "cm":
        return data.scale, 2.0 / ((vp + vn) / 2.0)
    return data.scale, 1.0 / (vp - vn)


def corecm_figures(folder):
    values = {}
    for label in ("hi", "lo"):
        freq, admittance = drain_admittance(folder, "cm", label)
        zeta, f0 = least_damping(freq, admittance, *CM_BAND)
        values[f"cm_zeta_{label}"] = zeta
        values[f"cm_f0_{label}_ghz"] = f0 / 1e9
        freq, admittance = drain_admittance(folder, "dm", label)
        zeta, f0 = least_damping(freq, admittance, *DM_BAND)
        values[f"dm_zeta_{label}"] = zeta
        values[f"dm_f0_{label}_ghz"] = f0 / 1e9
    values["cm_zeta"] = min(values["cm_zeta_hi"], values["cm_zeta_lo"])
    return values


def main():
    return report("post_corecm", corecm_figures)


if __name__ == "__main__":
    sys.exit(main())
