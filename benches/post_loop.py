"""Nitrel loop-gain figures"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from measure.loop import phase_margin_deg, tian_loop_gain
from measure.rf import MeasureError, band_min
from measure.report import report
from measure.wrdata import read_wrdata

BAND = (10e6, 50e9)
SERVO_BAND = (1e3, 50e9)


def loop_gain(folder, stem):
    # pair the voltage and current injection runs
    runs = []
    for kind in ("v", "i"):
        data = read_wrdata(os.path.join(folder, f"{stem}_{kind}.dat"), ["va", "vb", "iv"])
        runs.append((data.scale, {name: data.get(name) for name in ("va", "vb", "iv")}))
    (freq_v, run_v), (freq_i, run_i) = runs
    if len(freq_v) != len(freq_i) or not np.allclose(freq_v, freq_i, rtol=1e-12, atol=0):
        raise MeasureError(f"{stem}: the two injection runs have different frequencies")
    return freq_v, tian_loop_gain(run_v, run_i)


def loop_figures(folder):
    values = {}

    # input pair, both modes and ranges
    for mode in ("dm", "cm"):
        for label in ("hi", "lo"):
            freq, gain = loop_gain(folder, f"loop_{mode}_{label}")
            value, where = band_min(freq, np.abs(1 + gain), *BAND)
            values[f"margin_{mode}_{label}"] = value
            values[f"fmargin_{mode}_{label}_ghz"] = where / 1e9
    values["margin"] = min(values[f"margin_{mode}_{label}"] for mode in ("dm", "cm") for label in ("hi", "lo"))

    # vbi servo
    freq, gain = loop_gain(folder, "servo")
    value, where = band_min(freq, np.abs(1 + gain), *SERVO_BAND)
    values["servo_margin"] = value
    values["fservo_margin_mhz"] = where / 1e6
    values["servo_pm_deg"] = phase_margin_deg(freq, gain)
    values["servo_dc_gain_db"] = 20 * np.log10(np.abs(gain[0]))
    return values


def main():
    return report("post_loop", loop_figures)


if __name__ == "__main__":
    sys.exit(main())
