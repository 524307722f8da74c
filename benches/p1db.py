"""Nitrel bench p1db: the transistors' power sweep (outside CI, make p1db)

The whole amplifier (nitrel_out extracted, through $SIGNOFF_NETLIST; the levels above from
cells/nitrel.sp and balun/balun_seg.sp) in the high range into 50 ohm, driven from 100 ohm
by a 4.5 GHz tone whose available power steps up from a small-signal reference.  Each
step holds HOLD_CYCLES; the fundamental at rfout is taken over its last MEASURE_CYCLES
(measure/tgain.py).  P1dB is the output power where the gain has fallen 1 dB from the
reference's, interpolated as the model's is.  Prints p1db_tr_dbm and the gain at the
reference; writes p1db.json (pin_dbm, pout_dbm) in $SIGNOFF_DIR.  Any failed run or
unreadable value exits non-zero.

The deck is benches/p1db.sp beside this script, copied into $SIGNOFF_DIR and run there
(benches/model.py's run_deck: $SIGNOFF_HEADER and $SIGNOFF_NETLIST from the environment,
cells/ and balun/ on the project's root).  This script writes the two files that the
deck includes for the drive: p1db_drive.inc (the envelope's PWL) and p1db_time.inc (the
tran's time step and stop time), each saying on its first line that it is generated.
"""

import json
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from benches.model import BenchError, run_deck, write_include, write_time  # noqa: E402
from measure.rf import MeasureError  # noqa: E402
from measure.tgain import fundamental, load_power_dbm  # noqa: E402
from measure.wrdata import WrdataError, read_wrdata  # noqa: E402
from model import compression as comp  # noqa: E402
from model.balun import ModelError  # noqa: E402

F0 = 4.5e9
R_S = 100.0
REFERENCE_DBM = -25.0
STEPS_DBM = tuple(float(p) for p in range(-15, 0))
RAMP_CYCLES, HOLD_CYCLES, MEASURE_CYCLES = 1, 200, 8
POINTS_PER_CYCLE = 32

DECK = os.path.join(ROOT, "benches", "p1db.sp")


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        period = 1.0 / F0
        powers = (REFERENCE_DBM,) + STEPS_DBM
        pwl, windows, t = ["0 0"], [], 0.0
        for p in powers:
            level = comp.v_emf_peak(p, R_S) / 2.0
            pwl.append(f"{t + RAMP_CYCLES * period:.6e} {level:.9e}")
            t += HOLD_CYCLES * period
            windows.append((t - MEASURE_CYCLES * period, t))
            pwl.append(f"{t:.6e} {level:.9e}")
        stop = t + period
        pwl.append(f"{stop:.6e} {level:.9e}")
        step = period / POINTS_PER_CYCLE
        write_include(folder, "p1db_drive.inc", [f"venv env 0 pwl({' '.join(pwl)})"],
                      f"the envelope of the tone, half the EMF's peak: {REFERENCE_DBM:g} dBm, "
                      f"then {STEPS_DBM[0]:g} to {STEPS_DBM[-1]:g} dBm available",
                      by="benches/p1db.py")
        write_time(folder, "p1db", step, stop, by="benches/p1db.py")
        run_deck(folder, "p1db", DECK, header, netlist, timeout=3600)
        data = read_wrdata(os.path.join(folder, "p1db.dat"), ["vout", "vemf", "outp"])
        pin, pout, swing = [], [], []
        for start, end in windows:
            vemf = fundamental(data.scale, data.get("vemf"), F0, start, end)
            vout = fundamental(data.scale, data.get("vout"), F0, start, end)
            pin.append(comp.p_av_dbm(abs(vemf), R_S))
            pout.append(load_power_dbm(vout, 50.0))
            swing.append(abs(fundamental(data.scale, data.get("outp"), F0, start, end)))
        gain_ref = pout[0] - pin[0]
        point, swing_at = comp.p1db(pin, pout, gain_ref, swing)
    except (KeyError, ValueError, OSError, BenchError, ModelError, MeasureError,
            WrdataError) as error:
        print(f"ERROR: p1db: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    with open(os.path.join(folder, "p1db.json"), "w") as handle:
        json.dump({"corner": os.environ.get("SIGNOFF_CORNER"), "pin_dbm": pin, "pout_dbm": pout,
                   "swing_v": swing, "p1db_dbm": point}, handle, indent=1)
    print(f"p1db_tr_dbm = {point:.6g}")
    print(f"gain_ref_db = {gain_ref:.6g}")
    print(f"swing_tr_v = {swing_at:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
