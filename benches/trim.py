"""Nitrel bench trim: the tuning trim's code at each corner, picked by UWB channel 3's figures

Every figure comes from simulations made here, at this corner, through $SIGNOFF_HEADER
(the corner's models) and $SIGNOFF_NETLIST (the leaf blocks, nitrel_out extracted when
its layout key is used); cells/nitrel.sp and balun/balun_seg.sp give the levels above.
Code C means trim3..trim0 = the bits of C; the default code is 8 (1000), which every
other bench ties in its top.

The decks are benches/trim_sp.sp and benches/trim_tank.sp beside this script, run by
bench model's run_deck (benches/model.py): copied into the run folder and run there by
ngspice on one thread. Each steps the codes with alterparam and reset in its control
block and writes one file a code:

    trim_sp.sp    S-parameters of the whole amplifier, high range: UWB channel 3 on a
                  4.8 MHz grid (105 points, both edges and the centre on it), 4.5 GHz, and
                  3.5 to 5.5 GHz on bench silicon's 10 MHz grid for the gain's peak
    trim_tank.sp  the output core with its own bias and cascode blocks and the drains'
                  loads, as the top wires them (the balun replaced by wires to rfout and
                  rfgnd, where the deck drives the drains differentially about the supply):
                  its differential admittance Y at 4.5 GHz, and the tank's capacitance
                  C(code) = Im(Y) / (2 pi f). Read through the top, so that the trim pins
                  reach the core as on the die; the output gates then hang on the input
                  stage's drains rather than on AC ground (the deck says what that moves)

The switch's loss: trim_sp.sp at the default code alone, once on the netlist as given and
once on a copy in which a marked zero-volt source joins the on unit's side nodes (tp3 and
tn3 inside nitrel_out), each in a folder of its own; loss_db is the joined copy's gain at
4.5 GHz less the given one's. It leaves out the three off units' loss (their off
switches, junctions and 20 kohm bias resistors, the same in both runs), and the switch's
own capacitance change: the switch's devices stay in the copy, so the capacitance that they
hang on the side nodes is in both runs, where a tank of fixed MIMs would have none; and
the short takes Ron out of series with the unit's MIMs, which moves the tank's effective
capacitance a little, so the gain difference at one frequency mixes that detuning with the
loss.

Figures (measure/trim.py): at each code the gain's ripple and least value over the channel,
S22 at its centre (4492.8 MHz) and its worst over it. The code is picked S22 first: among
the codes that meet every budget (S22 at most -10 dB at the centre and -5 dB over the
channel, ripple at most 1.5 dB, least gain at least 9 dB), the least worst in-channel S22
(ties within 0.01 dB to the least ripple); with none, the flattest of the codes whose S22
meets both S22 budgets; with none of those, the least worst in-channel S22
(measure/trim.py says the ties). Gain is bench sp's, the differential input's transducer
gain to rfout (measure.rf.mixed_mode_3port); S22 is rfout's reflection with the inputs
terminated.

It prints "name = number" lines: code, n_s22_ok (codes that meet both S22 budgets), n_ok
(codes that meet every budget), ripple_db, gain_min_db, s22_centre_db,
s22_channel_db, f_peak_ghz at the picked code, the same at the default code under names
ending _default, c_default_pf, reach_down_ff (C(8) - C(0)), reach_up_ff (C(15) - C(8)),
step_min_ff and step_max_ff (least and greatest C(c + 1) - C(c)), and loss_db; a line a
code on stderr; and writes trim.json in $SIGNOFF_DIR (every code's channel curves and
figures). Any failed run, missing file or vector, code not set as asked, or value that
cannot be read exits non-zero. The runs take 13 to 22 s of ngspice CPU a corner on one
thread (on the schematic, five corners).
"""

import json
import math
import os
import re
import resource
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from benches.model import BenchError, one_point, run_deck, write_include  # noqa: E402
from benches.silicon import SiliconError, peak_frequency, subckt_span  # noqa: E402
from measure.rf import MeasureError, db20, mixed_mode_3port, s_from_columns  # noqa: E402
from measure.trim import (CHANNEL_HIGH, CHANNEL_LOW, CHANNEL_STEP, FIGURES,  # noqa: E402
                          channel_figures, meets_all, meets_s22, pick, trim_steps)
from measure.wrdata import WrdataError, read_wrdata  # noqa: E402

