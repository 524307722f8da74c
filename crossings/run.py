"""Nitrel at the crossings

    python3 crossings/run.py [--workers 4] [--benches A,B] [--corners X,Y] [--list]
    (or: make crossings [WORKERS=3] [CROSSINGS="--benches bias,sp --corners x_ff_cold_rcl"])

Outside CI. Runs every bench of the sign-off configuration (signoff/nitrel.toml) and the
transistors' power sweep (bench p1db of p1db/nitrel_p1db.toml) once at each crossing corner
of crossings/nitrel_crossings.toml, and bench late_iref at each corner of the sign-off
configuration. Each run is

    signoff sim crossings/nitrel_crossings.toml BENCH --corner CORNER --samples 0 -j 1
        --out build/crossings/BENCH/RUN [--at NAME=VALUE]

in its own folder, one ngspice thread, WORKERS runs side by side. A bench whose rows set
parameters with `at` (pkg sets lbond) runs once for each value. A line is printed as each
run starts and ends. The script reads what `signoff sim` printed (its row lines, with the
figure, the limit and met or missed) and the "name = number" lines of each run's logs; it
judges nothing that signoff judged, and adds one comparison of its own: the model's P1dB
against the transistors' sweep at each crossing, within 0.5 dB.

The page "Nitrel at the crossings" goes to doc/crossings.md; with --benches or --corners,
only to build/crossings/partial.md. A run that fails, a line that cannot be read or a figure
that is missing is written on the page as such, and the exit status is 1; a row missed, or
P1dBs further apart than 0.5 dB, is written as MISSED, and the exit status is 2 when nothing
failed; 0 means every run was read and nothing was missed. A configuration that cannot be
read stops the script before any run, with exit status 1 and no page.
"""

import argparse
import datetime
import itertools
import os
import re
import signal
import subprocess
import sys
import threading
import time
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "crossings/nitrel_crossings.toml"
SIGNOFF_CONFIG = "signoff/nitrel.toml"
P1DB_CONFIG = "p1db/nitrel_p1db.toml"
PAGE = "doc/crossings.md"
PARTIAL_PAGE = "build/crossings/partial.md"
RUNS = "build/crossings"
# where the runs' folders are (the project's root; the tests stand their recorded runs elsewhere)
WORK = ROOT

# the transistors' power sweep, the model that it is compared with, and the late reference
P1DB_BENCH = "p1db"
MODEL_BENCH = "model"
LATE_BENCH = "late_iref"
# figures of the comparison: the transistors' P1dB and gain at -25 dBm, the model's
P1DB_FIGURES = {P1DB_BENCH: ("p1db_tr_dbm", "gain_ref_db"), MODEL_BENCH: ("p1db_dbm", "gain_model_db")}
# the plan's bar on the model's P1dB against the transistors'
P1DB_BAR_DB = 0.5

# a figure line: "name = number" as echo and print write it, or as .meas writes it, with its
# from=, to=, at=, targ= or trig= after the number
NUMBER = r"[-+]?(?:(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?|nan|inf)"
FIGURE = re.compile(rf"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*({NUMBER})(?:\s+(?:from|to|at|targ|trig)\s*=\s*{NUMBER})*$")
# signoff sim's row line: "row NAME, STATUS[ on the schematic]: VALUE UNIT (LIMITS) at WHERE"
ROW = re.compile(r"^row (\S+), (met|missed|measured)(?: on the (\S+))?: (.+) at (\S+(?: \S+=\S+)*)$")
NOT_MEASURED = re.compile(r"^row (\S+), not measured(?: on the \S+)?: (.*)$")
# the line that ends what signoff sim prints
CLOSING = "Not a sign-off."


class CrossingError(Exception):
    pass


# ---- the plan: corners, benches, rows and runs, from the configurations ----

