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
# The tuning trim's units, most significant first: unit K's sides tpK and tnK (the
# core's xout.tpK, xout.tnK) and its switch's gate tgK (the driver's output in the top)
TRIM_UNITS = (3, 2, 1, 0)
TRIM_NODES = (tuple(f"tp{k}" for k in TRIM_UNITS) + tuple(f"tn{k}" for k in TRIM_UNITS)
              + tuple(f"tg{k}" for k in TRIM_UNITS))
STRESS_NODES = ("outp", "outn", "xap", "xan", "xbp", "xbn", "gap", "gan", "gbp", "gbn", "vca") + TRIM_NODES
# A switch's gate is read as low under this mean over the stress windows, high above the
# other (the supply is 1.71 to 1.89 V); between them its unit's state is undefined
GATE_LOW_V = 0.3
GATE_HIGH_V = 1.4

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


def junction_figures(t, junctions, bulk, windows):
    """Largest junction voltages of the output devices over the windows.

    junctions maps a device's name to its (drain, source) waveforms as the netlist names
    its terminals, and bulk is their common bulk, all sampled at t (s); windows lists
    (label, start, stop) in ns. The device is symmetric: at each instant its source is the
    lower of its two diffusions and its drain the higher, so a terminal that falls below the
    other is judged as the source. A junction's voltage is its diffusion less the bulk,
    reverse bias when positive.
    Returns the figures and the worst of each kind, {"db", "sb", "fwd"} -> (device,
    terminal, time in s, volts):
    vdb_<label>_v and vsb_<label>_v, the largest drain and source junction voltage of any
    device in each window; vdb_v and vsb_v, the largest over every window, with vdb_t_ns and
    vsb_t_ns, their times; vfwd_v, the largest forward bias (the bulk above the lower
    diffusion), 0 if no junction is forward. Ties go to the first device and time.
    """
    try:
        time = np.asarray(t, dtype=float)
        base = np.asarray(bulk, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"junctions: time or bulk is not a real array ({error})") from None
    # Check the time base, the bulk and the lists
    if time.ndim != 1 or time.size < 2:
        raise MeasureError("junctions: time must be a one-dimensional array of 2 points or more")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise MeasureError("junctions: time holds nan or inf, or does not increase strictly")
    if base.shape != time.shape or not np.all(np.isfinite(base)):
        raise MeasureError("junctions: bulk is not a finite array as long as time")
    if not junctions:
        raise MeasureError("junctions: no device given")
    if not windows:
        raise MeasureError("junctions: no window given")
    # Each device's diffusions against the bulk, and which terminal is the lower
    sides = {}
    for device, (drain, source) in junctions.items():
        pair = []
        for terminal, diffusion in (("drain", drain), ("source", source)):
            try:
                node = np.asarray(diffusion, dtype=float)
            except (TypeError, ValueError) as error:
                raise MeasureError(f"junctions: {device} {terminal}: not a real array ({error})") from None
            if node.shape != time.shape or not np.all(np.isfinite(node)):
                raise MeasureError(f"junctions: {device} {terminal} is not a finite array as long as time")
            pair.append(node - base)
        vdrain, vsource = pair
        drain_low = vdrain < vsource
        sides[device] = {
            "db": (np.maximum(vdrain, vsource), np.where(drain_low, "source", "drain")),
            "sb": (np.minimum(vdrain, vsource), np.where(drain_low, "drain", "source")),
        }
    values = {}
    worst = {}
    for label, start, stop in windows:
        # Keep the window's points
        if not start < stop or start * NS < time[0] or stop * NS > time[-1]:
            raise MeasureError(f"junctions: window {label} ({start} to {stop} ns) is empty or leaves the data "
                               f"({time[0] / NS:.6g} to {time[-1] / NS:.6g} ns)")
        keep = np.nonzero((time >= start * NS) & (time <= stop * NS))[0]
        if keep.size == 0:
            raise MeasureError(f"junctions: no point in window {label} ({start} to {stop} ns)")
        window_worst = {}
        for device, junction in sides.items():
            for kind, sign in (("db", 1.0), ("sb", 1.0), ("fwd", -1.0)):
                # Forward bias is the source junction's voltage below zero
                voltage, terminal = junction["sb" if kind == "fwd" else kind]
                index = keep[int(np.argmax(sign * voltage[keep]))]
                peak = float(sign * voltage[index])
                candidate = (device, str(terminal[index]), float(time[index]), peak)
                if kind not in window_worst or peak > window_worst[kind][3]:
                    window_worst[kind] = candidate
                if kind not in worst or peak > worst[kind][3]:
                    worst[kind] = candidate
        values[f"vdb_{label}_v"] = window_worst["db"][3]
        values[f"vsb_{label}_v"] = window_worst["sb"][3]
    values["vdb_v"] = worst["db"][3]
    values["vdb_t_ns"] = worst["db"][2] / NS
    values["vsb_v"] = worst["sb"][3]
    values["vsb_t_ns"] = worst["sb"][2] / NS
    # No junction forward: 0 (max returns its first argument, +0.0, on a tie with -0.0)
    values["vfwd_v"] = max(0.0, worst["fwd"][3])
    return values, worst


