"""Nitrel S-parameters as Touchstone files

Runs bench sp at the configuration's four corners and writes, for each range and corner,
the three-port (inp, inn, rfout) and the differential-input two-port under build/touchstone/.
"""

import os
import re
import subprocess
import sys
import time
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.rf import MeasureError  # noqa: E402
from measure.touchstone import load_range, write_mixed_mode, write_three_port  # noqa: E402

CONFIG = "signoff/nitrel.toml"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
RANGES = {"hi": "high range (rng at vdd)", "lo": "low range (rng at 0 V)"}
OUT = os.path.join(ROOT, "build", "touchstone")


class TouchstoneError(Exception):
    pass


def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise TouchstoneError(f"git {' '.join(arguments)}: {result.stderr.strip()}")
    return result.stdout.strip()


def commit():
    """HEAD, marked when the tree differs from it"""
    head = git("rev-parse", "HEAD")
    return head + (" with uncommitted changes" if git("status", "--porcelain", "--untracked-files=no") else "")


def load_toml(path):
    with open(os.path.join(ROOT, path), "rb") as handle:
        return tomllib.load(handle)


def corner_words():
    """Each corner's conditions, from the configuration and the files it includes"""
    include = load_toml(CONFIG).get("include", [])
    words = {}
    for path in ([include] if isinstance(include, str) else include) + [CONFIG]:
        for corner in load_toml(path).get("corner", []):
            parts = [corner["process"], f"{corner['vdd']} V", f"{corner['temp']} C"]
            if "res" in corner:
                parts.append(f"R {corner['res']}, C {corner['cap']}")
            words[corner["name"]] = ", ".join(parts)
    return words


def drawn_cells():
    """Cells that the configuration simulates from their layout"""
    kinds = {"c": "capacitance only", "rc": "resistance and capacitance"}
    return [f"{cell['name']} extracted from {cell['layout']} ({kinds.get(cell.get('parasitics'), 'no parasitics')})"
            for cell in load_toml(CONFIG).get("cell", []) if "layout" in cell]


def balun_model():
    """The balun netlist that bench sp includes"""
    with open(os.path.join(ROOT, "benches", "sp.sp")) as handle:
        names = re.findall(r"^\.include\s+\S*balun/(\S+)\.sp", handle.read(), re.MULTILINE | re.IGNORECASE)
    if len(names) != 1:
        raise TouchstoneError(f"benches/sp.sp includes {len(names)} balun netlists, expected one")
    return names[0]


def run_sp():
    """signoff sim of bench sp; returns the runs' folder and signoff's words on the netlists"""
    command = ["signoff", "sim", CONFIG, "sp", "--corner", ",".join(CORNERS), "--samples", "0"]
    print("touchstone: " + " ".join(command), flush=True)
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise TouchstoneError(f"signoff: {error}") from None
    output = result.stdout + result.stderr
    print(output, end="", flush=True)
    if result.returncode != 0 or "gave no value" in output:
        raise TouchstoneError(f"bench sp failed (exit {result.returncode})")
    found = re.search(r"^Not a sign-off\. (.*); runs in (\S+)\s*$", output, re.MULTILINE)
    if found is None:
        raise TouchstoneError("signoff printed no 'runs in' line: the run folder is unknown")
    return os.path.join(ROOT, found.group(2)), found.group(1)


def main():
    try:
        revision = commit()
        conditions = corner_words()
        balun = balun_model()
        started = time.time()
        runs, netlists = run_sp()
        os.makedirs(OUT, exist_ok=True)
        for corner in CORNERS:
            folder = os.path.join(runs, "sp", corner)
            if corner not in conditions:
                raise TouchstoneError(f"corner {corner} is not in {CONFIG} or its include")
            for label, range_words in RANGES.items():
                sweep = os.path.join(folder, f"sp_{label}_sweep.dat")
                if not os.path.isfile(sweep) or os.path.getmtime(sweep) < started:
                    raise TouchstoneError(f"{sweep} was not written by this run")
                freq, s3 = load_range(folder, label)

                # header of both files
                common = [
                    f"Nitrel S-parameters, {range_words}, corner {corner} ({conditions[corner]})",
                    f"From bench sp (benches/sp.sp) by signoff sim, at commit {revision}",
                    f"Netlists: {netlists}; " + "; ".join(drawn_cells()),
                    f"Balun: {balun}, the lumped model; {freq.size} points, "
                    f"{freq[0] / 1e9:g} to {freq[-1] / 1e9:g} GHz",
                ]
                name = f"nitrel_{label}_{corner}"
                three = write_three_port(freq, s3, OUT, name, common + [
                    "Ports: 1 inp, 2 inn, 3 rfout, each single-ended against ground, 50 ohm"])
                two = write_mixed_mode(freq, s3, OUT, f"{name}_diff", common + [
                    "Ports: 1 the differential input inp - inn (pure differential mode, 100 ohm), "
                    "2 rfout single-ended (50 ohm); Touchstone 2, since the two references differ"])
                print(f"touchstone: wrote {os.path.relpath(three, ROOT)} and {os.path.relpath(two, ROOT)}")
    except (TouchstoneError, MeasureError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"ERROR: touchstone: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
