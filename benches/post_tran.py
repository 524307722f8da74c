"""Nitrel transient figures: tone gain, bias settling, device stress, supply current"""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from measure.rf import MeasureError
from measure.settle import device_stress, settle_time, value_at, window_peak
from measure.tgain import available_power_dbm, fundamental, harmonic_dbc, load_power_dbm, transducer_gain_db
from measure.report import report
from measure.wrdata import read_wrdata

F0 = 4.5e9
NS = 1e-9
RAMP_END = 20 * NS
LINES = ("vbi", "vba", "vbb", "vca")
STRESS_NODES = ("outp", "outn", "xap", "xan", "xbp", "xbn", "gap", "gan", "gbp", "gbn", "vca")

# Windows of each bench, in ns: (label, start, stop)
TONE_WINDOWS = {
    "tran": [("hi", 280, 300)],
    "modes": [("hi", 250, 270), ("lo", 480, 500), ("hi2", 710, 730)],
    "stress": [("hi", 280, 300), ("lo", 480, 500)],
}
STRESS_WINDOWS = {
    "tran": [("hi", 220, 300)],
    "modes": [("hi", 220, 280), ("lo", 280, 510), ("hi2", 510, 730)],
    "stress": [("hi", 250, 300), ("lo", 300, 500)],
}
# Range edges after which the lines must settle again: (label, edge, final)
EDGES = {
    "modes": [("lo", 280, 470), ("hi2", 510, 700)],
}
IDD_WINDOWS = {
    "idd": [("hi", 250, 270), ("lo", 480, 500)],
}


def tone_figures(folder, bench):
    data = read_wrdata(os.path.join(folder, "tone.dat"), ["vout", "vemf"])
    t, vout, vemf = data.scale, data.get("vout"), data.get("vemf")
    values = {}
    for label, start, stop in TONE_WINDOWS[bench]:
        window = (start * NS, stop * NS)
        values[f"gain_{label}_db"] = transducer_gain_db(t, vout, vemf, F0, *window)
        values[f"pout_{label}_dbm"] = load_power_dbm(fundamental(t, vout, F0, *window))
        values[f"hd2_{label}_dbc"] = harmonic_dbc(t, vout, F0, 2, *window)
        values[f"hd3_{label}_dbc"] = harmonic_dbc(t, vout, F0, 3, *window)
    return values


def settle_figures(folder, bench, first_window):
    # power-up, then each range edge
    data = read_wrdata(os.path.join(folder, "lines.dat"), list(LINES))
    operating_point = read_wrdata(os.path.join(folder, "lines_op.dat"), list(LINES))
    t = data.scale
    values = {}
    for line in LINES:
        final = operating_point.get(line)[0]
        values[f"settle_{line}_ns"] = settle_time(t, data.get(line), RAMP_END, first_window * NS,
                                                  what=line, final=final) / NS
        values[f"{line}_op_v"] = final
    values["settle_max_ns"] = max(values[f"settle_{line}_ns"] for line in LINES)
    for label, edge, final in EDGES.get(bench, []):
        vbb = settle_time(t, data.get("vbb"), edge * NS, final * NS, what="vbb") if label != "lo" else None
        if vbb is not None:
            values[f"settle_vbb_{label}_ns"] = vbb / NS
        else:
            # vbb falls to about 0 V in the low range: hold it to 10 mV absolute
            vbb_trace = data.get("vbb")
            keep = (t >= edge * NS) & (t <= final * NS)
            above = np.nonzero(np.abs(vbb_trace[keep]) > 0.01)[0]
            if above.size and above[-1] == np.count_nonzero(keep) - 1:
                # still above at the window's end: the window's length is no settling time
                raise MeasureError(f"vbb: still above 10 mV at {final:g} ns, {final - edge:g} ns after "
                                   f"the edge at {edge:g} ns: not settled in the window")
            values[f"settle_vbb_{label}_ns"] = (t[keep][above[-1]] - edge * NS) / NS if above.size else 0.0
        for line in ("vca", "vba", "vbi"):
            reference = value_at(t, data.get(line), edge * NS - 1 * NS, what=line)
            keep = (t >= edge * NS) & (t <= final * NS)
            excursion = np.max(np.abs(data.get(line)[keep] - reference))
            values[f"{line}_exc_{label}_mv"] = excursion * 1e3
    if bench == "modes":
        values["vca_exc_mv"] = max(values[f"vca_exc_{label}_mv"] for label, _, _ in EDGES[bench])
        values["vba_exc_mv"] = max(values[f"vba_exc_{label}_mv"] for label, _, _ in EDGES[bench])
        values["settle_edge_max_ns"] = max(values[f"settle_vbb_{label}_ns"] for label, _, _ in EDGES[bench])
    return values


