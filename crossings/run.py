"""Nitrel at the crossings: runs each block's shortest bench once at every crossing corner,
and the late-reference deck, then writes doc/crossings.md from what the runs printed.

    python3 crossings/run.py          (or: make crossings)

Outside CI. Every run is `signoff sim crossings/nitrel_crossings.toml BENCH --corner CORNER
--samples 0`, one corner at a time, so each row line that signoff prints belongs to one
corner; the figures are read from each run's own logs, so the page holds every figure that
a bench printed. A run that fails, prints no figure, or prints a row line that cannot be read
stops the script with exit status 1, and no page is written. A row missed at a corner is
written on the page as MISSED, and the exit status is then 2.
"""

import datetime
import os
import re
import subprocess
import sys
import threading
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "crossings/nitrel_crossings.toml"
PAGE = "doc/crossings.md"
NAME = "nitrel_crossings"

CROSSINGS = ["x_ss_cold_hv", "x_ff_hot_lv", "x_ss_hot_rch", "x_ff_cold_rcl"]
# why each crossing, and its R and C (the same words as the configuration's comments)
WHY = {
    "x_ss_cold_hv": "slow and cold at the high end of the supply; R and C high, as at ss_cold, so "
                    "only the supply moves from a corner of the configuration, and vca stands "
                    "highest (its drop follows the poly): the top edge of its window",
    "x_ff_hot_lv": "fast and hot at the low end of the supply; R and C low: fast devices' small Vgs "
                   "and poly low give the lowest vca, and the tank detuned upward",
    "x_ss_hot_rch": "passives against transistors: ss_hot with R and C high",
    "x_ff_cold_rcl": "passives against transistors: ff_cold with R and C low",
}
# each block's shortest bench: the bias lines (nitrel_bias, nitrel_cas), the small-signal
# rows of the input and output pairs, both feedback loops, start-up and function, current
BENCHES = ["bias", "sp", "loop", "tran", "idd"]
# the late reference, at the corners of the sign-off configuration
LATE_BENCH = "late_iref"
LATE_CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+0-9.eE]+|nan|inf)$")
ROW = re.compile(r"^row (\S+), (met|missed)( on the \S+)?: (.+) at (\S+)$")


class CrossingError(Exception):
    pass


def corners_of(config_path):
    """The [[corner]] entries of the configuration and of the files it includes."""
    corners = {}
    with open(os.path.join(ROOT, config_path), "rb") as handle:
        data = tomllib.load(handle)
    if "include" in data:
        corners.update(corners_of(data["include"]))
    for corner in data.get("corner", []):
        corners[corner["name"]] = corner
    return corners


def run_bench(bench, corner):
    """One bench at one corner: the command, its figures and its row lines.

    signoff sim exits 1 when a row is missed; that is a result, not a failure, as long as
    the run printed its figures and its row lines.
    """
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0"]
    shown = " ".join(command)
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise CrossingError(f"{shown}: {error}")
    output = result.stdout + result.stderr
    if result.returncode not in (0, 1):
        raise CrossingError(f"{shown} exited {result.returncode}:\n{output}")
    if re.search(r"\bERROR\b|\berror:", output):
        raise CrossingError(f"{shown}: an error was printed:\n{output}")
    folder = os.path.join(ROOT, "build", "signoff", f"{NAME}.sim.{bench}", "spec", bench, corner)
    values = {}
    for log in ("run.log", "post.log"):
        path = os.path.join(folder, log)
        if not os.path.exists(path):
            continue
        with open(path) as handle:
            for line in handle:
                match = FIGURE.match(line.strip())
                if match:
                    values[match.group(1)] = float(match.group(2))
    if not values:
        raise CrossingError(f"{shown}: no figure printed (read {folder})")
    rows = []
    for line in result.stdout.splitlines():
        if not line.startswith("row "):
            continue
        match = ROW.match(line.strip())
        if not match or match.group(5) != corner:
            raise CrossingError(f"{shown}: cannot read the row line {line!r}")
        rows.append({"row": match.group(1), "met": match.group(2) == "met",
                     "text": match.group(4), "line": line.strip()})
    if not rows:
        raise CrossingError(f"{shown}: printed no row line")
    missed = any(not r["met"] for r in rows)
    if result.returncode != int(missed):
        raise CrossingError(f"{shown} exited {result.returncode}, which its row lines do not "
                            f"explain:\n{output}")
    return {"command": shown, "figures": values, "rows": rows}


def run_queue(jobs, results, errors):
    """Runs (bench, corner) jobs in order, and stops at the first error of any queue."""
    for bench, corner in jobs:
        if errors:
            return
        try:
            results[(bench, corner)] = run_bench(bench, corner)
        except CrossingError as error:
            errors.append(str(error))
            return
        for row in results[(bench, corner)]["rows"]:
            print(row["line"], flush=True)


def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise CrossingError(f"git {' '.join(arguments)} exited {result.returncode}: {result.stderr}")
    return result.stdout.strip()


