"""Nitrel's P1dB on transistors against the model's: make p1db

    python3 p1db/run.py          (or: make p1db)

Outside CI. At the corners of the sign-off configuration (read from signoff/nitrel.toml and
the files it includes) it runs

    signoff sim p1db/nitrel_p1db.toml p1db  --corner CORNERS --samples 0
    signoff sim p1db/nitrel_p1db.toml model --corner CORNERS --samples 0

so the power sweep and the model use sign-off's models and the extracted core, reads the
p1db.json and model.json that the two wrote, and writes build/p1db/CORNER.json (the
sweep's pin_dbm and pout_dbm, its P1dB and the model's) and the page doc/p1db.md, naming
the run (date and commit).  A run that fails or leaves no result stops the script with
exit status 1, and no page is written.
"""

import datetime
import json
import os
import subprocess
import sys
import time
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "p1db/nitrel_p1db.toml"
NAME = "nitrel_p1db"
SIGNOFF_CONFIG = "signoff/nitrel.toml"
LIMIT_DBM = 2.0
PAGE = os.path.join(ROOT, "doc", "p1db.md")


class P1dbError(Exception):
    pass


def corners_of(path):
    """The names of the [[corner]] entries of a configuration and of the files it includes"""
    with open(os.path.join(ROOT, path), "rb") as handle:
        data = tomllib.load(handle)
    includes = data.get("include", [])
    names = []
    for include in [includes] if isinstance(includes, str) else includes:
        names += corners_of(include)
    return names + [c["name"] for c in data.get("corner", []) if c["name"] not in names]


CORNERS = corners_of(SIGNOFF_CONFIG)


def run(bench):
    """signoff sim of one bench at every corner (the runs in parallel); its wall seconds"""
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(CORNERS), "--samples", "0"]
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - start
    output = result.stdout + result.stderr
    # a missed row is a result (exit 1); a command that failed leaves no json
    if result.returncode not in (0, 1) or "exited with" in output:
        raise P1dbError(f"{' '.join(command)} failed:\n{output}")
    print(output, flush=True)
    return seconds


def result(bench, corner):
    """The json that a bench's run at a corner left in its folder"""
    folder = os.path.join(ROOT, "build", "signoff", f"{NAME}.sim.{bench}", "spec", bench, corner)
    path = os.path.join(folder, f"{bench}.json")
    try:
        with open(path) as handle:
            return json.load(handle)
    except (OSError, ValueError) as error:
        raise P1dbError(f"{path}: {error}") from None


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True, check=True).stdout.strip()
    return head + (" with uncommitted changes" if dirty else "")


def page(rows, when, revision, seconds):
    lines = [
        "# Nitrel's P1dB: transistors against the model",
        "",
        "Written by `make p1db` (p1db/run.py); do not edit by hand. Run of "
        f"{when} on commit {revision}, outside CI.",
        "",
        "At each corner of the sign-off configuration, bench p1db (benches/p1db.py) drives the",
        "whole amplifier, high range, nitrel_out extracted, into 50 ohm from a 100 ohm",
        "differential source with a 4.5 GHz tone stepped up in available power (a small-signal",
        "reference at -25 dBm, then -15 to -1 dBm in 1 dB steps, 200 cycles (44 ns) a step, the",
        "fundamental at rfout over the last 8 cycles of each). Under drive the input stage's bias",
        "takes several steps to settle, so a step's figure lies between what a fresh burst sees",
        "and what a held tone gives: the sweep's P1dB is not a steady-state P1dB, and no tone",
        "held to steady state was run. The sweep's P1dB is the output power where the gain has",
        "fallen 1 dB from the reference's. The model's P1dB is that of bench model at the same",
        "corner (the specification's row p1db: at least +2 dBm); its input pair's transfer comes",
        "from a tone stepped every 7 cycles.",
        "",
        "| Corner | Transistors, P1dB | Model, P1dB | Model minus transistors | Transistors, gain at -25 dBm | Model, gain |",
        "|---|---|---|---|---|---|",
    ]
    for r in rows:
        lines.append(f"| {r['corner']} | {r['p1db_tr_dbm']:+.2f} dBm | {r['p1db_model_dbm']:+.2f} dBm | "
                     f"{r['p1db_model_dbm'] - r['p1db_tr_dbm']:+.2f} dB | {r['gain_ref_db']:.2f} dB | "
                     f"{r['gain_model_db']:.2f} dB |")
    missed = [r["corner"] for r in rows if r["p1db_tr_dbm"] < LIMIT_DBM or r["p1db_model_dbm"] < LIMIT_DBM]
    lines.append("")
    if missed:
        lines.append("Under +2 dBm (stepped sweep or model) at: " + ", ".join(missed) + ".")
    else:
        lines.append("Both are at least +2 dBm at every corner.")
    lines.append("")
    lines.append(f"The {len(rows)} sweeps took {seconds / 60:.0f} minutes of wall time (signoff sim runs "
                 "the corners side by side on the cores it is given).")
    lines.append("")
    return "\n".join(lines)


def main():
    os.makedirs(os.path.join(ROOT, "build", "p1db"), exist_ok=True)
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    revision = commit()
    rows = []
    try:
        seconds = run("p1db")
        run("model")
        for corner in CORNERS:
            sweep, model = result("p1db", corner), result("model", corner)
            row = {"corner": corner, "pin_dbm": sweep["pin_dbm"], "pout_dbm": sweep["pout_dbm"],
                   "p1db_tr_dbm": sweep["p1db_dbm"], "gain_ref_db": sweep["pout_dbm"][0] - sweep["pin_dbm"][0],
                   "p1db_model_dbm": model["figures"]["p1db_dbm"],
                   "gain_model_db": model["figures"]["gain_model_db"]}
            with open(os.path.join(ROOT, "build", "p1db", f"{corner}.json"), "w") as handle:
                json.dump(dict(row, p1db=row["p1db_model_dbm"]), handle, indent=1)
            print(f"{corner}: transistors {row['p1db_tr_dbm']:+.2f} dBm, model "
                  f"{row['p1db_model_dbm']:+.2f} dBm", flush=True)
            rows.append(row)
    except (P1dbError, KeyError, subprocess.CalledProcessError) as error:
        print(f"ERROR: p1db: {error}", file=sys.stderr)
        return 1
    with open(PAGE, "w") as handle:
        handle.write(page(rows, when, revision, seconds))
    return 0


if __name__ == "__main__":
    sys.exit(main())
