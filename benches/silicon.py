"""Nitrel bench silicon: the extracted core without the MIMs' plate double count

The kit's Magic extraction adds, between the plates of each cap_mim_m3_1, the metal4-
over-metal3 coupling that the MIM's top plate shields in silicon and its model already
holds (layout/mim_excess.py). This command takes the leaf blocks with nitrel_out
extracted ($SIGNOFF_NETLIST), finds each MIM of the extracted nitrel_out and the
parasitic capacitors between its two plate nets, and takes the computed excess off them
(summed over the MIMs on one net pair, shared among that pair's capacitors in proportion),
with a marked comment at each edit. The extracted MIMs must be the schematic's
(cells/nitrel_out.sp), and a pair's parasitic must be at least its excess. It runs
benches/silicon.sp on both netlists, the model bench (benches/model.py) on the corrected
one for its P1dB, and bench trim's code search (benches/trim.py) on the corrected one, and
prints the corrected figures, the trim's picked code and its channel figures (names
starting trim_), the excess removed (across the tank, at the trim units' MIMs and at the
rest), and the uncorrected extraction's figures under names ending _ext. Any failed run or
measure, missing file or unmatched device exits non-zero.
"""

import collections
import os
import re
import shutil
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from benches.model import BenchError  # noqa: E402
from layout.mim_excess import TechError, excess_ff, read_figures  # noqa: E402
from measure.rf import MeasureError, at_frequency, db20, mixed_mode_3port, s_from_columns  # noqa: E402
from measure.wrdata import WrdataError, read_wrdata  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "silicon.sp")
SCHEMATIC = os.path.join(ROOT, "cells", "nitrel_out.sp")
CELL = "nitrel_out"
MIM = "sky130_fd_pr__cap_mim_m3_1"
TANK = frozenset(("outp", "outn"))
MARK = "* silicon: MIM plate double count taken out (layout/mim_excess.py)"
F0 = 4.5e9
NAMES = [f"S_{i}_{j}" for j in (1, 2, 3) for i in (1, 2, 3)]
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class SiliconError(Exception):
    """A missing cell or device, a parasitic smaller than its excess, or a failed run"""


def spice_number(text):
    """Value of a SPICE number with its scale suffix"""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?[a-z]*",
                         text.lower())
    if match is None:
        raise SiliconError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def subckt_span(lines, name):
    """(first, last) line indices of .subckt name ... .ends, exclusive of both"""
    start = next((i for i, line in enumerate(lines)
                  if line.split()[:2] == [".subckt", name]), None)
    if start is None:
        raise SiliconError(f"no .subckt {name} in the netlist")
    end = next((i for i in range(start + 1, len(lines))
                if lines[i].strip().lower().startswith(".ends")), None)
    if end is None:
        raise SiliconError(f".subckt {name} has no .ends")
    return start + 1, end


def mims(lines, span):
    """MIM devices in lines[span]: (index, name, plate nets, w, l)"""
    found = []
    for index in range(*span):
        words = lines[index].split()
        if not words or MIM not in words:
            continue
        nets = words[1:words.index(MIM)]
        keys = dict(word.split("=", 1) for word in words if "=" in word)
        if len(nets) != 2 or "w" not in keys or "l" not in keys:
            raise SiliconError(f"unreadable MIM line {lines[index]!r}")
        found.append((index, words[0], tuple(nets), spice_number(keys["w"]),
                      spice_number(keys["l"])))
    return found


def capacitors(lines, span):
    """Capacitors in lines[span]: (index, name, nodes, farads)"""
    found = []
    for index in range(*span):
        words = lines[index].split()
        if words and words[0][0] in "cC":
            if len(words) < 4:
                raise SiliconError(f"unreadable capacitor line {lines[index]!r}")
            found.append((index, words[0], (words[1], words[2]), spice_number(words[3])))
    return found


def schematic_mims(path=SCHEMATIC):
    """The MIMs that the schematic of nitrel_out lists: (plate nets, w, l) of each"""
    if not os.path.isfile(path):
        raise SiliconError(f"{path} is missing")
    with open(path) as handle:
        lines = handle.read().splitlines()
    return [(nets, w, l) for _, _, nets, w, l in mims(lines, subckt_span(lines, CELL))]


