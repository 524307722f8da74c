"""Nitrel bench model: the block runs, the Python model, and the transistors to compare

Every parameter of the model comes from a simulation made here, at this corner, through
$SIGNOFF_HEADER (the corner's models) and $SIGNOFF_NETLIST (the leaf blocks, nitrel_out
extracted when build/layout exists); cells/nitrel.sp and balun/*.sp give the levels above.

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
TOP = os.path.join(ROOT, "cells", "nitrel.sp")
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

SUPPLY = """vsup vdd 0 {vdd}
vrng rngs 0 {rngv * vdd}
rrng rngs rng 1k
"""

# The balun replaced by its ports held at the centre tap: the input stage's real load is
# the output core with its drains at AC ground, as in the output stack's y-parameters.
STAND_IN = """.subckt balun_seg p1 p2 ct s1 s2
vhp p1 ct dc 0
vhn p2 ct dc 0
rhs s1 s2 50
.ends balun_seg
"""

BIAS = """iref{n} 0 iref{n} 100u
rir{n} iref{n} 0 100meg
xb{n} vdd 0 iref{n} rng vca{n} vbi{n} vba{n} vbb{n} icas{n} so{n} so{n} nitrel_bias
xc{n} vdd 0 icas{n} vca{n} nitrel_cas
"""

BLOCKS = """* Nitrel model: block runs at 4.5 GHz
{includes}
.param rngv = 1
{stand_in}
{supply}
* 1: input stage with its real load (the top, the balun held at the centre tap)
iref1 0 iref1 100u
rir1 iref1 0 100meg
xin vdd 0 0 inp inn rfo 0 iref1 rng nitrel
vinp inp 0 dc 0 ac 0.5
vinn inn 0 dc 0 ac 0.5 180

* 2: output stack, gates driven, drains at AC ground
{bias2}
xo2 0 g2p g2n vba2 vbb2 vca2 d2p d2n nitrel_out
vg2p g2p 0 dc 0 ac 0.5
vg2n g2n 0 dc 0 ac 0.5 180
vd2p d2p 0 dc {{vdd}}
vd2n d2n 0 dc {{vdd}}

* 3: output stack, drains driven, gates at AC ground
{bias3}
xo3 0 g3p g3n vba3 vbb3 vca3 d3p d3n nitrel_out
xl3 d3p d3n 0 nitrel_drains
vg3p g3p 0 dc 0
vg3n g3n 0 dc 0
vd3p d3p 0 dc {{vdd}} ac 0.5
vd3n d3n 0 dc {{vdd}} ac 0.5 180