def stress_peak(t, drain, gate, source, start, stop):
    """Largest of |Vds|, |Vgs| and |Vgd| of one device over the window (ns).

    Returns (kind, volts, time in s), kind one of "vds", "vgs", "vgd"; ties go to the
    first kind in that order and to the first time. The arrays are device_stress's, checked.
    """
    keep = np.nonzero((t >= start * NS) & (t <= stop * NS))[0]
    best = None
    for kind, (a, b) in (("vds", (drain, source)), ("vgs", (gate, source)), ("vgd", (gate, drain))):
        magnitude = np.abs(np.asarray(a, dtype=float)[keep] - np.asarray(b, dtype=float)[keep])
        index = int(np.argmax(magnitude))
        if best is None or magnitude[index] > best[1]:
            best = (kind, float(magnitude[index]), float(t[keep[index]]))
    return best


def trim_code(t, gates, windows):
    """The trim code that the switches' gates hold over the stress windows.

    gates maps unit K to its gate's waveform tgK; each gate's mean from the first window's
    start to the last one's stop must be under GATE_LOW_V (off, 0) or over GATE_HIGH_V (on,
    1). Returns the code as its bits written out as digits, most significant unit first
    (1000 for unit 3 alone on).
    """
    start = min(window[1] for window in windows) * NS
    stop = max(window[2] for window in windows) * NS
    keep = (t >= start) & (t <= stop)
    digits = ""
    for unit in TRIM_UNITS:
        level = float(np.mean(gates[unit][keep]))
        if level < GATE_LOW_V:
            digits += "0"
        elif level > GATE_HIGH_V:
            digits += "1"
        else:
            raise MeasureError(f"tg{unit}: mean {level:.4g} V from {start / NS:g} to {stop / NS:g} ns, "
                               f"neither under {GATE_LOW_V} V nor over {GATE_HIGH_V} V: unit {unit}'s "
                               f"state is undefined")
    return digits


