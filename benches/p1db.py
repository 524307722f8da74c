"""Nitrel bench p1db: the transistors' power sweep (outside CI, make p1db)

The whole amplifier (nitrel_out extracted, through $SIGNOFF_NETLIST; the levels above from
cells/nitrel.sp and balun/balun_seg.sp) in the high range into 50 ohm, driven from 100 ohm
by a 4.5 GHz tone whose available power steps up from a small-signal reference.  Each
step holds HOLD_CYCLES; the fundamental at rfout is taken over its last MEASURE_CYCLES
(measure/tgain.py).  P1dB is the output power where the gain has fallen 1 dB from the
reference's, interpolated as the model's is.  Prints p1db_tr_dbm and the gain at the
reference; writes p1db.json (pin_dbm, pout_dbm) in $SIGNOFF_DIR.  Any failed run or
unreadable value exits non-zero.
"""

import json
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from benches.model import SEG, SUPPLY, BenchError, includes, run_deck  # noqa: E402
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

DECK = """* Nitrel P1dB: the transistors' power sweep, high range
{includes}
.param rngv = 1
{supply}
iref 0 iref 100u
rirefsrc iref 0 100meg
xdut vdd 0 0 inp inn rfout 0 iref rng nitrel
rload rfout 0 50
* 100 ohm differential source; env is half the EMF's peak, stepped up in power
venv env 0 pwl({pwl})
bsp ep 0 v = v(env) * sin(2 * pi * {f0} * time)
bsn en 0 v = -v(env) * sin(2 * pi * {f0} * time)
rsp ep inp 50
rsn en inn 50
.control
set wr_singlescale
set wr_vecnames
set numdgt = 15
save v(rfout) v(ep) v(en) v(xdut.xcore.outp)
tran {step} {stop} 0 {step}
let vout = v(rfout)
let vemf = v(ep) - v(en)
let outp = v(xdut.xcore.outp)
wrdata p1db.dat vout vemf outp
.endc
.end
"""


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
        text = DECK.format(includes=includes(header, netlist, [SEG]), supply=SUPPLY,
                           pwl=" ".join(pwl), f0=F0, step=f"{step:.6e}", stop=f"{stop:.6e}")
        run_deck(folder, "p1db", text, timeout=3600)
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
