"""Nitrel bench model: the block runs, the Python model, and the transistors to compare

Every parameter of the model comes from a simulation made here, at this corner, through
$SIGNOFF_HEADER (the corner's models) and $SIGNOFF_NETLIST (the leaf blocks, nitrel_out
extracted when build/layout exists); cells/nitrel.sp and balun/*.sp give the levels above.

The decks are the files benches/model_NAME.sp beside this script.  Each is copied into the
run folder as NAME.sp and run there by ngspice, which reads $SIGNOFF_HEADER and
$SIGNOFF_NETLIST from its environment and finds cells/ and balun/ on the project's root
(sourcepath, in the folder's .spiceinit).  What a run must compute is written beside it
in small generated files, each saying so on its first line: table_bias.inc and
table_sweep.inc, tone_drive.inc and tone_time.inc, header_mismatch.spice.

    blocks.sp    4.5 GHz AC: the input stage with its real load (the output core attached,
                 its drains at AC ground), its Z_in and gain A_v1 to the output gates; the
                 output stack's y21 and y22 and the share of the gate drive at its devices;
                 high and low range at the corner's supply, high range at 1.71 and 1.89 V
    table.sp     DC: one side's drain current against its gate offset and drain voltage
    tone.sp      transient: the input stage with its real load driven from 100 ohm by a
                 4.5 GHz tone stepped up in available power: its large-signal transfer
    unit.sp      4.5 GHz AC of fixed-seed mismatch samples of one output unit stack
    noise.sp     .noise of the whole amplifier at 4.5 GHz, high range
    sp.sp        S-parameters of the whole amplifier at 4.5 GHz, high range: the transistors'
                 gain against which the model's is judged

It prints "name = number" lines and writes model.json (the compression curves and the
printed figures).  Any failed run, missing vector or unreadable value exits non-zero.
The decks run one after another on one thread, about 50 s of CPU a corner (tone.sp about
22 s, blocks.sp 14 s).
"""

import json
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.rf import MeasureError, at_frequency, db20, mixed_mode_3port, s_from_columns  # noqa: E402
from measure.tgain import fundamental  # noqa: E402
from measure.wrdata import WrdataError, read_wrdata  # noqa: E402
from model import balun as bal  # noqa: E402
from model import compression as comp  # noqa: E402
from model import gain  # noqa: E402
from model import imbalance, noise  # noqa: E402
from model.balun import ModelError  # noqa: E402

F0 = 4.5e9
R_S = 100.0            # differential source
R_L = 50.0             # load on the balun's secondary
SUPPLIES = (1.71, 1.89)
BENCHES = os.path.join(ROOT, "benches")
SEG = os.path.join(ROOT, "balun", "balun_seg.sp")
PLAIN = os.path.join(ROOT, "balun", "balun_plain.sp")

# DC table of one side: gate offset from the bias (V) and drain voltage about the supply
GATE_OFFSETS = (-0.9, 1.1, 0.02)
DRAIN_SPAN = (-1.7, 1.6, 0.05)
# tone: available power of each step (the first is the small-signal reference), cycles
TONE_REFERENCE_DBM = -30.0
TONE_STEPS_DBM = tuple(float(p) for p in range(-20, 5))
CYCLES_RAMP, CYCLES_SETTLE, CYCLES_MEASURE = 1, 2, 4
POINTS_PER_CYCLE = 32
# the model's fine grid of input power, dB
PIN_STEP_DB = 0.25
# mismatch: unit stacks (one CS finger under one cascode finger) and the seed
UNIT_SAMPLES = 24
UNIT_SEED = 11


class BenchError(Exception):
    """A failed run or a value that cannot be read"""


# ---- decks ----

def deck_path(name):
    """The bench's deck name: benches/model_NAME.sp"""
    return os.path.join(BENCHES, f"model_{name}.sp")


def write_include(folder, name, lines, what, by="benches/model.py"):
    """Write the generated include file name in folder: a comment line saying what wrote
    it and what it holds, then lines"""
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(f"* Generated for this run by {by}: {what}\n")
        handle.write("\n".join(lines) + "\n")