def cell(result, row):
    for r in result["rows"]:
        if r["row"] == row:
            return r["text"] + ("" if r["met"] else " **MISSED**")
    return ""


def row_table(results, benches, corners):
    lines = ["| bench | row | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    for bench in benches:
        names = []
        for corner in corners:
            for r in results[(bench, corner)]["rows"]:
                if r["row"] not in names:
                    names.append(r["row"])
        for name in names:
            lines.append(f"| {bench} | {name} | " +
                         " | ".join(cell(results[(bench, c)], name) for c in corners) + " |")
    return lines


def figure_table(results, bench, corners):
    keys = []
    for corner in corners:
        for key in results[(bench, corner)]["figures"]:
            if key not in keys:
                keys.append(key)
    lines = ["| figure | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for key in keys:
        values = [results[(bench, c)]["figures"].get(key) for c in corners]
        lines.append(f"| {key} | " + " | ".join("" if v is None else f"{v:.6g}" for v in values) + " |")
    return lines


def page(results, corners, started, tree):
    lines = ["# Nitrel at the crossings", "",
             "Generated by crossings/run.py (`make crossings`), which writes this page whole from "
             "the logs of the runs it starts; rerun it on a later tree rather than editing the page.", "",
             f"- Run: {started} (UTC), tree {tree}.",
             f"- Configuration: {CONFIG}, which includes signoff/nitrel.toml and adds the crossing "
             "corners and the late-reference bench; `make check` does not read it.",
             "- Netlists: the output core nitrel_out drawn and extracted (capacitance only, as signoff/nitrel.toml names its layout), the other blocks from their schematics; no mismatch.",
             f"- Each run: `signoff sim {CONFIG} BENCH --corner CORNER --samples 0`.", "",
             "## Corners", "",
             "| corner | process | vdd (V) | temp (C) | res | cap | why |", "|---|---|---|---|---|---|---|"]
    for name in CROSSINGS + LATE_CORNERS:
        c = corners[name]
        why = WHY.get(name, "a corner of the sign-off configuration, for the late reference")
        lines.append(f"| {name} | {c['process']} | {c['vdd']} | {c['temp']} | {c.get('res', 'typical')} | "
                     f"{c.get('cap', 'typical')} | {why} |")
    lines += ["", "## Rows at the crossings", "",
              "Each cell is the figure that `signoff sim` judged at that corner, with its limit. "
              "`signoff sim` judges a row at the corner it is asked for even where the configuration "
              "holds the row at the typical corner only (idd_hi, bias_current, cas_current): those "
              "cells are for reading, and bind nowhere. Rows of benches not run here (supply, modes, "
              "stress) are not at the crossings.", ""]
    lines += row_table(results, BENCHES, CROSSINGS)
    lines += ["", "## Reference current 1 us after the supply", "",
              "Bench late_iref (benches/late_iref.sp, benches/post_late_iref.py): supply up at 20 ns, "
              "iref ramped from 1020 to 1040 ns, lines judged from 1040 ns to the tone, the -25 dBm "
              "tone from 1270 ns, gain over 1300 to 1320 ns. Figures named *_wait_* are taken while "
              "iref is absent (20 to 1020 ns).", ""]
    lines += row_table(results, [LATE_BENCH], LATE_CORNERS)
    lines += ["", "## Every figure", ""]
    for bench in BENCHES:
        lines += [f"### {bench}", ""] + figure_table(results, bench, CROSSINGS) + [""]
    lines += [f"### {LATE_BENCH}", ""] + figure_table(results, LATE_BENCH, LATE_CORNERS) + [""]
    return "\n".join(lines)


def main():
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M")
    try:
        corners = corners_of(CONFIG)
        if set(WHY) != set(CROSSINGS):
            raise CrossingError("every crossing needs its reason in WHY, and only those")
        for name in CROSSINGS + LATE_CORNERS:
            if name not in corners:
                raise CrossingError(f"{CONFIG} has no corner {name}")
        tree = git("rev-parse", "--short", "HEAD")
        if git("status", "--porcelain", "--untracked-files=no"):
            tree += " with uncommitted changes"
        # two queues for two cores; a run empties its bench's folder, so a bench stays in one queue
        queues = [[(bench, corner) for bench in BENCHES for corner in CROSSINGS],
                  [(LATE_BENCH, corner) for corner in LATE_CORNERS]]
        results, errors = {}, []
        threads = [threading.Thread(target=run_queue, args=(queue, results, errors)) for queue in queues]
        for thread in threads:
            thread.start()
        for thread in threads:
            thread.join()
        if errors:
            raise CrossingError(errors[0])
    except CrossingError as error:
        print(f"ERROR: {error}")
        return 1
    with open(os.path.join(ROOT, PAGE), "w") as handle:
        handle.write(page(results, corners, started, tree))
    missed = [r for result in results.values() for r in result["rows"] if not r["met"]]
    print(f"wrote {PAGE}; {len(missed)} row(s) missed")
    for r in missed:
        print(f"MISSED {r['line']}")
    return 2 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