def read_toml(path):
    """One configuration file, without its includes"""
    try:
        with open(os.path.join(ROOT, path), "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"{path}: {error}") from None


def load(path):
    """Corners, benches and rows of a configuration and of the files it includes, in order"""
    data = read_toml(path)
    merged = {"corner": [], "bench": [], "spec": []}
    includes = data.get("include", [])
    # follow the includes first, as signoff adds them up
    for include in [includes] if isinstance(includes, str) else includes:
        for key, items in load(include).items():
            merged[key] += items
    for key in merged:
        merged[key] += data.get(key, [])
    # keep the first entry of a name that two included files share
    for key in merged:
        seen = {}
        for item in merged[key]:
            seen.setdefault(item["name"], item)
        merged[key] = list(seen.values())
    return merged


def reasons(path):
    """The comment lines above each [[corner]] of a file, by the corner's name"""
    found, comment, pending = {}, [], None
    try:
        with open(os.path.join(ROOT, path)) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise CrossingError(f"{path}: {error}") from None
    for line in lines:
        text = line.strip()
        if text.startswith("#"):
            comment.append(text.lstrip("#").strip())
        elif text == "[[corner]]":
            pending, comment = " ".join(comment), []
        elif pending is not None and text.startswith("name"):
            found[text.split("=", 1)[1].strip().strip('"')] = pending
            pending = None
        elif not text:
            comment = []
    return found


def corner_key(corner):
    """What sets a corner: process, supply, temperature, R and C"""
    return (corner["process"], float(corner["vdd"]), float(corner["temp"]),
            corner.get("res", "typical"), corner.get("cap", "typical"))


def as_signoff_prints(value):
    """A condition's value as signoff sim names it in a row line: a plain number as a float"""
    text = str(value)
    if re.fullmatch(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?", text):
        return str(float(text))
    return text


def row_ats(row):
    """Each combination of a row's `at` values, as (name, value) pairs; [()] for a row without"""
    at = row.get("at", {})
    names = sorted(at)
    values = [at[n] if isinstance(at[n], list) else [at[n]] for n in names]
    return [tuple((n, as_signoff_prints(v)) for n, v in zip(names, combination))
            for combination in itertools.product(*values)]


def at_sets(rows):
    """Each combination of `at` values that a bench's rows ask for, once; [()] for rows without"""
    sets = []
    for row in rows:
        for key in row_ats(row):
            if key not in sets:
                sets.append(key)
    return sets or [()]


class Job:
    """One signoff sim run: a bench at a corner, with its `at` values"""

    def __init__(self, bench, corner, at, minutes):
        self.bench, self.corner, self.at, self.minutes = bench, corner, at, minutes
        # the run's place as signoff sim writes it at the end of a row line
        self.where = " ".join([corner] + [f"{n}={v}" for n, v in at])
        self.folder = os.path.join(RUNS, bench, "_".join([corner] + [f"{n}_{v}" for n, v in at]))

    def command(self):
        words = ["signoff", "sim", CONFIG, self.bench, "--corner", self.corner, "--samples", "0",
                 "-j", "1", "--out", self.folder]
        for name, value in self.at:
            words += ["--at", f"{name}={value}"]
        return words


class Plan:
    """The corners, benches, rows and runs of the crossings page"""

    def __init__(self, bench_filter=None, corner_filter=None):
        config = load(CONFIG)
        signoff = load(SIGNOFF_CONFIG)
        self.rows = config["spec"]
        self.benches = {b["name"]: b for b in config["bench"]}
        self.signoff_corners = [c["name"] for c in signoff["corner"]]
        self.corners = {c["name"]: c for c in config["corner"]}
        # take the crossings from the crossings file itself, each with its written reason
        self.crossings = [c["name"] for c in read_toml(CONFIG).get("corner", [])]
        self.why = reasons(CONFIG)
        self.check_crossings(signoff["corner"])
        # every bench of the sign-off configuration, then the P1dB sweep
        self.crossing_benches = [b["name"] for b in signoff["bench"]]
        if P1DB_BENCH not in [b["name"] for b in read_toml(P1DB_CONFIG).get("bench", [])]:
            raise CrossingError(f"{P1DB_CONFIG} has no bench {P1DB_BENCH}")
        self.crossing_benches.append(P1DB_BENCH)
        if MODEL_BENCH not in self.crossing_benches:
            raise CrossingError(f"{SIGNOFF_CONFIG} has no bench {MODEL_BENCH}")
        if LATE_BENCH not in [b["name"] for b in read_toml(CONFIG).get("bench", [])]:
            raise CrossingError(f"{CONFIG} has no bench {LATE_BENCH}")
        self.late_corners = list(self.signoff_corners)
        self.twins = {r["name"]: self.twin(r) for r in self.sample_rows()}
        self.partial = bool(bench_filter or corner_filter)
        self.jobs = self.make_jobs(bench_filter, corner_filter)

    def check_crossings(self, signoff_corners):
        """Fails unless each crossing lies in the ranges and is no corner of the configuration"""
        if not self.crossings:
            raise CrossingError(f"{CONFIG} names no crossing corner")
        vdds = [float(c["vdd"]) for c in signoff_corners]
        temps = [float(c["temp"]) for c in signoff_corners]
        self.vdd_range = (f"{min(vdds):g}", f"{max(vdds):g}")
        self.temp_range = (f"{min(temps):g}", f"{max(temps):g}")
        taken = {corner_key(c): c["name"] for c in signoff_corners}
        for name in self.crossings:
            corner = self.corners[name]
            if corner_key(corner) in taken:
                raise CrossingError(f"crossing {name} is corner {taken[corner_key(corner)]} of "
                                    f"{SIGNOFF_CONFIG}; take it out of {CONFIG}")
            if not (min(vdds) <= float(corner["vdd"]) <= max(vdds)
                    and min(temps) <= float(corner["temp"]) <= max(temps)):
                raise CrossingError(f"crossing {name} lies outside the supply and temperature "
                                    f"ranges of {SIGNOFF_CONFIG}'s corners")
            if not self.why.get(name):
                raise CrossingError(f"crossing {name} has no reason written above it in {CONFIG}")

    def bench_rows(self, bench):
        """The rows judged on a bench's figures, without those that need mismatch samples"""
        return [r for r in self.rows if r["figure"].split(".")[0] == bench and not r.get("samples")]

    def row(self, name):
        return next(r for r in self.rows if r["name"] == name)

    def sample_rows(self):
        return [r for r in self.rows if r.get("samples")]

    def twin(self, row):
        """The row without samples with a sample row's figure, limits and `at`: it judges the
        sample row's nominal figure at a crossing"""
        for other in self.rows:
            if (not other.get("samples") and not other.get("stretch")
                    and all(other.get(k) == row.get(k) for k in ("figure", "min", "max", "at"))):
                return other["name"]
        raise CrossingError(f"row {row['name']} has samples, and no row without samples has its "
                            "figure, limits and `at`: its nominal figure could not be judged at "
                            "the crossings")

    def binds(self, row):
        """How a row is judged at a crossing: 'binds', 'outside' (its corner list names other
        corners) or 'stretch' (printed only); and the words for the page"""
        if row.get("stretch"):
            return "stretch", "stretch: printed, gates nothing"
        if row.get("corners"):
            return "outside", "judged outside its corner list (" + ", ".join(row["corners"]) + ")"
        return "binds", "binds at every corner"

    def runs_of(self, bench, corners):
        """A bench's runs at some corners, one for each `at` combination of its rows"""
        entry = self.benches[bench]
        return [Job(bench, corner, at, entry.get("minutes", 0))
                for corner in corners for at in at_sets(self.bench_rows(bench))]

    def make_jobs(self, bench_filter, corner_filter):
        benches = self.crossing_benches + [LATE_BENCH]
        corners = self.crossings + self.late_corners
        for name in bench_filter or []:
            if name not in benches:
                raise CrossingError(f"no bench {name}; the benches are {', '.join(benches)}")
        for name in corner_filter or []:
            if name not in corners:
                raise CrossingError(f"no corner {name}; the corners are {', '.join(corners)}")
        jobs = []
        for bench in self.crossing_benches:
            jobs += self.runs_of(bench, self.crossings)
        jobs += self.runs_of(LATE_BENCH, self.late_corners)
        jobs = [j for j in jobs if (not bench_filter or j.bench in bench_filter)
                and (not corner_filter or j.corner in corner_filter)]
        if not jobs:
            raise CrossingError("the benches and corners asked for leave no run")
        # start the benches with the longest time-out first (minutes: the transients, the power
        # sweep, the package and the late reference), so that no worker idles at the end
        return sorted(jobs, key=lambda j: -j.minutes)


# ---- reading one run ----

def parse_row(line):
    """One row line of signoff sim: row, status, netlist, text (figure and limit) and where"""
    text = line.strip()
    lost = NOT_MEASURED.match(text)
    if lost:
        raise CrossingError(f"row {lost.group(1)} was not measured: {lost.group(2)}")
    match = ROW.match(text)
    if not match:
        raise CrossingError(f"cannot read the row line {text!r}")
    return {"row": match.group(1), "status": match.group(2), "netlist": match.group(3),
            "text": match.group(4), "where": match.group(5), "line": text}


def read_figures(paths):
    """Every "name = number" line of the logs, each name with all its values in order"""
    figures = {}
    for path in paths:
        try:
            with open(path) as handle:
                lines = handle.readlines()
        except OSError as error:
            raise CrossingError(f"cannot read the log {path}: {error}") from None
        for line in lines:
            match = FIGURE.match(line.strip())
            if match:
                figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


def run_folder(job, root):
    """The one folder that signoff sim gave the run, under its --out folder"""
    spec = os.path.join(root, job.folder, "spec", job.bench)
    try:
        folders = [os.path.join(spec, f) for f in sorted(os.listdir(spec))
                   if os.path.isdir(os.path.join(spec, f))]
    except OSError as error:
        raise CrossingError(f"no run folder ({error})") from None
    if len(folders) != 1:
        raise CrossingError(f"{len(folders)} run folders in {spec}, not one")
    return folders[0]


def judge(job, plan, output, returncode, root):
    """What one run printed: its row lines (signoff's verdicts) and its logs' figures.
    Raises CrossingError when the run failed, or a line or figure cannot be read."""
    if returncode not in (0, 1):
        raise CrossingError(f"signoff sim exited {returncode}: {last_lines(output)}")
    if re.search(r"\bERROR\b|\berror:", output):
        raise CrossingError(f"an error was printed: {last_lines(output)}")
    if not any(line.startswith(CLOSING) for line in output.splitlines()):
        raise CrossingError(f"signoff sim's output lacks its closing line ({CLOSING!r}): {last_lines(output)}")
    # the row lines, every one read; keep those of this run's `at` values
    expected = {r["name"] for r in plan.bench_rows(job.bench) if job.at in row_ats(r)}
    known = {r["name"] for r in plan.rows}
    rows, printed = {}, []
    for line in output.splitlines():
        if not line.startswith("row "):
            continue
        row = parse_row(line)
        if row["where"] != job.where:
            raise CrossingError(f"row line at {row['where']}, not {job.where}: {line.strip()!r}")
        if row["row"] not in known:
            raise CrossingError(f"row {row['row']} is not in {CONFIG}: {line.strip()!r}")
        if row["row"] in [r["row"] for r in printed]:
            raise CrossingError(f"row {row['row']} printed twice")
        printed.append(row)
        if row["row"] in expected:
            rows[row["row"]] = row
    missing = sorted(expected - set(rows))
    if missing:
        raise CrossingError(f"no row line for {', '.join(missing)}")
    # an exit status of 1 says that something failed: unless a row that gates says missed,
    # what failed was not read here
    stretch = {r["name"] for r in plan.rows if r.get("stretch")}
    if returncode == 1 and not any(r["status"] == "missed" and r["row"] not in stretch for r in printed):
        raise CrossingError(f"signoff sim exited 1 and no row line that gates says missed: {last_lines(output)}")
    # the figures, from the run's own logs, as signoff's summary line shortens them
    folder = run_folder(job, root)
    entry = plan.benches[job.bench]
    logs = ["command.log"] if "command" in entry else ["run.log"] + (["post.log"] if entry.get("post") else [])
    figures = read_figures([os.path.join(folder, log) for log in logs])
    if not figures:
        raise CrossingError(f"no 'name = number' line in {', '.join(logs)} of {folder}")
    notes = [line.strip() for line in output.splitlines() if line.startswith(CLOSING)]
    return {"job": job, "rows": rows, "figures": figures, "note": notes[-1]}


def last_lines(output, count=6):
    lines = [line for line in output.splitlines() if line.strip()]
    return " / ".join(lines[-count:]) or "nothing printed"


# ---- running ----

class Runner:
    """Runs the jobs on a number of workers; a run that fails is kept as a failure, and the
    others go on"""

    def __init__(self, plan, workers):
        self.plan, self.workers = plan, workers
        self.queue = list(plan.jobs)
        self.lock = threading.Lock()
        self.results, self.failures, self.times, self.running = {}, {}, {}, {}
        self.started = 0
        self.interrupted = False

    def stop(self):
        """Ends the runs still going: each is the process group of a signoff sim started here"""
        with self.lock:
            processes = list(self.running.values())
        for process in processes:
            try:
                os.killpg(process.pid, signal.SIGTERM)
            except ProcessLookupError:
                pass

    def execute(self, job):
        """One signoff sim in its own session; its output, exit status, wall seconds and CPU
        seconds (its own and those of the ngspice runs and scripts it waited for)"""
        environment = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
        start = time.monotonic()
        try:
            process = subprocess.Popen(job.command(), cwd=ROOT, stdout=subprocess.PIPE,
                                       stderr=subprocess.STDOUT, text=True, env=environment,
                                       start_new_session=True)
        except OSError as error:
            raise CrossingError(f"{' '.join(job.command())}: {error}") from None
        with self.lock:
            self.running[id(job)] = process
        output = process.stdout.read()
        process.stdout.close()
        # wait for it here, as wait4 gives its CPU time with that of its waited-for children
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        with self.lock:
            del self.running[id(job)]
        return output, process.returncode, time.monotonic() - start, usage.ru_utime + usage.ru_stime

    def run_one(self, job):
        """One run, its output kept in the run's folder, and what it printed read"""
        output, returncode, wall, cpu = self.execute(job)
        with self.lock:
            self.times[(job.bench, job.where)] = (wall, cpu)
        try:
            os.makedirs(os.path.join(WORK, job.folder), exist_ok=True)
            with open(os.path.join(WORK, job.folder, "stdout.txt"), "w") as handle:
                handle.write(output)
        except OSError as error:
            raise CrossingError(f"cannot keep the output: {error}") from None
        if self.interrupted:
            raise CrossingError("stopped: the script was interrupted")
        return judge(job, self.plan, output, returncode, WORK), wall, cpu

    def work(self):
        while True:
            with self.lock:
                if self.interrupted or not self.queue:
                    return
                job = self.queue.pop(0)
                self.started += 1
                number = self.started
            print(f"start {job.bench} at {job.where} ({number} of {len(self.plan.jobs)})", flush=True)
            try:
                result, wall, cpu = self.run_one(job)
            except CrossingError as error:
                self.failed(job, str(error))
                continue
            except Exception as error:  # a crash in the reading is a failed run too
                self.failed(job, f"{type(error).__name__}: {error}")
                continue
            with self.lock:
                self.results[(job.bench, job.where)] = result
            words = []
            for row in result["rows"].values():
                if row["status"] == "missed":
                    kind, _ = self.plan.binds(self.plan.row(row["row"]))
                    words.append(row["row"] + {"binds": "", "outside": " (judged outside its corner list)",
                                               "stretch": " (stretch)"}[kind])
            print(f"end   {job.bench} at {job.where}: {wall:.0f} s wall, {cpu:.0f} s CPU, "
                  f"{len(result['rows'])} rows read" + (f"; MISSED {', '.join(words)}" if words else ""),
                  flush=True)

    def failed(self, job, message):
        with self.lock:
            self.failures[(job.bench, job.where)] = message
            wall = self.times.get((job.bench, job.where), (None, None))[0]
        spent = f"{wall:.0f} s wall, " if wall is not None else ""
        print(f"end   {job.bench} at {job.where}: {spent}FAILED: {message} "
              f"(output in {job.folder}/stdout.txt)", flush=True)

    def run(self):
        threads = [threading.Thread(target=self.work) for _ in range(self.workers)]
        for thread in threads:
            thread.start()
        try:
            for thread in threads:
                while thread.is_alive():
                    thread.join(1.0)
        except KeyboardInterrupt:
            self.interrupted = True
            self.stop()
            for thread in threads:
                thread.join()
            raise CrossingError("interrupted: the runs still going were ended, and no page was written")


# ---- the page ----

def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise CrossingError(f"git {' '.join(arguments)} exited {result.returncode}: {result.stderr}")
    return result.stdout.strip()


def tree():
    """The commit of the tree, and whether it has uncommitted changes"""
    commit = git("rev-parse", "--short", "HEAD")
    if git("status", "--porcelain", "--untracked-files=no"):
        commit += " with uncommitted changes"
    return commit


def one_figure(result, name):
    """A figure that a run printed exactly once"""
    values = result["figures"].get(name, [])
    if len(values) != 1:
        raise CrossingError(f"{result['job'].bench} at {result['job'].where} printed {name} "
                            f"{len(values)} times, not once")
    return values[0]


def compare_p1db(plan, results, failures):
    """At each crossing: the transistors' P1dB against the model's. Returns the comparisons and
    the problems (a figure missing)"""
    compared, problems = [], []
    for corner in plan.crossings:
        entry = {"corner": corner}
        planned = [b for b in P1DB_FIGURES if any(j.bench == b and j.corner == corner for j in plan.jobs)]
        failed = [b for b in P1DB_FIGURES if (b, corner) in failures]
        if len(planned) < 2:
            entry["state"] = "not run here (a subset without " + " and ".join(
                b for b in P1DB_FIGURES if b not in planned) + ")"
        elif failed:
            entry["state"] = "not compared: run " + " and ".join(failed) + " failed"
        else:
            try:
                sweep, model = results[(P1DB_BENCH, corner)], results[(MODEL_BENCH, corner)]
                entry["transistors"], entry["gain_transistors"] = (one_figure(sweep, n) for n in P1DB_FIGURES[P1DB_BENCH])
                entry["model"], entry["gain_model"] = (one_figure(model, n) for n in P1DB_FIGURES[MODEL_BENCH])
            except (CrossingError, KeyError) as error:
                message = f"P1dB at {corner}: {error}"
                problems.append(message)
                entry["state"] = "not compared: " + message
            else:
                entry["difference"] = entry["model"] - entry["transistors"]
                entry["agree"] = abs(entry["difference"]) <= P1DB_BAR_DB
                entry["state"] = "compared"
        compared.append(entry)
    return compared, problems


def misses(plan, results, compared):
    """The rows missed that bind or are judged outside their corner list, and the crossings
    where the P1dBs disagree"""
    found = []
    for (bench, where), result in results.items():
        for row in result["rows"].values():
            kind, _ = plan.binds(plan.row(row["row"]))
            if row["status"] == "missed" and kind != "stretch":
                found.append(f"{row['row']} ({bench}) at {where}: {row['text']}"
                             + (" (judged outside its corner list)" if kind == "outside" else ""))
    for c in compared:
        if c["state"] == "compared" and not c["agree"]:
            found.append(f"P1dB at {c['corner']}: model {c['model']:+.2f} dBm against the "
                         f"transistors' {c['transistors']:+.2f} dBm, {c['difference']:+.2f} dB "
                         f"(bar {P1DB_BAR_DB} dB)")
    return found


def cell(plan, row, key, results, failures):
    """A row's cell at one run: signoff's figure and limit, and met or MISSED"""
    if key in failures:
        return "FAILED (see Failed runs)"
    if key not in results:
        return ""
    found = results[key]["rows"].get(row["name"])
    if not found:
        return ""
    kind, _ = plan.binds(row)
    if found["status"] == "measured":
        return found["text"] + ", printed"
    if found["status"] == "met":
        return found["text"] + ", met"
    if kind == "stretch":
        return found["text"] + ", missed (stretch, gates nothing)"
    return found["text"] + ", **MISSED**"


def row_table(plan, results, failures, benches, corners):
    """A row a line, a corner a column; one line for each `at` value of a row"""
    lines = ["| bench | row | judged | " + " | ".join(corners) + " |",
             "|---|---|---|" + "---|" * len(corners)]
    for bench in benches:
        for row in plan.bench_rows(bench):
            _, words = plan.binds(row)
            for at in row_ats(row) or [()]:
                keys = [(bench, " ".join([c] + [f"{n}={v}" for n, v in at])) for c in corners]
                cells = [cell(plan, row, key, results, failures) for key in keys]
                if not any(cells):
                    continue
                label = row["name"] + (" (" + ", ".join(f"{n} = {v}" for n, v in at) + ")" if at else "")
                lines.append(f"| {bench} | {label} | {words} | " + " | ".join(cells) + " |")
    return lines


def figure_table(results, keys):
    """Every figure of some runs of one bench, a run a column"""
    names = []
    for key in keys:
        for name in results[key]["figures"]:
            if name not in names:
                names.append(name)
    lines = ["| figure | " + " | ".join(where for _, where in keys) + " |", "|---|" + "---|" * len(keys)]
    for name in names:
        cells = [", ".join(f"{v:.6g}" for v in results[key]["figures"].get(name, [])) for key in keys]
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return lines


def minutes(seconds):
    """A time in hours and minutes, or minutes and seconds"""
    seconds = round(seconds)
    if seconds >= 3600:
        return f"{seconds // 3600} h {seconds % 3600 // 60} min"
    return f"{seconds // 60} min {seconds % 60} s"


def page(plan, results, failures, times, compared, problems, found, meta):
    """The page "Nitrel at the crossings", from what the runs printed"""
    ran = {j.corner for j in plan.jobs}
    crossings = [c for c in plan.crossings if c in ran and any(j.bench != LATE_BENCH and j.corner == c for j in plan.jobs)]
    late = [c for c in plan.late_corners if any(j.bench == LATE_BENCH and j.corner == c for j in plan.jobs)]
    benches = [b for b in plan.crossing_benches if any(j.bench == b for j in plan.jobs)]
    lines = ["# Nitrel at the crossings", "",
             "Generated whole by crossings/run.py from what its runs printed; do not edit it: rerun "
             "the script on a later tree.", ""]
    if plan.partial:
        lines += ["**Partial run** (benches " + ", ".join(dict.fromkeys(j.bench for j in plan.jobs))
                  + "; corners " + ", ".join(dict.fromkeys(j.corner for j in plan.jobs))
                  + "): not the crossings page, which only a whole run writes.", ""]
    cpu = sum(c for _, c in times.values())
    lines += [f"- Made on {meta['started']} UTC, commit {meta['revision']}, by `{meta['command']}`, "
              "outside CI.",
              f"- {len(plan.jobs)} runs on {meta['workers']} workers (one ngspice thread each): "
              f"{minutes(meta['wall'])} of wall time, {minutes(cpu)} of CPU time in all.",
              f"- Each run: `signoff sim {CONFIG} BENCH --corner CORNER --samples 0 -j 1 --out "
              f"{RUNS}/BENCH/RUN`, with `--at NAME=VALUE` where the bench's rows set a parameter. "
              f"{CONFIG} includes {P1DB_CONFIG}, which includes {SIGNOFF_CONFIG} and adds the "
              f"transistors' power sweep (bench {P1DB_BENCH}); it adds the crossing corners and "
              f"bench {LATE_BENCH}. `make check` does not read it.",
              "- Netlists: the output core nitrel_out drawn and extracted (capacitance only), as "
              f"{SIGNOFF_CONFIG} names its layout; the other blocks from their schematics, which "
              "is why signoff calls the rows \"on the schematic\". Bench wires belongs to "
              "signoff/nitrel_out.toml, not to the sign-off configuration, and is not run here.",
              "- No mismatch: every run is nominal (`--samples 0`).", ""]
    # the verdict, first
    if failures or problems:
        lines += [f"**Not a whole result**: {len(failures)} of {len(plan.jobs)} runs failed or could "
                  f"not be read" + (f", and {len(problems)} figures are missing" if problems else "")
                  + " (section \"Failed runs\"). Their rows have no figure here.", ""]
    if found:
        lines += [f"**Missed: {len(found)}** (each marked MISSED below):", ""] + [f"- {m}" for m in found] + [""]
    elif not failures and not problems:
        lines += ["Every row that was run is met, or is a stretch row (printed only)"
                  + (", and the model's P1dB is within " f"{P1DB_BAR_DB} dB of the transistors' at "
                     + ", ".join(c["corner"] for c in compared if c["state"] == "compared")
                     if any(c["state"] == "compared" for c in compared) else "") + ".", ""]
    # corners
    lines += ["## Corners", "",
              "| corner | process | vdd (V) | temp (C) | res | cap | why |", "|---|---|---|---|---|---|---|"]
    for name in crossings + late:
        c = plan.corners[name]
        why = plan.why[name] if name in plan.crossings else \
            f"a corner of the sign-off configuration, for bench {LATE_BENCH}"
        lines.append(f"| {name} | {c['process']} | {c['vdd']} | {c['temp']} | {c.get('res', 'typical')} | "
                     f"{c.get('cap', 'typical')} | {why} |")
    # rows at the crossings
    lines += ["", "## Rows at the crossings", "",
              "Each cell is the figure that `signoff sim` printed at that crossing with the row's limit, "
              "and signoff's verdict: met, or MISSED. `--corner` makes signoff judge every row at the "
              "crossing, those whose corner list names other corners too: such rows are marked "
              "\"judged outside its corner list\", with that list, and a miss there is MISSED all the "
              "same. Stretch rows are printed and gate nothing. A bench whose rows set a parameter "
              "with `at` (pkg sets lbond) runs once for each value, and each row is read from its own "
              "value's run.", ""]
    samples = plan.sample_rows()
    if crossings and benches:
        lines += row_table(plan, results, failures, benches, crossings)
    else:
        lines += ["Not run."]
    if samples and crossings and benches:
        lines += ["", "Rows with mismatch samples run without samples here (nominal): "
                  + "; ".join(f"{r['name']} ({r['samples']} samples in the configuration) is row "
                              f"{plan.twins[r['name']]} here, the same figure and limits without samples"
                              for r in samples) + "."]
    # P1dB
    lines += ["", "## P1dB: transistors against the model", "",
              f"Bench {P1DB_BENCH} ({P1DB_CONFIG}, benches/p1db.py) sweeps the whole amplifier's tone "
              "power, high range, nitrel_out extracted; its P1dB is the output power where the gain has "
              "fallen 1 dB from that at -25 dBm. The model's P1dB is bench "
              f"{MODEL_BENCH}'s at the same crossing. The plan's bar: within {P1DB_BAR_DB} dB.", "",
              "| crossing | transistors, P1dB | model, P1dB | model minus transistors | within "
              f"{P1DB_BAR_DB} dB | transistors, gain at -25 dBm | model, gain |",
              "|---|---|---|---|---|---|---|"]
    if not crossings:
        lines = lines[:-2] + ["Not run."]
    for c in compared:
        if c["corner"] not in crossings:
            continue
        if c["state"] != "compared":
            lines.append(f"| {c['corner']} | {c['state']} | | | | | |")
            continue
        lines.append(f"| {c['corner']} | {c['transistors']:+.2f} dBm | {c['model']:+.2f} dBm | "
                     f"{c['difference']:+.2f} dB | {'yes' if c['agree'] else '**MISSED**'} | "
                     f"{c['gain_transistors']:.2f} dB | {c['gain_model']:.2f} dB |")
    # the late reference
    lines += ["", "## Reference current 1 us after the supply", "",
              f"Bench {LATE_BENCH} (benches/late_iref.sp, benches/post_late_iref.py), at the corners of "
              "the sign-off configuration: supply up at 20 ns, iref ramped from 1020 to 1040 ns, lines "
              "judged from 1040 ns to the tone, the -25 dBm tone from 1270 ns, gain over 1300 to "
              "1320 ns. Figures named *_wait_* are taken while iref is absent (20 to 1020 ns).", ""]
    lines += row_table(plan, results, failures, [LATE_BENCH], late) if late else ["Not run."]
    # failures
    if failures or problems:
        lines += ["", "## Failed runs", "",
                  "Each run's output is in its folder, stdout.txt beside signoff's logs.", "",
                  "| bench | run | what went wrong |", "|---|---|---|"]
        for (bench, where), message in failures.items():
            lines.append(f"| {bench} | {where} | {message.replace('|', '/')} |")
        for message in problems:
            lines.append(f"| {P1DB_BENCH}, {MODEL_BENCH} | | {message.replace('|', '/')} |")
    # every figure
    lines += ["", "## Every figure", "",
              "Every \"name = number\" line of each run's logs (run.log and post.log of a deck, "
              "command.log of a command); a name printed more than once shows each value.", ""]
    for bench in benches + ([LATE_BENCH] if late else []):
        keys = [(j.bench, j.where) for j in sorted(plan.jobs, key=lambda j: (plan.crossings + plan.late_corners).index(j.corner))
                if j.bench == bench and (j.bench, j.where) in results]
        if keys:
            lines += [f"### {bench}", ""] + figure_table(results, keys) + [""]
    # times
    lines += ["## Run times", "",
              "Wall and CPU seconds of each run (signoff sim with the ngspice runs and scripts it "
              "waited for, the extraction of nitrel_out included), longest first.", "",
              "| bench | run | wall (s) | CPU (s) | state |", "|---|---|---|---|---|"]
    for (bench, where), (wall, cpu_s) in sorted(times.items(), key=lambda item: -item[1][1]):
        state = "failed" if (bench, where) in failures else "read"
        lines.append(f"| {bench} | {where} | {wall:.0f} | {cpu_s:.0f} | {state} |")
    never = [(j.bench, j.where) for j in plan.jobs if (j.bench, j.where) not in times]
    for bench, where in never:
        lines.append(f"| {bench} | {where} | | | never ran: {failures.get((bench, where), 'not started')} |")
    lines += ["", f"Sum of the runs' CPU time: {minutes(cpu)}; wall time on {meta['workers']} workers: "
              f"{minutes(meta['wall'])}.", ""]
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description="Nitrel at the crossings (crossings/run.py; see its docstring)")
    parser.add_argument("--workers", type=int, default=4, help="runs side by side, one core each (default 4)")
    parser.add_argument("--benches", help="only these benches, with commas between them")
    parser.add_argument("--corners", help="only these corners, with commas between them")
    parser.add_argument("--list", action="store_true", help="print the runs' commands, and run nothing")
    options = parser.parse_args(argv)
    if options.workers < 1:
        parser.error("--workers must be at least 1")
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M")
    begin = time.monotonic()
    try:
        plan = Plan(options.benches.split(",") if options.benches else None,
                    options.corners.split(",") if options.corners else None)
        if options.list:
            for job in plan.jobs:
                print(" ".join(job.command()))
            return 0
        revision = tree()
        print(f"crossings: {len(plan.jobs)} runs on {options.workers} workers, commit {revision}", flush=True)
        runner = Runner(plan, options.workers)
        runner.run()
    except CrossingError as error:
        print(f"ERROR: {error}", flush=True)
        return 1
    compared, problems = compare_p1db(plan, runner.results, runner.failures)
    found = misses(plan, runner.results, compared)
    wall = time.monotonic() - begin
    meta = {"started": started, "revision": revision, "workers": options.workers, "wall": wall,
            "command": " ".join(["python3 crossings/run.py", *argv])}
    text = page(plan, runner.results, runner.failures, runner.times, compared, problems, found, meta)
    path = os.path.join(ROOT, PARTIAL_PAGE if plan.partial else PAGE)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)
    print(f"wrote {os.path.relpath(path, ROOT)} in {minutes(wall)}: {len(plan.jobs)} runs, "
          f"{len(runner.failures)} failed, {len(problems)} figures missing, {len(found)} missed", flush=True)
    for (bench, where), message in runner.failures.items():
        print(f"FAILED {bench} at {where}: {message}", flush=True)
    for message in problems:
        print(f"FAILED {message}", flush=True)
    for line in found:
        print(f"MISSED {line}", flush=True)
    if runner.failures or problems:
        return 1
    return 2 if found else 0


if __name__ == "__main__":
    sys.exit(main())