def run_deck(folder, name, deck, header, netlist, timeout=900):
    """Copy deck into folder as name.sp and run ngspice on it there; raise on any error.

    The deck includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST, which ngspice reads from its
    environment, set here to header and netlist; the project's files by their paths from
    its root (sourcepath, set in the folder's .spiceinit); and the files that the caller
    generated in folder.
    """
    if not os.path.isfile(deck):
        raise BenchError(f"{deck} is missing")
    path = os.path.join(folder, f"{name}.sp")
    shutil.copyfile(deck, path)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(f"set ngbehavior=hsa\nset num_threads=1\n"
                     f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=timeout,
                                env=dict(os.environ, OMP_NUM_THREADS="1",
                                         SIGNOFF_HEADER=header, SIGNOFF_NETLIST=netlist))
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"ngspice on {name}.sp: {error}") from None
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    errors = [line for line in log.splitlines()
              if re.match(r"\s*(error|fatal)\b", line, re.I) or "singular matrix" in line.lower()
              or "timestep too small" in line.lower()]
    if result.returncode != 0 or errors:
        raise BenchError(f"ngspice failed on {name}.sp (exit {result.returncode}): {errors[:3]}")
    return log


def write_time(folder, name, step, stop, by="benches/model.py"):
    """Write NAME_time.inc, the control variables tstep and tstop of a stepped tone's tran,
    as the deck's tran line takes them"""
    write_include(folder, f"{name}_time.inc",
                  [f'set tstep = "{step:.6e}"', f'set tstop = "{stop:.6e}"'],
                  "the time step and the stop time of the tone's tran (control variables)", by)


def one_point(data, name):
    """The single value of a one-point AC vector"""
    vector = data.get(name)
    if vector.shape != (1,):
        raise BenchError(f"{data.path}: {name} has {vector.shape} points, expected one")
    if data.scale_name.lower() == "frequency" and abs(data.scale[0] - F0) > 1e-9 * F0:
        raise BenchError(f"{data.path}: frequency {data.scale[0]} Hz, not {F0} Hz")
    return complex(vector[0])


# ---- the block runs ----

def read_bias(path):
    """vba, vbb and vca from the print lines of blocks.sp"""
    values = {}
    with open(path) as handle:
        for line in handle:
            match = re.fullmatch(r"\s*v\((vba|vbb|vca)2\)\s*=\s*([-+0-9.eE]+)\s*", line)
            if match:
                values[match.group(1)] = float(match.group(2))
            elif line.strip():
                raise BenchError(f"{path}: unreadable line {line.strip()!r}")
    if set(values) != {"vba", "vbb", "vca"}:
        raise BenchError(f"{path}: vba, vbb and vca not all printed ({sorted(values)})")
    return values


def block_runs(folder, header, netlist):
    """Parameters at 4.5 GHz: {label: {Z_in, A_v1, y21, y22, c_gate, bias}}, where the
    deck's runs are labelled hi and lo (the corner's supply), hi_1.71 and hi_1.89"""
    labels = ["hi", "lo"] + [f"hi_{v:.2f}" for v in SUPPLIES]
    run_deck(folder, "blocks", deck_path("blocks"), header, netlist)
    n_a, n_b = units_per_side(netlist)
    out = {}
    for label in labels:
        data = read_wrdata(os.path.join(folder, f"blk_{label}.dat"),
                           ["vin", "iin", "vg", "y21", "cga", "cgb", "y22"])
        vin, iin = one_point(data, "vin"), one_point(data, "iin")
        c_a, c_b = abs(one_point(data, "cga")), abs(one_point(data, "cgb"))
        out[label] = {
            "Z_in": vin / iin,
            "A_v1": one_point(data, "vg") / vin,
            "y21": one_point(data, "y21"),
            "y22": one_point(data, "y22"),
            # the share of the gate drive at the devices, weighted by fingers
            "c_gate": (n_a * c_a + n_b * c_b) / (n_a + n_b),
            "bias": read_bias(os.path.join(folder, f"bias_{label}.txt")),
        }
    return out