def stress_figures(folder, bench):
    data = read_wrdata(os.path.join(folder, "stress.dat"), list(STRESS_NODES))
    t = data.scale
    ground = np.zeros_like(t)
    node = data.get
    devices = {
        "cs_ap": (node("xap"), node("gap"), ground),
        "cs_an": (node("xan"), node("gan"), ground),
        "cs_bp": (node("xbp"), node("gbp"), ground),
        "cs_bn": (node("xbn"), node("gbn"), ground),
        "cas_ap": (node("outp"), node("vca"), node("xap")),
        "cas_an": (node("outn"), node("vca"), node("xan")),
        "cas_bp": (node("outp"), node("vca"), node("xbp")),
        "cas_bn": (node("outn"), node("vca"), node("xbn")),
    }
    values = {}
    for label, start, stop in STRESS_WINDOWS[bench]:
        worst = 0.0
        for name, (drain, gate, source) in devices.items():
            stress = device_stress(t, drain, gate, source, start * NS, stop * NS, what=name)
            worst = max(worst, *stress.values())
            for kind in ("vds", "vgs", "vgd"):
                key = f"{kind}_max_{label}_v"
                values[key] = max(values.get(key, 0.0), stress[kind])
        values[f"vstress_{label}_v"] = worst
    values["vstress_v"] = max(values[f"vstress_{label}_v"] for label, _, _ in STRESS_WINDOWS[bench])
    return values


def quiet_figures(folder):
    # output with no tone, after the lines settle
    data = read_wrdata(os.path.join(folder, "tone.dat"), ["vout"])
    return {"quiet_v": window_peak(data.scale, data.get("vout"), 220 * NS, 250 * NS, what="vout")}


def ac_figures(folder, gain_tran_db):
    # the same circuit's small-signal gain from its operating point
    data = read_wrdata(os.path.join(folder, "ac.dat"), ["vout", "vemf"])
    if data.scale.size != 1 or abs(data.scale[0] - F0) > 1e-6 * F0:
        raise MeasureError(f"ac.dat: expected one point at {F0:.6g} Hz")
    for name in ("vout", "vemf"):
        if not data.is_complex(name):
            raise MeasureError(f"ac.dat: {name!r} has one column; an AC vector has two (real, imaginary)")
    gain = load_power_dbm(data.get("vout")[0]) - available_power_dbm(data.get("vemf")[0])
    return {"gain_ac_db": gain, "dgain_ac_db": abs(gain_tran_db - gain)}


def idd_figures(folder):
    data = read_wrdata(os.path.join(folder, "idd.dat"), ["idd"])
    t, idd = data.scale, data.get("idd")
    values = {}
    for label, start, stop in IDD_WINDOWS["idd"]:
        keep = (t >= start * NS) & (t <= stop * NS)
        if np.count_nonzero(keep) < 2:
            raise MeasureError(f"idd: fewer than two points from {start} to {stop} ns")
        values[f"idd_{label}_ma"] = float(np.mean(idd[keep])) * 1e3
        values[f"idd_{label}_ripple_ma"] = float(np.ptp(idd[keep])) * 1e3
    return values


def bench_figures(bench, folder):
    values = settle_figures(folder, bench, 250)
    if bench == "idd":
        values.update(idd_figures(folder))
        return values
    values.update(tone_figures(folder, bench))
    values.update(stress_figures(folder, bench))
    if bench == "tran":
        values.update(quiet_figures(folder))
        values.update(ac_figures(folder, values["gain_hi_db"]))
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["tran", "modes", "stress", "idd"])
    arguments = parser.parse_args()
    return report(f"post_tran {arguments.bench}", lambda folder: bench_figures(arguments.bench, folder))


if __name__ == "__main__":
    sys.exit(main())