BENCHES = os.path.join(ROOT, "benches")
CODES = range(16)
DEFAULT = 8
NAMES = [f"S_{i}_{j}" for j in (1, 2, 3) for i in (1, 2, 3)]
# the deck's grids: the channel, 4.5 GHz, and bench silicon's for the gain's peak
CHANNEL = CHANNEL_LOW + CHANNEL_STEP * np.arange(105)
F0 = 4.5e9
WIDE = 3.5e9 + 10e6 * np.arange(201)
# the on unit at the default code, and the source that shorts its switch in the copy
CELL = "nitrel_out"
SIDES = ("tp3", "tn3")
JOIN_MARK = "* trim: the on unit's side nodes joined, for the switch's loss (benches/trim.py)"
JOIN_LINE = "vtrimjoin tp3 tn3 0"
PIN_TOLERANCE = 1e-3


def deck_path(name):
    """The bench's deck: benches/trim_NAME.sp"""
    return os.path.join(BENCHES, f"trim_{name}.sp")


def bits(code):
    """trim3..trim0 of a code, most significant first"""
    return [(code >> k) & 1 for k in (3, 2, 1, 0)]


def read_pins(path, code, vdd):
    """Check that the print of the trim pins at path reads code at the supply vdd"""
    values = {}
    with open(path) as handle:
        for line in handle:
            match = re.fullmatch(r"\s*v\(trim([0-3])\)\s*=\s*([-+0-9.eE]+)\s*", line)
            if match:
                values[int(match.group(1))] = float(match.group(2))
            elif line.strip():
                raise BenchError(f"{path}: unreadable line {line.strip()!r}")
    want = dict(zip((3, 2, 1, 0), bits(code)))
    if set(values) != set(want):
        raise BenchError(f"{path}: trim pins {sorted(values)} printed, not 0 to 3")
    for k, bit in want.items():
        if abs(values[k] - bit * vdd) > PIN_TOLERANCE:
            raise BenchError(f"{path}: trim{k} at {values[k]:.4g} V, code {code} asks "
                             f"{bit * vdd:.4g} V")


def read_s2(path, grid):
    """(S21, S22) of the differential two-port from a file of the deck, on grid"""
    table = read_wrdata(path, NAMES)
    if table.scale.shape != grid.shape or not np.allclose(table.scale, grid, rtol=1e-9, atol=0):
        raise BenchError(f"{path}: {table.scale.size} points, not the deck's {grid.size} "
                         f"from {grid[0] / 1e9:.4f} to {grid[-1] / 1e9:.4f} GHz")
    s2 = mixed_mode_3port(s_from_columns(table))
    return s2[:, 1, 0], s2[:, 1, 1]


def joined(lines):
    """The netlist lines with the marked source that joins tp3 and tn3 inside nitrel_out"""
    first, end = subckt_span(lines, CELL)
    # the nets of the cell's devices; continuation lines carry more of them
    nets = {word for line in lines[first:end] for word in line.split()[1:]}
    missing = [side for side in SIDES if side not in nets]
    if missing:
        raise BenchError(f"{CELL} has no net {' or '.join(missing)}: the trim's unit 3 "
                         "is not in this netlist")
    return lines[:end] + [JOIN_MARK, JOIN_LINE] + lines[end:]


def sp_run(folder, header, netlist, first, last, vdd):
    """Run trim_sp.sp in folder for the codes first to last; return {code: files read}"""
    os.makedirs(folder, exist_ok=True)
    write_include(folder, "trim_codes.inc", [f"set first = {first}", f"set last = {last}"],
                  "the first and last code to run (control variables)", by="benches/trim.py")
    run_deck(folder, "trim_sp", deck_path("sp"), header, netlist)
    out = {}
    for code in range(first, last + 1):
        read_pins(os.path.join(folder, f"trim_pins_{code}.txt"), code, vdd)
        s21, s22 = read_s2(os.path.join(folder, f"trim_ch_{code}.dat"), CHANNEL)
        s21_f0, _ = read_s2(os.path.join(folder, f"trim_f0_{code}.dat"), np.array([F0]))
        s21_wide, _ = read_s2(os.path.join(folder, f"trim_wide_{code}.dat"), WIDE)
        out[code] = {"s21": s21, "s22": s22, "gain_f0_db": db20(s21_f0[0]),
                     "s21_wide": s21_wide}
    return out


def tank_run(folder, header, netlist, vdd):
    """C(code) in F for each code, from trim_tank.sp"""
    run_deck(folder, "trim_tank", deck_path("tank"), header, netlist)
    capacitance = []
    for code in CODES:
        read_pins(os.path.join(folder, f"tank_pins_{code}.txt"), code, vdd)
        data = read_wrdata(os.path.join(folder, f"tank_{code}.dat"), ["y"])
        capacitance.append(one_point(data, "y").imag / (2 * math.pi * F0))
    return capacitance


