"""Nitrel with the reference current 1 us late: what the circuit does without iref, how the
bias lines settle once it arrives, and the tone's gain after that"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from measure.rf import MeasureError
from measure.settle import settle_time
from measure.tgain import available_power_dbm, fundamental, load_power_dbm, transducer_gain_db
from measure.report import report
from measure.wrdata import read_wrdata

F0 = 4.5e9
NS = 1e-9
SUPPLY_UP = 20 * NS
IREF_UP = 1040 * NS
# the lines are judged from iref's arrival to the tone's start
SETTLE_END = 1270 * NS
TONE_WINDOW = (1300 * NS, 1320 * NS)
# before iref: from the supply ramp to the start of iref's ramp
WAIT_WINDOW = (SUPPLY_UP, 1020 * NS)
# quiescent current, settled, before the tone
IDLE_WINDOW = (1240 * NS, 1260 * NS)
LINES = ("vbi", "vba", "vbb", "vca")


def window(t, v, start, stop, what):
    keep = (t >= start) & (t <= stop)
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"{what}: fewer than two points from {start / NS:g} to {stop / NS:g} ns")
    return v[keep]


def figures(folder):
    lines = read_wrdata(os.path.join(folder, "lines.dat"), list(LINES) + ["viref", "dp", "dn"])
    operating_point = read_wrdata(os.path.join(folder, "lines_op.dat"), list(LINES))
    t = lines.scale
    values = {}
    for line in LINES:
        final = operating_point.get(line)[0]
        values[f"settle_{line}_ns"] = settle_time(t, lines.get(line), IREF_UP, SETTLE_END,
                                                  what=line, final=final) / NS
        values[f"{line}_op_v"] = final
        # the line's highest level while iref is absent
        values[f"{line}_wait_max_v"] = float(np.max(window(t, lines.get(line), *WAIT_WINDOW, line)))
    values["settle_max_ns"] = max(values[f"settle_{line}_ns"] for line in LINES)
    values["iref_wait_max_v"] = float(np.max(window(t, lines.get("viref"), *WAIT_WINDOW, "viref")))
    drains = np.minimum(lines.get("dp"), lines.get("dn"))
    values["drain_wait_min_v"] = float(np.min(window(t, drains, *WAIT_WINDOW, "dp, dn")))

    tone = read_wrdata(os.path.join(folder, "tone.dat"), ["vout", "vemf", "idd"])
    tt, idd = tone.scale, tone.get("idd")
    values["idd_wait_max_ma"] = float(np.max(window(tt, idd, *WAIT_WINDOW, "idd"))) * 1e3
    values["idd_wait_end_ma"] = float(np.mean(window(tt, idd, 1000 * NS, 1020 * NS, "idd"))) * 1e3
    values["idd_hi_ma"] = float(np.mean(window(tt, idd, *IDLE_WINDOW, "idd"))) * 1e3
    values["gain_hi_db"] = transducer_gain_db(tt, tone.get("vout"), tone.get("vemf"), F0, *TONE_WINDOW)
    values["pout_hi_dbm"] = load_power_dbm(fundamental(tt, tone.get("vout"), F0, *TONE_WINDOW))

    ac = read_wrdata(os.path.join(folder, "ac.dat"), ["vout", "vemf"])
    if ac.scale.size != 1 or abs(ac.scale[0] - F0) > 1e-6 * F0:
        raise MeasureError(f"ac.dat: expected one point at {F0:.6g} Hz")
    for name in ("vout", "vemf"):
        if not ac.is_complex(name):
            raise MeasureError(f"ac.dat: {name!r} has one column; an AC vector has two (real, imaginary)")
    gain_ac = load_power_dbm(ac.get("vout")[0]) - available_power_dbm(ac.get("vemf")[0])
    values["gain_ac_db"] = gain_ac
    values["dgain_ac_db"] = abs(values["gain_hi_db"] - gain_ac)
    return values


def main():
    return report("post_late_iref", figures)


if __name__ == "__main__":
    sys.exit(main())