def correct(lines, expected, figures):
    """The netlist lines with each MIM's excess taken off its plates' parasitic.

    expected holds the schematic's MIMs as (plate nets, w, l); the extracted nitrel_out
    must hold the same, in either plate order. Returns the new lines and the excess
    removed on each net pair (frozenset of two nets: fF). Raises SiliconError when a MIM
    is missing or extra, or when a pair's parasitic is under its excess.
    """
    span = subckt_span(lines, CELL)
    found = mims(lines, span)
    # match the extracted MIMs with the schematic's
    key = lambda nets, w, l: (frozenset(nets), w, l)  # noqa: E731
    have = collections.Counter(key(n, w, l) for _, _, n, w, l in found)
    want = collections.Counter(key(n, w, l) for n, w, l in expected)
    if have != want:
        def show(counter):
            return ", ".join(f"{n} x {'-'.join(sorted(p))} {w:g} x {l:g} um"
                             for (p, w, l), n in sorted(counter.items(), key=str))
        missing, extra = want - have, have - want
        raise SiliconError(f"extracted {CELL} MIMs differ from the schematic: missing "
                           f"[{show(missing)}], extra [{show(extra)}]")
    # sum the excess of each plate-net pair
    excess = collections.defaultdict(float)
    names = collections.defaultdict(list)
    for _, name, nets, w, l in found:
        excess[frozenset(nets)] += excess_ff(w, l, figures)
        names[frozenset(nets)].append(f"{name} {w:g} x {l:g} um")
    caps = capacitors(lines, span)
    edits = {}
    for pair, removed in excess.items():
        mine = [c for c in caps if frozenset(c[2]) == pair]
        total = sum(c[3] for c in mine) * 1e15
        if total < removed:
            raise SiliconError(f"parasitic {total:.3f} fF between {' and '.join(sorted(pair))} "
                               f"is under the MIMs' excess {removed:.3f} fF "
                               f"({', '.join(names[pair])})")
        # share the removal among the pair's capacitors in proportion
        keep = 1.0 - removed / total
        for index, name, nodes, farads in mine:
            rest = lines[index].split()[4:]
            note = (f"{MARK}: {', '.join(names[pair])}; {farads * 1e15:.4f} fF less "
                    f"{farads * 1e15 * (1 - keep):.4f} fF")
            edits[index] = [note, " ".join([name, *nodes, f"{farads * keep:.6e}", *rest])]
    # write the edited lines with their marks
    new = []
    for index, line in enumerate(lines):
        new.extend(edits.get(index, [line]))
    return new, dict(excess)


def peak_frequency(freq, values):
    """Frequency of |values|' largest point, refined by a parabola through it and its two
    neighbours in dB; raises MeasureError at the grid's edge"""
    magnitude = db20(values)
    index = int(np.argmax(magnitude))
    if index == 0 or index == len(freq) - 1:
        raise MeasureError(f"gain peaks at the grid's edge, {freq[index] / 1e9:.3f} GHz")
    low, mid, high = magnitude[index - 1:index + 2]
    step = freq[index + 1] - freq[index]
    if not np.isclose(freq[index] - freq[index - 1], step, rtol=1e-6):
        raise MeasureError("the grid is not even at the gain's peak")
    offset = 0.5 * (low - high) / (low - 2 * mid + high)
    return freq[index] + offset * step


def figures_of(folder):
    """Figures of one run of the deck in folder"""
    values = {}
    for label in ("hi", "lo"):
        table = read_wrdata(os.path.join(folder, f"sp_{label}.dat"), NAMES)
        s2 = mixed_mode_3port(s_from_columns(table))
        freq = table.scale
        values[f"gain_{label}_db"] = db20(at_frequency(freq, s2[:, 1, 0], F0))
        values[f"s11_{label}_db"] = db20(at_frequency(freq, s2[:, 0, 0], F0))
        if label == "hi":
            values["s22_hi_db"] = db20(at_frequency(freq, s2[:, 1, 1], F0))
            values["f_peak_ghz"] = peak_frequency(freq, s2[:, 1, 0]) / 1e9
    values["step_db"] = values["gain_hi_db"] - values["gain_lo_db"]
    return values


