"""Nitrel bench wires: the extracted core with its computed wiring resistances

Sign-off extracts capacitance only.  This command takes the extracted core
($SIGNOFF_NETLIST), inserts the series resistances that layout/nitrel_out.tcl computed
from the drawn geometry (build/layout/wires.txt), each marked by a comment, at the tuning
MIMs' plates, at the output devices' sources and drains, and at the drain-side (bottom)
plate of each trim unit's MIMs (xtKp, xtKn: top plate on the side node tpK or tnK, bottom
plate on outp or outn; a unit of two MIMs a side, unit 3, has both moved onto the one node,
whose resistance the layout script computed for the two in parallel), and runs the high-range
S-parameters with and without them.  It prints the gain with the wires, the gain without
them, and the change.  Any failed run, missing file or unmatched device exits non-zero.
"""

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from benches.post_sp import figures  # noqa: E402
from measure.rf import MeasureError  # noqa: E402
from measure.wrdata import WrdataError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WIRES = os.path.join(ROOT, "build", "layout", "wires.txt")
BLOCKS = ["cells/nitrel_bias.sp", "cells/nitrel_cas.sp", "cells/nitrel_dec.sp", "cells/nitrel_inp.sp",
          "cells/nitrel.sp", "balun/balun_seg.sp"]
MARK = "* wires: series resistance from layout/nitrel_out.tcl"

# The high range of bench sp (benches/sp.sp), with vdd from the corner
DECK = """* Nitrel bench wires, high range
{includes}
vsup vdd 0 {{vdd}}
iref 0 iref 100u
rirefsrc iref 0 100meg
vrng rngs 0 {{vdd}}
rrng rngs rng 1k
* trim pins tied to the default code, 1000
xdut vdd 0 0 inp inn rfout 0 iref rng vdd 0 0 0 nitrel
v1 inp 0 dc 0 ac 1 portnum 1 z0 50
v2 inn 0 dc 0 ac 1 portnum 2 z0 50
v3 rfout 0 dc 0 ac 1 portnum 3 z0 50
.control
set wr_singlescale
set wr_vecnames
set numdgt = 15
sp dec 20 1e8 2e10
wrdata sp_hi_sweep.dat S_1_1 S_2_1 S_3_1 S_1_2 S_2_2 S_3_2 S_1_3 S_2_3 S_3_3
sp lin 3 4.5e9 2e10
wrdata sp_hi_points.dat S_1_1 S_2_1 S_3_1 S_1_2 S_2_2 S_3_2 S_1_3 S_2_3 S_3_3
.endc
.end
"""


class WiresError(Exception):
    """A missing file, an unmatched device or a failed run"""


def read_wires(path):
    """name = ohm lines of the layout script's file, as a dict"""
    if not os.path.isfile(path):
        raise WiresError(f"{path} is missing: run make layout")
    values = {}
    with open(path) as handle:
        for line in handle:
            line = line.split("#", 1)[0].strip()
            if not line:
                continue
            match = re.fullmatch(r"(\w+)\s*=\s*([-+0-9.eE]+)", line)
            if match is None:
                raise WiresError(f"{path}: unreadable line {line!r}")
            values[match.group(1)] = float(match.group(2))
    return values


def insert(lines, model, pick, net, ohms, node):
    """Move the terminal that pick chooses, on net, of every device of the model onto
    node, and join node to net through one marked resistor of ohms.

    pick(terminals) gives the index of the terminal to move, or None to leave the device.
    Raises WiresError when no device matches.
    """
    found = 0
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0][0] not in "xX" or model not in words:
            continue
        terminals = words[1:words.index(model)]
        k = pick(terminals)
        if k is None:
            continue
        if terminals[k] != net:
            raise WiresError(f"{words[0]}: terminal {k} is on {terminals[k]}, not {net}")
        words[1 + k] = node
        lines[index] = " ".join(words)
        found += 1
    if not found:
        raise WiresError(f"no {model} for node {node} in the netlist")
    end = next(i for i, line in enumerate(lines) if line.strip().lower().startswith(".ends"))
    lines[end:end] = [MARK, f"rw_{node} {net} {node} {ohms:.6g}"]
    return found