.control
set wr_singlescale
set wr_vecnames
set numdgt = 15
{runs}
.endc
.end
"""

BLOCK_RUN = """alterparam vdd = {vdd}
alterparam rngv = {rngv}
reset
op
print v(vba2) v(vbb2) v(vca2) > bias_{label}.txt
ac lin 1 4.5e9 4.5e9
let vin = v(inp) - v(inn)
let iin = (i(vinn) - i(vinp)) / 2
let vg = v(xin.xcore.dp) - v(xin.xcore.dn)
let y21 = (i(vd2n) - i(vd2p)) / 2 / (v(g2p) - v(g2n))
let cga = (v(xo2.gap) - v(xo2.gan)) / (v(g2p) - v(g2n))
let cgb = (v(xo2.gbp) - v(xo2.gbn)) / (v(g2p) - v(g2n))
let y22 = (i(vd3n) - i(vd3p)) / 2 / (v(d3p) - v(d3n))
wrdata {name} vin iin vg y21 cga cgb y22
"""

TABLE = """* Nitrel model: the output unit stacks' drain current against gate offset and drain voltage
{includes}
* the gate lines and the cascode gate at their operating point from blocks.sp
vba vba 0 {vba}
vbb vbb 0 {vbb}
vca vca 0 {vca}
* one CS finger under one cascode finger, as drawn, for each segment; the offset moves
* both gates from their lines, and B's drain current is read on its own
voff gua vba dc 0
eoff gub vbb gua vba 1
xua ma gua 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xca dd vca ma 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xub mb gub 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcb db vca mb 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vdb dd db dc 0
vdrain dd 0 dc {vdd}
.control
set wr_singlescale
set wr_vecnames
set numdgt = 15
dc voff {g0} {g1} {gs} vdrain {d0} {d1} {ds}
let ib = i(vdb)
let ia = -i(vdrain) - ib
wrdata table.dat ia ib
.endc
.end
"""

TONE = """* Nitrel model: the input stage's large-signal transfer into its real load
{includes}
.param rngv = 1
{stand_in}
{supply}
iref1 0 iref1 100u
rir1 iref1 0 100meg
xin vdd 0 0 inp inn rfo 0 iref1 rng nitrel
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
save v(ep) v(en) v(xin.xcore.dp) v(xin.xcore.dn)
tran {step} {stop} 0 {step}
let vs = v(ep) - v(en)
let vg = v(xin.xcore.dp) - v(xin.xcore.dn)
wrdata tone.dat vs vg
.endc
.end
"""

UNIT = """* Nitrel model: fixed-seed mismatch samples of one output unit stack
{includes}
.param rngv = 1
{supply}
{bias}
vgu gu vba1 dc 0 ac 1
{units}
.control
set wr_singlescale
set wr_vecnames
set numdgt = 15
ac lin 1 4.5e9 4.5e9
{lets}
wrdata unit.dat {names}
.endc
.end
"""

# one CS finger under one cascode finger, as drawn (W 4 um, L 0.15 um, own diffusion)
UNIT_STACK = """xu{k} m{k} gu 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc{k} d{k} vca1 m{k} 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vd{k} d{k} 0 dc {{vdd}}"""

NOISE = """* Nitrel model: output noise at 4.5 GHz, high range (an estimate from .noise)
{includes}
.param rngv = 1
{supply}
iref 0 iref 100u
rirefsrc iref 0 100meg
xdut vdd 0 0 inp inn rfout 0 iref rng nitrel
* 100 ohm differential source (its resistors are noisy); the load is noiseless
vs ep 0 dc 0 ac 1
esn en 0 ep 0 -1
rsp ep inp 50
rsn en inn 50
rl rfout 0 50 noisy=0
.control
set wr_singlescale
set wr_vecnames
set numdgt = 15
* KLU breaks .noise: the sparse solver
option sparse
noise v(rfout) vs lin 1 4.5e9 4.5e9 1
setplot noise1
print all > noise.txt
.endc
.end
"""

SP = """* Nitrel model: the transistors' high-range S-parameters at 4.5 GHz
{includes}
.param rngv = 1
{supply}
iref 0 iref 100u
rirefsrc iref 0 100meg
xdut vdd 0 0 inp inn rfout 0 iref rng nitrel
v1 inp 0 dc 0 ac 1 portnum 1 z0 50
v2 inn 0 dc 0 ac 1 portnum 2 z0 50
v3 rfout 0 dc 0 ac 1 portnum 3 z0 50
.control
set wr_singlescale
set wr_vecnames
set numdgt = 15
sp lin 1 4.5e9 4.5e9
wrdata sp.dat S_1_1 S_2_1 S_3_1 S_1_2 S_2_2 S_3_2 S_1_3 S_2_3 S_3_3
.endc
.end
"""


def includes(header, netlist, extra=()):
    files = [header, netlist, TOP] + list(extra)
    return "\n".join(f".include {path}" for path in files)


def run_deck(folder, name, text, timeout=900):
    """Write name.sp in folder and run ngspice on it; raise on any error"""
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set ngbehavior=hsa\nset num_threads=1\n")
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=timeout,
                                env=dict(os.environ, OMP_NUM_THREADS="1"))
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


def block_runs(folder, header, netlist, vdd):
    """Parameters at 4.5 GHz: {(vdd, range): {Z_in, A_v1, y21, y22, c_gate}}"""
    cases = [(vdd, 1, "hi"), (vdd, 0, "lo")] + [(v, 1, f"hi_{v:.2f}") for v in SUPPLIES]
    runs = "\n".join(BLOCK_RUN.format(vdd=v, rngv=r, name=f"blk_{label}.dat", label=label) for v, r, label in cases)
    text = BLOCKS.format(includes=includes(header, netlist), stand_in=STAND_IN, supply=SUPPLY,
                         bias2=BIAS.format(n=2), bias3=BIAS.format(n=3), runs=runs)
    run_deck(folder, "blocks", text)
    n_a, n_b = units_per_side(netlist)
    out = {}
    for v, r, label in cases:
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
    text = TABLE.format(includes=includes(header, netlist), vba=bias["vba"], vbb=bias["vbb"],
                        vca=bias["vca"], vdd=vdd, g0=g[0], g1=g[-1] + 1e-6, gs=GATE_OFFSETS[2],
                        d0=d[0], d1=d[-1] + 1e-6, ds=DRAIN_SPAN[2])
    run_deck(folder, "table", text)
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
    text = TONE.format(includes=includes(header, netlist), stand_in=STAND_IN, supply=SUPPLY,
                       pwl=" ".join(pwl), f0=F0, step=f"{step:.6e}", stop=f"{t:.6e}")
    run_deck(folder, "tone", text, timeout=1800)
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
    mm_header = os.path.join(folder, "header_mismatch.spice")
    with open(mm_header, "w") as handle:
        handle.write(text_header)
    units = "\n".join(UNIT_STACK.format(k=k) for k in range(UNIT_SAMPLES))
    lets = "\n".join(f"let y{k} = -i(vd{k}) / v(gu, vba1)" for k in range(UNIT_SAMPLES))
    names = " ".join(f"y{k}" for k in range(UNIT_SAMPLES))
    text = UNIT.format(includes=includes(mm_header, netlist), supply=SUPPLY, bias=BIAS.format(n=1),
                       units=units, lets=lets, names=names)
    run_deck(folder, "unit", text)
    data = read_wrdata(os.path.join(folder, "unit.dat"), [f"y{k}" for k in range(UNIT_SAMPLES)])
    return np.array([one_point(data, f"y{k}") for k in range(UNIT_SAMPLES)])


def noise_run(folder, header, netlist):
    """Output noise density at rfout (V/sqrt(Hz)) and each generator's, from print all"""
    text = NOISE.format(includes=includes(header, netlist, [SEG]), supply=SUPPLY)
    run_deck(folder, "noise", text)
    return noise.read_print(os.path.join(folder, "noise.txt"))


def sp_run(folder, header, netlist):
    """The transistors' high-range transducer gain at 4.5 GHz, dB"""
    text = SP.format(includes=includes(header, netlist, [SEG]), supply=SUPPLY)
    run_deck(folder, "sp", text)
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
    blocks = block_runs(folder, header, netlist, vdd)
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
