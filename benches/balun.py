"""Nitrel bench balun: minimum insertion loss, k and Q of the two windings

The decks are benches/balun_seg_z.sp and benches/balun_plain_z.sp beside this script, one
for each winding: its two-port from 4 to 5 GHz, written as a Touchstone file.  Each is
copied into the run folder and run there by ngspice, which finds balun/ on the project's
root (sourcepath, in the folder's .spiceinit); nothing in them is computed per run.
"""

import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from model.insertion_loss import InsertionLossError, il_min_db  # noqa: E402
from model.zparams import ZParamError, extract  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# The specification's figures of each winding: Lp, Ls in nH, Qp, Qs, k
SPEC = {
    "seg": {"lp": 0.46, "ls": 0.45, "qp": 10.44, "qs": 11.13, "k": 0.72},
    "plain": {"lp": 0.66, "ls": 0.55, "qp": 10.87, "qs": 11.73, "k": 0.49},
}

# Each winding's deck; it includes balun/balun_NAME.sp and writes balun_NAME.s2p
DECKS = {name: os.path.join(ROOT, "benches", f"balun_{name}_z.sp") for name in ("seg", "plain")}

DECK_TIMEOUT = 60
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE)


class BenchError(Exception):
    """A failed run or a missing output"""


def write_deck(name, folder):
    """Copy the two-port deck of winding name into folder, with a .spiceinit that finds the
    project's files; returns (deck, touchstone) paths"""
    cell = f"balun_{name}"
    if not os.path.isfile(DECKS[name]):
        raise BenchError(f"{DECKS[name]} is missing")
    deck = os.path.join(folder, f"{cell}_z.sp")
    shutil.copyfile(DECKS[name], deck)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    return deck, os.path.join(folder, f"{cell}.s2p")


def run_deck(deck, touchstone):
    """ngspice -b deck in its folder; the Touchstone file must be written anew"""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise BenchError("ngspice is not on PATH")
    folder = os.path.dirname(deck)
    if os.path.exists(touchstone):
        os.remove(touchstone)
    print(f"balun: ngspice -b {os.path.basename(deck)} in {folder}", file=sys.stderr, flush=True)
    try:
        result = subprocess.run([ngspice, "-b", os.path.basename(deck)], cwd=folder, capture_output=True,
                                text=True, timeout=DECK_TIMEOUT, env=dict(os.environ, OMP_NUM_THREADS="1"))
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice timed out after {DECK_TIMEOUT} s on {deck}") from None
    log = result.stdout + result.stderr
    with open(deck + ".log", "w") as handle:
        handle.write(log)
    errors = [line for line in log.splitlines() if ERROR_LINE.match(line)]
    if result.returncode != 0 or errors:
        raise BenchError(f"ngspice failed on {deck} (exit {result.returncode}): " + " | ".join(errors[:3]))
    if not os.path.isfile(touchstone):
        raise BenchError(f"ngspice wrote no {touchstone}")


def extracted(name, folder):
    """Windings of balun name from its netlist's Z at exactly 4.5 GHz"""
    deck, touchstone = write_deck(name, folder)
    run_deck(deck, touchstone)
    return extract(touchstone)


def figures(folder):
    values = {}

    # IL_min from the specification's k and Q
    for name, spec in SPEC.items():
        values[f"il_{name}_db"] = il_min_db(spec["k"], spec["qp"], spec["qs"])

    # k, Q, L and IL_min from each netlist
    for name in SPEC:
        pair = extracted(name, folder)
        values[f"k_{name}"] = pair.k
        values[f"qp_{name}"] = pair.q1
        values[f"qs_{name}"] = pair.q2
        values[f"lp_{name}_nh"] = pair.l1 * 1e9
        values[f"ls_{name}_nh"] = pair.l2 * 1e9
        values[f"il_{name}_netlist_db"] = il_min_db(pair.k, pair.q1, pair.q2)
    return values


def main():
    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR", "."))
    try:
        values = figures(folder)
    except (BenchError, ZParamError, InsertionLossError, OSError) as error:
        print(f"ERROR: balun: {error}")
        return 1
    for figure, value in values.items():
        print(f"{figure} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