def loss_run(folder, header, netlist, vdd):
    """Gain at 4.5 GHz at the default code with the on unit's side nodes joined, less
    the gain as given (dB)"""
    with open(netlist) as handle:
        lines = handle.read().splitlines()
    copy_folder = os.path.join(folder, "loss_joined")
    os.makedirs(copy_folder, exist_ok=True)
    copy = os.path.join(copy_folder, "cells_joined.spice")
    with open(copy, "w") as handle:
        handle.write("\n".join(joined(lines)) + "\n")
    given = sp_run(os.path.join(folder, "loss_given"), header, netlist, DEFAULT, DEFAULT, vdd)
    short = sp_run(copy_folder, header, copy, DEFAULT, DEFAULT, vdd)
    return short[DEFAULT]["gain_f0_db"] - given[DEFAULT]["gain_f0_db"]


def search(folder, header, netlist, vdd):
    """(runs, table, code, n_ok): every code's S-parameter run and channel figures, the
    picked code and how many codes met the S22 budgets"""
    runs = sp_run(folder, header, netlist, CODES[0], CODES[-1], vdd)
    table = {code: channel_figures(CHANNEL, run["s21"], run["s22"]) for code, run in runs.items()}
    code, n_ok = pick(table)
    return runs, table, code, n_ok


def budgets_met(values):
    """Words for the budgets that one code's channel figures meet"""
    if meets_all(values):
        return "  every budget met"
    return "  S22 met" if meets_s22(values) else ""


def figures(folder, header, netlist, vdd):
    """The printed figures and trim.json's contents"""
    runs, table, code, n_ok = search(folder, header, netlist, vdd)
    capacitance = tank_run(folder, header, netlist, vdd)
    values = {"code": code, "n_s22_ok": n_ok,
              "n_ok": sum(1 for c in table if meets_all(table[c]))}
    for label, which in (("", code), ("_default", DEFAULT)):
        for name in FIGURES:
            values[name.replace("_db", f"_db{label}")] = table[which][name]
        values[f"f_peak_ghz{label}"] = peak_frequency(WIDE, runs[which]["s21_wide"]) / 1e9
    values["c_default_pf"] = capacitance[DEFAULT] * 1e12
    values.update(trim_steps(capacitance, DEFAULT))
    values["loss_db"] = loss_run(folder, header, netlist, vdd)
    for c, run in runs.items():
        print(f"trim: code {c:2d} C {capacitance[c] * 1e15:7.1f} fF  ripple "
              f"{table[c]['ripple_db']:5.2f}  least gain {table[c]['gain_min_db']:6.2f}  S22 "
              f"{table[c]['s22_centre_db']:6.2f} / {table[c]['s22_channel_db']:6.2f} dB  "
              f"gain at 4.5 GHz {run['gain_f0_db']:6.2f} dB"
              f"{budgets_met(table[c])}", file=sys.stderr)
    curves = {"channel_hz": CHANNEL.tolist(), "codes": [
        {"code": c, "bits": "".join(map(str, bits(c))), "c_tank_pf": capacitance[c] * 1e12,
         "gain_f0_db": run["gain_f0_db"], **table[c],
         "gain_db": db20(run["s21"]).tolist(), "s22_db": db20(run["s22"]).tolist()}
        for c, run in runs.items()]}
    return values, curves


def main():
    try:
        env = {key: os.environ[f"SIGNOFF_{key.upper()}"]
               for key in ("dir", "header", "netlist", "corner", "vdd")}
        missing = [env[key] for key in ("header", "netlist") if not os.path.isfile(env[key])]
        if missing:
            raise BenchError(f"{', '.join(missing)} missing")
        values, curves = figures(env["dir"], env["header"], env["netlist"], float(env["vdd"]))
        unread = [name for name, value in values.items() if not math.isfinite(value)]
        if unread:
            raise BenchError(f"not finite: {', '.join(unread)}")
    except (KeyError, ValueError, OSError, BenchError, SiliconError, MeasureError,
            WrdataError) as error:
        print(f"ERROR: trim: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"trim: ngspice CPU {cpu.ru_utime + cpu.ru_stime:.1f} s", file=sys.stderr)
    with open(os.path.join(env["dir"], "trim.json"), "w") as handle:
        json.dump({"corner": env["corner"], "default": DEFAULT, "figures": values, **curves},
                  handle, indent=1)
    print("\n".join(f"{name} = {value:.6g}" for name, value in values.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
