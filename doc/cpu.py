"""Nitrel's CPU table: the time of each bench's runs in a sign-off run, written to doc/cpu.md

    python3 doc/cpu.py --run "run F" --ci-log build/ci.log FOLDER [FOLDER ...]

FOLDER is a sign-off run's folder (build/signoff/nitrel, build/signoff/nitrel_out). Each
run of a bench (one corner, sample or `at` value) keeps its files in
FOLDER/spec/BENCH/RUN/; its time is that from the first file written there to the last
(the netlist at its start, the post script's log at its end), in seconds of wall time. Each
run is one ngspice thread, so on a machine with a core free for each run this is its CPU
time; under load it is more. Fault runs and the layout checks are not in these folders: the
page gives the phases' times from the sign-off command's log when --ci-log names it (the
lines that .ci/run and make print), and says so when it does not.

A folder with no spec/ runs, a run folder with no files, or a CI log without its wall-time
line stops the script with an error; no page is written.
"""

import argparse
import datetime
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PAGE = os.path.join(ROOT, "doc", "cpu.md")
# a run folder's name: CORNER, CORNER_sample_N or CORNER_PARAM_VALUE
SAMPLE = re.compile(r"^(?P<corner>.+)_sample_(?P<n>\d+)$")


class CpuError(Exception):
    pass


def run_seconds(folder):
    """Seconds from the first file written in a run's folder to the last"""
    times = []
    for entry in os.scandir(folder):
        if entry.is_file():
            times.append(entry.stat().st_mtime)
    if not times:
        raise CpuError(f"{folder}: no file, so no time")
    return max(times) - min(times)


def bench_times(folder):
    """{bench: [(run name, seconds)]} of a sign-off run's folder"""
    spec = os.path.join(folder, "spec")
    if not os.path.isdir(spec):
        raise CpuError(f"{folder}: no spec/ folder of runs")
    benches = {}
    for bench in sorted(os.listdir(spec)):
        path = os.path.join(spec, bench)
        if not os.path.isdir(path):
            continue
        runs = [(name, run_seconds(os.path.join(path, name))) for name in sorted(os.listdir(path))
                if os.path.isdir(os.path.join(path, name))]
        if not runs:
            raise CpuError(f"{path}: no run folder")
        benches[bench] = runs
    if not benches:
        raise CpuError(f"{spec}: no bench")
    return benches


def describe(runs):
    """Nominal runs and samples of a bench's runs, in words"""
    nominal = sorted({name for name, _ in runs if not SAMPLE.match(name)})
    samples = {}
    for name, _ in runs:
        match = SAMPLE.match(name)
        if match:
            samples[match["corner"]] = samples.get(match["corner"], 0) + 1
    parts = []
    if nominal:
        parts.append(", ".join(nominal))
    parts += [f"{count} samples at {corner}" for corner, count in sorted(samples.items())]
    return "; ".join(parts)


def ci_phases(path):
    """The phases' lines of a CI log: make sim's benches, each signoff run's check lines, wall time"""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise CpuError(f"{path}: {error}") from None
    keep = [line for line in lines
            if line.startswith("== sim: bench") and " done in " in line
            or re.match(r"^(PASS|FAIL|OPEN)\s+\S+\s+.*\d+ s$", line)
            or line.startswith("ci: wall time")
            or line.startswith("== signoff run")]
    if not any(line.startswith("ci: wall time") for line in keep):
        raise CpuError(f"{path}: no 'ci: wall time' line")
    return keep


def page(run, folders, ci_log):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    out = ["# Nitrel: CPU per bench", "",
           f"Written by doc/cpu.py from the folders of {run} ({', '.join(folders)}) on "
           f"{datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC, commit {commit}; do not "
           "edit by hand. Each run's time is the wall time from the first file written in its "
           "folder to the last, one ngspice thread a run; on a loaded machine it is more than the "
           "run's CPU time. Fault runs and the layout checks keep no such folders: their phases' "
           "times are the sign-off command's own lines below.", ""]
    grand = 0.0
    for folder in folders:
        benches = bench_times(folder)
        out += [f"## {os.path.basename(os.path.normpath(folder))}", "",
                "| Bench | Runs | Which | Seconds a run (least to most) | Seconds in all |",
                "|---|---|---|---|---|"]
        total = 0.0
        for bench, runs in benches.items():
            seconds = [s for _, s in runs]
            total += sum(seconds)
            out.append(f"| {bench} | {len(runs)} | {describe(runs)} | {min(seconds):.0f} to {max(seconds):.0f} "
                       f"| {sum(seconds):.0f} |")
        out += ["", f"Sum over the benches: {total / 60:.1f} CPU-minutes.", ""]
        grand += total
    if len(folders) > 1:
        out += [f"All the folders: {grand / 60:.1f} CPU-minutes.", ""]
    out += ["## Phases", ""]
    if ci_log:
        out += [f"From the CI log of {run}:", "", "```"] + ci_phases(ci_log) + ["```", ""]
    else:
        out += ["No CI log was given, so the phases' times are not on this page.", ""]
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Nitrel's CPU table from a sign-off run's folders")
    parser.add_argument("--run", required=True, help="the run's name, e.g. 'run F'")
    parser.add_argument("--ci-log", help="the log of .ci/run for the same run")
    parser.add_argument("--out", default=PAGE, help="the page to write (default doc/cpu.md)")
    parser.add_argument("folders", nargs="+")
    args = parser.parse_args(argv)
    try:
        text = page(args.run, args.folders, args.ci_log)
    except CpuError as error:
        print(f"cpu: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write(text)
    print(f"cpu: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