def run(folder, lines, header):
    """Run benches/silicon.sp in folder on the netlist lines; return its figures"""
    os.makedirs(folder, exist_ok=True)
    # write the two included files, the deck and ngspice's settings
    with open(os.path.join(folder, "cells.spice"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    with open(os.path.join(folder, "header.spice"), "w") as handle:
        handle.write(f".include {header}\n")
    shutil.copy(DECK, os.path.join(folder, "silicon.sp"))
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(f"set ngbehavior=hsa\nset num_threads=1\n"
                     f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    print(f"silicon: running ngspice in {folder}", file=sys.stderr, flush=True)
    result = subprocess.run(["ngspice", "-b", "silicon.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=600, env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "ngspice.log"), "w") as handle:
        handle.write(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*(error|fatal)\b", line, re.I)]
    if result.returncode != 0 or errors:
        raise SiliconError(f"ngspice failed in {folder}: exit {result.returncode} {errors[:3]}")
    print(f"silicon: done in {folder}", file=sys.stderr, flush=True)
    return figures_of(folder)


def model_figures(folder):
    """Run the model bench (benches/model.py) on the corrected netlist written in folder;
    return the figures it prints"""
    model_folder = os.path.join(folder, "model")
    os.makedirs(model_folder, exist_ok=True)
    environment = dict(os.environ, SIGNOFF_DIR=model_folder,
                       SIGNOFF_NETLIST=os.path.join(folder, "cells.spice"))
    print(f"silicon: running the model in {model_folder}", file=sys.stderr, flush=True)
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "model.py")],
                            cwd=ROOT, capture_output=True, text=True, timeout=1200,
                            env=environment)
    with open(os.path.join(model_folder, "model.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = (result.stderr.strip().splitlines() or ["no message"])[-1]
        raise SiliconError(f"the model failed on the corrected netlist: {tail}")
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match is None:
            raise SiliconError(f"the model printed a line that is not a figure: {line!r}")
        figures[match.group(1)] = float(match.group(2))
    if "p1db_dbm" not in figures:
        raise SiliconError("the model printed no p1db_dbm")
    print(f"silicon: model done in {model_folder}", file=sys.stderr, flush=True)
    return figures


def trim_figures(folder, header, vdd):
    """The trim's code search of bench trim (benches/trim.py) on the corrected netlist
    written in folder: the picked code and its channel figures"""
    # imported here: benches/trim.py takes its peak finder from this file
    from benches.trim import search
    from measure.trim import meets_all
    print(f"silicon: running the trim's search in {folder}", file=sys.stderr, flush=True)
    _, table, code, n_ok = search(os.path.join(folder, "trim"), header,
                                  os.path.join(folder, "cells.spice"), vdd)
    figures = {"trim_code": code, "trim_n_s22_ok": n_ok,
               "trim_n_ok": sum(1 for c in table if meets_all(table[c]))}
    figures.update({f"trim_{name}": value for name, value in table[code].items()})
    print(f"silicon: trim's search done in {folder}", file=sys.stderr, flush=True)
    return figures


def excess_groups(removed):
    """The excess taken off, fF: across the tank, between a drain and a trim unit's side
    node, and the rest (the coupling MIMs, gates to drains of the input stage)"""
    groups = {"tank": 0.0, "trim": 0.0, "gate": 0.0}
    for pair, value in removed.items():
        if pair == TANK:
            groups["tank"] += value
        elif any(re.fullmatch(r"t[pn][0-3]", net) for net in pair):
            groups["trim"] += value
        else:
            groups["gate"] += value
    return groups


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        with open(os.environ["SIGNOFF_NETLIST"]) as handle:
            lines = handle.read().splitlines()
        corrected, removed = correct(lines, schematic_mims(), read_figures())
        for pair, value in sorted(removed.items(), key=lambda item: sorted(item[0])):
            print(f"silicon: {value:.3f} fF off {' - '.join(sorted(pair))}", file=sys.stderr)
        extracted = run(os.path.join(folder, "extracted"), lines, header)
        silicon = run(os.path.join(folder, "corrected"), corrected, header)
        model = model_figures(os.path.join(folder, "corrected"))
        trim = trim_figures(os.path.join(folder, "corrected"), header,
                            float(os.environ["SIGNOFF_VDD"]))
    except (KeyError, OSError, ValueError, SiliconError, TechError, MeasureError, WrdataError,
            BenchError, subprocess.TimeoutExpired) as error:
        print(f"ERROR: silicon: {error}", file=sys.stderr)
        return 1
    for name in ("gain_hi_db", "s11_hi_db", "s11_lo_db", "step_db", "s22_hi_db", "f_peak_ghz"):
        print(f"{name} = {silicon[name]:.6g}")
    print(f"p1db_dbm = {model['p1db_dbm']:.6g}")
    for name, value in excess_groups(removed).items():
        print(f"excess_{name}_ff = {value:.6g}")
    for name, value in trim.items():
        print(f"{name} = {value:.6g}")
    for name in ("gain_hi_db", "step_db", "s11_hi_db", "s11_lo_db", "f_peak_ghz"):
        print(f"{name}_ext = {extracted[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