def axis(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return start + step * np.arange(count)


def units_per_side(netlist):
    """Unit stacks of side P in segments A and B: CS fingers of the extracted core whose gate
    is gap or gbp (the schematic's nf when the core is not extracted)"""
    count, inside = {"gap": 0, "gbp": 0}, False
    with open(netlist) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                inside = len(words) > 1 and words[1] == "nitrel_out"
                continue
            if words[0].lower() == ".ends":
                inside = False
                continue
            if inside and words[0][0] in "xX" and "sky130_fd_pr__nfet_01v8" in words:
                terminals = words[1:words.index("sky130_fd_pr__nfet_01v8")]
                if len(terminals) == 4 and terminals[1] in ("gap", "gbp"):
                    nf = 1
                    for word in words:
                        if word.lower().startswith("nf="):
                            nf = int(float(word[3:]))
                    count[terminals[1]] += nf
    if not count["gap"] or not count["gbp"]:
        raise BenchError(f"{netlist}: no CS finger of nitrel_out on gap or on gbp ({count})")
    return count["gap"], count["gbp"]


def table_run(folder, header, netlist, vdd, bias):
    """One side of the output stack as an OutputStack, from a DC sweep of one unit stack.

    Capacitance-only extraction leaves the core's DC circuit its unit stacks in parallel,
    so a side's current is each segment's unit current times its units in the extracted
    netlist.  The gate lines and vca are held at the values that blocks.sp found: the bias
    block does not move with the core's drive, and solving it at every point of the sweep
    took a hundred times longer.
    """
    g = axis(*GATE_OFFSETS)
    d = axis(vdd + DRAIN_SPAN[0], vdd + DRAIN_SPAN[1], DRAIN_SPAN[2])
    d = d[d > 0.01]
    write_include(folder, "table_bias.inc",
                  [f".param {name}_op = {float(bias[name])!r}" for name in ("vba", "vbb", "vca")],
                  "the gate lines and the cascode gate at the operating point of blocks.sp")
    sweep = {"g0": g[0], "g1": g[-1] + 1e-6, "gs": GATE_OFFSETS[2],
             "d0": d[0], "d1": d[-1] + 1e-6, "ds": DRAIN_SPAN[2]}
    write_include(folder, "table_sweep.inc",
                  [f'set {name} = "{float(value)!r}"' for name, value in sweep.items()],
                  "the ends and steps of the DC sweep (control variables)")
    run_deck(folder, "table", deck_path("table"), header, netlist)
    n_a, n_b = units_per_side(netlist)
    table = read_table(os.path.join(folder, "table.dat"), g, d, n_a, n_b)
    return comp.OutputStack(g, d, table, vdd), n_a + n_b


def read_table(path, g, d, n_a, n_b):
    """A side's current, (gate offset, drain voltage), from the unit currents of table.dat"""
    data = read_wrdata(path, ["ia", "ib"], require_increasing=False)
    current = n_a * data.get("ia") + n_b * data.get("ib")
    if current.size != g.size * d.size:
        raise BenchError(f"{path}: {current.size} points, expected {g.size} x {d.size}")
    # the gate offset is the inner sweep: rows of drain voltage
    if not np.allclose(data.scale, np.tile(g, d.size), atol=1e-6):
        raise BenchError(f"{path}: the gate offsets are not the inner sweep of {g.size} points")
    return current.reshape(d.size, g.size).T


def tone_run(folder, header, netlist):
    """(pin_dbm, comp_in_db, |V_g / V_s| at the reference) of the stepped tone"""
    period = 1.0 / F0
    powers = (TONE_REFERENCE_DBM,) + TONE_STEPS_DBM
    cycles = CYCLES_RAMP + CYCLES_SETTLE + CYCLES_MEASURE
    pwl, windows, t = ["0 0"], [], 0.0
    for p in powers:
        level = comp.v_emf_peak(p, R_S) / 2.0
        pwl.append(f"{t + CYCLES_RAMP * period:.6e} {level:.9e}")
        start = t + (CYCLES_RAMP + CYCLES_SETTLE) * period
        windows.append((start, start + CYCLES_MEASURE * period))
        t += cycles * period
        pwl.append(f"{t:.6e} {level:.9e}")
    t += period
    pwl.append(f"{t:.6e} {level:.9e}")
    step = period / POINTS_PER_CYCLE
    write_include(folder, "tone_drive.inc", [f"venv env 0 pwl({' '.join(pwl)})"],
                  f"the envelope of the tone, half the EMF's peak: {TONE_REFERENCE_DBM:g} dBm, "
                  f"then {TONE_STEPS_DBM[0]:g} to {TONE_STEPS_DBM[-1]:g} dBm available")
    write_time(folder, "tone", step, t)
    run_deck(folder, "tone", deck_path("tone"), header, netlist, timeout=1800)
    data = read_wrdata(os.path.join(folder, "tone.dat"), ["vs", "vg"])
    ratio = []
    for (start, stop) in windows:
        vs = fundamental(data.scale, data.get("vs"), F0, start, stop)
        vg = fundamental(data.scale, data.get("vg"), F0, start, stop)
        ratio.append(abs(vg) / abs(vs))
    ratio = np.array(ratio)
    comp_in_db = 20.0 * np.log10(ratio[1:] / ratio[0])
    return np.array(TONE_STEPS_DBM), comp_in_db, float(ratio[0])


def unit_run(folder, header, netlist):
    """Complex y21 of UNIT_SAMPLES mismatch samples of one unit stack"""
    text_header = open(header).read()
    if not re.search(r"^\.param MC_MM_SWITCH=0\s*$", text_header, re.M):
        raise BenchError(f"{header}: no line '.param MC_MM_SWITCH=0' to switch mismatch on")
    text_header = re.sub(r"^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", text_header,
                         flags=re.M)
    text_header = re.sub(r"^\.option seed=.*$", "", text_header, flags=re.M)
    text_header += f"\n.option seed={UNIT_SEED}\n"
    text_header = (f"* Generated for this run by benches/model.py: {header} with mismatch on "
                   f"and seed {UNIT_SEED}\n" + text_header)
    mm_header = os.path.join(folder, "header_mismatch.spice")
    with open(mm_header, "w") as handle:
        handle.write(text_header)
    run_deck(folder, "unit", deck_path("unit"), header, netlist)
    data = read_wrdata(os.path.join(folder, "unit.dat"), [f"y{k}" for k in range(UNIT_SAMPLES)])
    return np.array([one_point(data, f"y{k}") for k in range(UNIT_SAMPLES)])


def noise_run(folder, header, netlist):
    """Output noise density at rfout (V/sqrt(Hz)) and each generator's, from print all"""
    run_deck(folder, "noise", deck_path("noise"), header, netlist)
    return noise.read_print(os.path.join(folder, "noise.txt"))


def sp_run(folder, header, netlist):
    """The transistors' high-range transducer gain at 4.5 GHz, dB"""
    run_deck(folder, "sp", deck_path("sp"), header, netlist)
    names = [f"S_{i}_{j}" for j in (1, 2, 3) for i in (1, 2, 3)]
    data = read_wrdata(os.path.join(folder, "sp.dat"), names)
    s2 = mixed_mode_3port(s_from_columns(data))
    return db20(at_frequency(data.scale, s2[:, 1, 0], F0))


# ---- the model ----

def model_gain(p, winding, C, f=F0):
    """G_T in dB of block parameters p with a balun and the tank capacitance C"""
    return gain.G_T_db(p["Z_in"], p["A_v1"], p["y21"], p["y22"].real, C,
                       bal.Z_bal(winding, f, R_L), bal.eta(winding, f, R_L), f, R_S)


def figures(folder, header, netlist, vdd):
    seg, plain = bal.read_balun(SEG), bal.read_balun(PLAIN)
    for b, path in ((seg, SEG), (plain, PLAIN)):
        if abs(b.f0 - F0) > 1e-9 * F0:
            raise BenchError(f"{path}: f0 = {b.f0} Hz, not {F0} Hz")
    blocks = block_runs(folder, header, netlist)
    hi, lo = blocks["hi"], blocks["lo"]

    # gain, each range and supply; the plain winding's tuning rescaled to resonate it
    c_hi = gain.C_tank(hi["y22"], F0)
    c_plain = c_hi * bal.C_res(plain, F0, R_L) / bal.C_res(seg, F0, R_L)
    g_seg = model_gain(hi, seg, c_hi)
    g_plain = model_gain(hi, plain, c_plain)
    g_lo = model_gain(lo, seg, gain.C_tank(lo["y22"], F0))
    g_supply = [model_gain(blocks[f"hi_{v:.2f}"], seg,
                           gain.C_tank(blocks[f"hi_{v:.2f}"]["y22"], F0)) for v in SUPPLIES]

    # compression: the input pair's simulated transfer, then the output stack's table
    stack, units = table_run(folder, header, netlist, vdd, hi["bias"])
    pin_tone, comp_tone, ratio_tone = tone_run(folder, header, netlist)
    pin = np.arange(pin_tone[0], pin_tone[-1] + 1e-9, PIN_STEP_DB)
    comp_in = np.interp(pin, pin_tone, comp_tone)
    a_s = abs(hi["A_v1"] * gain.source_division(hi["Z_in"], R_S))
    curves = {}
    for label, winding, C, g in (("seg", seg, c_hi, g_seg), ("plain", plain, c_plain, g_plain)):
        z_p = bal.Z_p(winding, F0, C, R_L)
        p_in, pout, swing = comp.compression_curve(pin, comp_in, g, a_s, hi["c_gate"], stack, z_p, R_S)
        point, swing_at = comp.p1db(p_in, pout, g, swing)
        curves[label] = {"pin_dbm": p_in, "pout_dbm": pout, "p1db": point, "swing": swing_at}
    # the input pair's share of the 1 dB: its compression at the input power of P1dB
    pin_at_p1db = curves["seg"]["p1db"] - (g_seg - 1.0)
    comp_in_at_p1db = float(np.interp(pin_at_p1db, pin_tone, comp_tone))

    # imbalance and noise, then the transistors
    y_units = unit_run(folder, header, netlist)
    amp_db, phase_deg = imbalance.three_sigma(y_units, units)
    dens = noise_run(folder, header, netlist)
    floor = noise.floor_dbm_hz(dens["onoise_spectrum"], R_L)
    res_share = noise.share(dens, noise.is_res_high_po)
    g_tr = sp_run(folder, header, netlist)

    values = {
        "p1db_dbm": curves["seg"]["p1db"],
        "gain_err_db": gain.gain_error(g_seg, g_tr),
        "gain_seg_db": g_seg,
        "gain_plain_db": g_plain,
        "gain_model_db": g_seg,
        "gain_tr_db": g_tr,
        "gain_lo_db": g_lo,
        "step_model_db": g_seg - g_lo,
        "gain_1v71_db": g_supply[0],
        "gain_1v89_db": g_supply[1],
        "supply_model_db": abs(g_supply[1] - g_supply[0]),
        "p1db_plain_dbm": curves["plain"]["p1db"],
        "swing_seg_v": curves["seg"]["swing"],
        "swing_plain_v": curves["plain"]["swing"],
        "comp_in_at_p1db_db": comp_in_at_p1db,
        "zin_re_ohm": hi["Z_in"].real,
        "zin_im_ohm": hi["Z_in"].imag,
        "av1_db": db20(hi["A_v1"]),
        "gm2_side_ms": 2e3 * abs(hi["y21"]),
        "g22_ms": 1e3 * hi["y22"].real,
        "ctank_pf": c_hi * 1e12,
        "units_side": units,
        "ctank_plain_pf": c_plain * 1e12,
        "eta_seg": bal.eta(seg, F0, R_L),
        "eta_plain": bal.eta(plain, F0, R_L),
        "rp_seg_ohm": bal.R_P(seg, F0, R_L),
        "rp_plain_ohm": bal.R_P(plain, F0, R_L),
        "ain_tone_vs_ac_db": db20(ratio_tone / a_s),
        "imbalance_db": amp_db,
        "imbalance_deg": phase_deg,
        "noise_floor_dbm_hz": floor,
        "noise_res_share": res_share,
    }
    compression = {label: {"pin_dbm": [float(x) for x in curves[label]["pin_dbm"]],
                           "pout_dbm": [float(x) for x in curves[label]["pout_dbm"]]}
                   for label in ("seg", "plain")}
    return values, compression


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        for path in (header, netlist):
            if not os.path.isfile(path):
                raise BenchError(f"{path} is missing")
        values, compression = figures(folder, header, netlist, vdd)
        for name, value in values.items():
            if value is None or not math.isfinite(value):
                raise BenchError(f"{name} is {value!r}")
    except (KeyError, ValueError, OSError, BenchError, ModelError, MeasureError,
            WrdataError) as error:
        print(f"ERROR: model: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    with open(os.path.join(folder, "model.json"), "w") as handle:
        json.dump({"corner": corner, "figures": values, "compression": compression}, handle,
                  indent=1)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