def plates(top, bottom, which):
    """pick for a MIM with its top plate on top and bottom on bottom: plate which (0, 1)"""
    return lambda t: which if (t[0], t[1]) == (top, bottom) else None


def channel(end, other, gate=None):
    """pick for a MOS with one channel end on end and the other in other: that end"""
    def pick(t):
        if gate is not None and t[1] != gate:
            return None
        for k, j in ((0, 2), (2, 0)):
            if t[k] == end and t[j] in other:
                return k
        return None
    return pick


def wire(lines, ohms):
    """The extracted core's lines with every series resistance of wires.txt inserted"""
    lines = list(lines)
    nfet, mim = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__cap_mim_m3_1"
    # tuning MIMs: xctp has its top plate on outp, xctn on outn
    for name, top, bottom in (("xctp", "outp", "outn"), ("xctn", "outn", "outp")):
        insert(lines, mim, plates(top, bottom, 0), top, ohms[f"{name}_top"], f"{name}_top")
        insert(lines, mim, plates(f"{name}_top", bottom, 1), bottom, ohms[f"{name}_bottom"],
               f"{name}_bottom")
    # trim units: the bottom plate of each MIM, on its drain strap; every MIM between the
    # side node and the strap must be moved (a unit may have more than one a side)
    for k in range(4):
        for side in "pn":
            name = f"xt{k}{side}"
            ends = {f"t{side}{k}", f"out{side}"}
            count = sum(1 for line in lines if mim in line.split()
                        and set(line.split()[1:3]) == ends)
            moved = insert(lines, mim, plates(f"t{side}{k}", f"out{side}", 1), f"out{side}",
                           ohms[f"{name}_bottom"], f"{name}_bottom")
            if moved != count:
                raise WiresError(f"{name}_bottom: {moved} of the {count} MIMs between "
                                 f"t{side}{k} and out{side} have their top plate on t{side}{k}")
    for side in "pn":
        # CS sources (the other end on the side's mid nodes); cascode drains on its out
        mids = {f"xa{side}", f"xb{side}"}
        insert(lines, nfet, channel("vss", mids), "vss", ohms[f"source_{side}"], f"src_{side}")
        insert(lines, nfet, channel(f"out{side}", mids, "vca"), f"out{side}",
               ohms[f"drain_{side}"], f"drn_{side}")
    return lines


def run(folder, netlist_lines, header):
    """Write and run the deck in folder; return its high-range figures"""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "core.spice"), "w") as handle:
        handle.write("\n".join(netlist_lines) + "\n")
    includes = [f".include {header}"] + [f".include {os.path.join(ROOT, b)}" for b in BLOCKS]
    includes.append(".include core.spice")
    with open(os.path.join(folder, "wires.sp"), "w") as handle:
        handle.write(DECK.format(includes="\n".join(includes)))
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set ngbehavior=hsa\nset num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "wires.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=600, env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "ngspice.log"), "w") as handle:
        handle.write(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*(error|fatal)\b", line, re.I)]
    if result.returncode != 0 or errors:
        raise WiresError(f"ngspice failed in {folder}: exit {result.returncode} {errors[:3]}")
    return figures(folder, "hi")


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        with open(os.environ["SIGNOFF_NETLIST"]) as handle:
            lines = handle.read().splitlines()
        header = os.environ["SIGNOFF_HEADER"]
        ohms = read_wires(WIRES)
        wired = wire(lines, ohms)
        base = run(os.path.join(folder, "base"), lines, header)
        with_wires = run(os.path.join(folder, "wired"), wired, header)
    except (KeyError, OSError, WiresError, MeasureError, WrdataError,
            subprocess.TimeoutExpired) as error:
        print(f"ERROR: wires: {error}", file=sys.stderr)
        return 1
    print(f"gain_hi_db = {with_wires['gain_hi_db']:.6g}")
    print(f"gain_base_db = {base['gain_hi_db']:.6g}")
    print(f"dgain_db = {with_wires['gain_hi_db'] - base['gain_hi_db']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