def stress_figures(folder, bench):
    data = read_wrdata(os.path.join(folder, "stress.dat"), list(STRESS_NODES))
    t = data.scale
    ground = np.zeros_like(t)
    node = data.get
    output = {
        "cs_ap": (node("xap"), node("gap"), ground),
        "cs_an": (node("xan"), node("gan"), ground),
        "cs_bp": (node("xbp"), node("gbp"), ground),
        "cs_bn": (node("xbn"), node("gbn"), ground),
        "cas_ap": (node("outp"), node("vca"), node("xap")),
        "cas_an": (node("outn"), node("vca"), node("xan")),
        "cas_bp": (node("outp"), node("vca"), node("xbp")),
        "cas_bn": (node("outn"), node("vca"), node("xbn")),
    }
    # Trim switch swK is unit K's two mirrored halves xsKa and xsKb: drain tpK, gate tgK,
    # source tnK for the first, drain and source swapped for the second, so one set of
    # terminal voltages judges both
    switches = {f"sw{k}": (node(f"tp{k}"), node(f"tg{k}"), node(f"tn{k}")) for k in TRIM_UNITS}
    devices = {**output, **switches}
    windows = STRESS_WINDOWS[bench]
    values = {}
    # The switches' worst (device, kind, time in s, volts), for the log
    trim_worst = None
    for label, start, stop in windows:
        worst = 0.0
        worst_trim = 0.0
        for name, (drain, gate, source) in devices.items():
            stress = device_stress(t, drain, gate, source, start * NS, stop * NS, what=name)
            worst = max(worst, *stress.values())
            for kind in ("vds", "vgs", "vgd"):
                key = f"{kind}_max_{label}_v"
                values[key] = max(values.get(key, 0.0), stress[kind])
            if name in switches:
                worst_trim = max(worst_trim, *stress.values())
                for kind in ("vds", "vgs", "vgd"):
                    key = f"{kind}_trim_v"
                    values[key] = max(values.get(key, 0.0), stress[kind])
                kind, volts, when = stress_peak(t, drain, gate, source, start, stop)
                if trim_worst is None or volts > trim_worst[3]:
                    trim_worst = (name, kind, when, volts)
        values[f"vstress_{label}_v"] = worst
        values[f"vstress_trim_{label}_v"] = worst_trim
    values["vstress_v"] = max(values[f"vstress_{label}_v"] for label, _, _ in windows)
    values["vstress_trim_v"] = max(values[f"vstress_trim_{label}_v"] for label, _, _ in windows)
    values["vstress_trim_t_ns"] = trim_worst[2] / NS
    # Add each device's junctions: every output device's bulk and every trim switch's is
    # vsso, which the benches tie to their ground (the top's vssi and vsso pins are node 0)
    junctions = {name: (drain, source) for name, (drain, _, source) in devices.items()}
    figures, worst = junction_figures(t, junctions, ground, windows)
    values.update(figures)
    # The switches' own junction figures, under their own names
    trim_junctions = {name: junctions[name] for name in switches}
    trim_figures, trim_worst_junction = junction_figures(t, trim_junctions, ground, windows)
    for key in ("vdb_v", "vdb_t_ns", "vsb_v", "vsb_t_ns", "vfwd_v"):
        values[key.replace("_", "_trim_", 1)] = trim_figures[key]
    code = trim_code(t, {k: node(f"tg{k}") for k in TRIM_UNITS}, windows)
    values["trim_code"] = int(code)
    print(f"post_tran {bench}: trim code {code} on the switches' gates", file=sys.stderr)
    for kind, words in (("db", "drain junction"), ("sb", "source junction"), ("fwd", "forward bias")):
        device, terminal, when, volts = worst[kind]
        if kind == "fwd" and volts <= 0:
            print(f"post_tran {bench}: no junction forward-biased", file=sys.stderr)
            continue
        print(f"post_tran {bench}: largest {words} {volts:.4g} V, {device}'s {terminal} at {when / NS:.4g} ns",
              file=sys.stderr)
    device, kind, when, volts = trim_worst
    print(f"post_tran {bench}: trim switches' largest |{kind[0].upper()}{kind[1:]}| {volts:.4g} V, "
          f"{device} at {when / NS:.4g} ns", file=sys.stderr)
    for kind, words in (("db", "drain junction"), ("sb", "source junction"), ("fwd", "forward bias")):
        device, terminal, when, volts = trim_worst_junction[kind]
        if kind == "fwd" and volts <= 0:
            print(f"post_tran {bench}: no trim switch junction forward-biased", file=sys.stderr)
            continue
        print(f"post_tran {bench}: trim switches' largest {words} {volts:.4g} V, {device}'s {terminal} "
              f"at {when / NS:.4g} ns", file=sys.stderr)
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
