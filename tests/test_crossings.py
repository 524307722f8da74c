"""Known-answer tests of the crossings script's reading and judging (crossings/run.py)

No test here starts signoff or ngspice: each run is stood in for by files of
tests/cases/crossings/.

Recorded, unchanged, from `make crossings` runs at x_ff_cold_rcl on this tree (commit 43ae8ca
with the script's rework uncommitted; bench bias again on commit 59f09dd with the output
replicas at 150 uA and the tuning MIMs at 23.2 um uncommitted, bench sp again on commit
faf064e with its printed S22, isolation and group-delay rows, bench bias again on commit
556954a with the trim's side-bias rows and the bench's changes uncommitted, its closing
line's run folder kept as make crossings names it), each what signoff sim printed
(NAME_stdout.txt) and the run's logs:
  bias_stdout.txt, bias_run.log                  bench bias
  sp_stdout.txt, sp_run.log, sp_post.log         bench sp
  model_stdout.txt, model_command.log            bench model (P1dB 5.93773 dBm)
Written for these tests in the form that benches/p1db.py and signoff sim print, as the power
sweep was not run for them:
  p1db_off_command.log, p1db_off_stdout.txt      transistors' P1dB 5.33773 dBm: 0.6 dB under the model's
  p1db_near_command.log, p1db_near_stdout.txt    transistors' P1dB 5.53773 dBm: 0.4 dB under
Where a test changes a recorded line (a row made missed, a line garbled, a log taken away),
the test says so and does it on a copy.
"""

import shutil

import pytest

from conftest import CASES
from crossings import run as crossings

CASE = CASES / "crossings"
CORNER = "x_ff_cold_rcl"
# the logs of each bench's run, as signoff names them
LOGS = {"bias": {"run.log": "bias_run.log"},
        "sp": {"run.log": "sp_run.log", "post.log": "sp_post.log"},
        "model": {"command.log": "model_command.log"},
        "p1db": {"command.log": "p1db_off_command.log"}}
MISSED_S11 = f"row s11_hi, missed on the schematic: -9.2 dB (at most -10) at {CORNER}"


@pytest.fixture(scope="module")
def plan():
    return crossings.Plan()


def job_of(plan, bench, corner=CORNER):
    return next(j for j in plan.jobs if j.bench == bench and j.corner == corner)


def recorded(bench, **changes):
    """A bench's recorded stdout, each named row's line replaced by the given line"""
    lines = (CASE / f"{bench}_stdout.txt").read_text().splitlines()
    for row, line in changes.items():
        lines = [line if text.startswith(f"row {row},") else text for text in lines]
    return "\n".join(lines) + "\n"


def place_logs(root, job, logs=None):
    """The run's folder as signoff sim leaves it, with the case logs in it"""
    folder = root / job.folder / "spec" / job.bench / job.corner
    folder.mkdir(parents=True, exist_ok=True)
    for name, case in (LOGS[job.bench] if logs is None else logs).items():
        shutil.copy(CASE / case, folder / name)
    return folder


# ---- row lines ----

def test_row_line_read():
    """A recorded row line gives its row, status, netlist, figure with limit, and place."""
    line = next(t for t in recorded("bias").splitlines() if t.startswith("row vca_window,"))
    row = crossings.parse_row(line)
    assert row["row"] == "vca_window"
    assert row["status"] == "met"
    assert row["netlist"] == "schematic"
    assert row["text"] == "1.44527 V (at least 1.4, at most 1.6)"
    assert row["where"] == CORNER


def test_row_line_with_at_read():
    """A row line of a run with --at names the corner and the value (written in the form of
    signoff's row line, as no pkg run was recorded)."""
    row = crossings.parse_row("row pkg_quiet_2n0, missed on the schematic: 0.61 (at most 0.5) "
                              "at x_ff_cold_rcl lbond=2n")
    assert (row["row"], row["status"], row["where"]) == ("pkg_quiet_2n0", "missed", "x_ff_cold_rcl lbond=2n")
    assert row["text"] == "0.61 (at most 0.5)"


@pytest.mark.parametrize("line", [
    "row vca_window met 1.44527 V at x_ff_cold_rcl",
    "row vca_window, passed on the schematic: 1.44527 V (at least 1.4) at x_ff_cold_rcl",
    "row vca_window, met on the schematic: 1.44527 V (at least 1.4, at most 1.6)",
])
def test_garbled_row_line_fails(line):
    """A row line not of signoff's form is an error, never a pass."""
    with pytest.raises(crossings.CrossingError, match="cannot read the row line"):
        crossings.parse_row(line)


def test_row_not_measured_fails():
    with pytest.raises(crossings.CrossingError, match="row il_seg was not measured: at tt, the command"):
        crossings.parse_row("row il_seg, not measured: at tt, the command of bench balun exited with 1")


# ---- figure lines ----

def test_figure_lines_read():
    """Echo lines and .meas lines (with from= and to=) of the recorded bias log are figures;
    its node lines are not."""
    figures = crossings.read_figures([CASE / "bias_run.log"])
    assert figures["vca_v"] == [1.44527]
    assert figures["cs_vds_v"] == [0.577177]
    assert figures["ibias"] == [9.706322e-04]
    assert figures["vxa_m"] == [5.771769e-01]
    assert "vdd" not in figures and "iref" not in figures
    assert len(figures) == 55


def test_figure_printed_twice_keeps_both(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("gain_db = 11.5\nnoise\ngain_db = 12.25\n")
    assert crossings.read_figures([log]) == {"gain_db": [11.5, 12.25]}


def test_missing_log_fails(tmp_path):
    with pytest.raises(crossings.CrossingError, match="cannot read the log"):
        crossings.read_figures([tmp_path / "run.log"])


# ---- one run judged ----

def test_run_judged(plan, tmp_path):
    job = job_of(plan, "bias")
    place_logs(tmp_path, job)
    result = crossings.judge(job, plan, recorded("bias"), 0, str(tmp_path))
    assert list(result["rows"]) == ["bias_current", "cas_current", "vca_window", "cs_vds",
                                    "cas_source_headroom", "trim_off_bias_low",
                                    "trim_off_bias_high", "trim_on_bias", "vca_supply"]
    assert {r["status"] for r in result["rows"].values()} == {"met", "measured"}
    assert result["figures"]["vca_v"] == [1.44527]
    assert result["note"].startswith("Not a sign-off. Schematic of nitrel_bias")


def test_deck_with_post_reads_both_logs(plan, tmp_path):
    """Bench sp's figures come from its post script's log; its run.log has none."""
    job = job_of(plan, "sp")
    place_logs(tmp_path, job)
    result = crossings.judge(job, plan, recorded("sp"), 0, str(tmp_path))
    assert result["figures"]["gain_hi_db"] == [15.2389]
    assert len(result["figures"]) == 20


@pytest.mark.parametrize("order", ["missed first", "missed last"])
def test_met_and_missed_rows_in_either_order(plan, tmp_path, order):
    """sp's recorded output with s11_hi's line made missed (-9.2 dB), placed before or after
    the met lines: each row keeps its own status."""
    lines = recorded("sp", s11_hi=MISSED_S11).splitlines()
    rows = [t for t in lines if t.startswith("row ")]
    others = [t for t in rows if t != MISSED_S11]
    rows = [MISSED_S11] + others if order == "missed first" else others + [MISSED_S11]
    text = "\n".join([lines[0]] + rows + [lines[-1]]) + "\n"
    job = job_of(plan, "sp")
    place_logs(tmp_path, job)
    result = crossings.judge(job, plan, text, 1, str(tmp_path))
    assert result["rows"]["s11_hi"]["status"] == "missed"
    assert result["rows"]["s11_hi"]["text"] == "-9.2 dB (at most -10)"
    assert {n: r["status"] for n, r in result["rows"].items() if n != "s11_hi"} == \
        {"gain_hi": "met", "gain_step": "met", "s11_lo": "met", "k_hi": "met", "k_lo": "met",
         "s22_hi": "measured", "s22_lo": "measured", "rev_hi": "measured", "rev_lo": "measured",
         "gd_hi": "measured", "gd_min_hi": "measured", "gd_max_hi": "measured"}
    found = crossings.misses(plan, {("sp", CORNER): result}, [])
    assert found == [f"s11_hi (sp) at {CORNER}: -9.2 dB (at most -10)"]


def test_exit_one_without_a_missed_row_fails(plan, tmp_path):
    """signoff's exit status 1 with every row met means that something failed that the script
    did not read: the run fails."""
    job = job_of(plan, "bias")
    place_logs(tmp_path, job)
    with pytest.raises(crossings.CrossingError, match="exited 1 and no row line that gates says missed"):
        crossings.judge(job, plan, recorded("bias"), 1, str(tmp_path))


def test_exit_two_fails(plan, tmp_path):
    job = job_of(plan, "bias")
    place_logs(tmp_path, job)
    with pytest.raises(crossings.CrossingError, match="exited 2"):
        crossings.judge(job, plan, "ERROR: the configuration cannot be read\n", 2, str(tmp_path))


def test_row_line_lost_fails(plan, tmp_path):
    """bias's recorded output without its cs_vds line."""
    job = job_of(plan, "bias")
    place_logs(tmp_path, job)
    text = "\n".join(t for t in recorded("bias").splitlines() if not t.startswith("row cs_vds,"))
    with pytest.raises(crossings.CrossingError, match="no row line for cs_vds"):
        crossings.judge(job, plan, text, 0, str(tmp_path))


def test_output_cut_short_fails(plan, tmp_path):
    """bias's recorded output without its closing line."""
    job = job_of(plan, "bias")
    place_logs(tmp_path, job)
    text = "\n".join(t for t in recorded("bias").splitlines() if not t.startswith("Not a sign-off."))
    with pytest.raises(crossings.CrossingError, match="lacks its closing line"):
        crossings.judge(job, plan, text, 0, str(tmp_path))


def test_run_without_its_log_fails(plan, tmp_path):
    """A run folder without run.log is an error, though the row lines were read."""
    job = job_of(plan, "bias")
    place_logs(tmp_path, job, logs={})
    with pytest.raises(crossings.CrossingError, match="cannot read the log"):
        crossings.judge(job, plan, recorded("bias"), 0, str(tmp_path))


# ---- the plan ----

def test_no_crossing_is_a_signoff_corner(plan):
    """The crossings lie in the specification's ranges, none a corner of the configuration."""
    signoff = crossings.load(crossings.SIGNOFF_CONFIG)["corner"]
    taken = {crossings.corner_key(c) for c in signoff}
    assert plan.crossings == ["x_ss_cold_hv", "x_ff_hot_lv", "x_ff_cold_rcl"]
    assert not taken & {crossings.corner_key(plan.corners[c]) for c in plan.crossings}
    copy = dict(plan.corners[plan.crossings[0]], name="copy")
    with pytest.raises(crossings.CrossingError, match="is corner copy"):
        plan.check_crossings(signoff + [copy])


def test_plan_runs_every_bench(plan):
    """Every bench of the sign-off configuration and the P1dB sweep run at each crossing (pkg
    once for each bond of its rows), and the late reference at each corner of the configuration."""
    signoff = crossings.load(crossings.SIGNOFF_CONFIG)
    runs = [(j.bench, j.where) for j in plan.jobs]
    assert len(runs) == len(set(runs))
    for bench in [b["name"] for b in signoff["bench"]] + ["p1db"]:
        for corner in plan.crossings:
            if bench == "pkg":
                for bond in ("0.5n", "1n", "2n"):
                    assert ("pkg", f"{corner} lbond={bond}") in runs
            else:
                assert (bench, corner) in runs
    assert [w for b, w in runs if b == "late_iref"] == [c["name"] for c in signoff["corner"]]
    assert sorted(w for b, w in runs if b == "late_iref") == sorted(
        ["tt", "ss_hot", "ss_cold", "ff_cold", "ss_hot_rch"])


def test_pkg_runs_with_its_rows_at_values(plan):
    commands = [j.command() for j in plan.jobs if j.bench == "pkg" and j.corner == CORNER]
    assert [c[c.index("--at") + 1] for c in commands] == ["lbond=0.5n", "lbond=1n", "lbond=2n"]
    assert all(c[c.index("--samples") + 1] == "0" and c[c.index("-j") + 1] == "1" for c in commands)


def test_rows_judged_outside_their_corner_list(plan):
    assert plan.binds(plan.row("idd_hi"))[0] == "outside"
    assert plan.binds(plan.row("pkg_quiet_1n0")) == ("outside", "judged outside its corner list (ff_cold, ss_cold, ss_hot_rch)")
    assert plan.binds(plan.row("gain_hi"))[0] == "binds"
    assert plan.binds(plan.row("p1db_stretch"))[0] == "stretch"


def test_sample_rows_are_judged_nominal_by_their_twins(plan):
    assert plan.twins == {"gain_hi_mismatch": "gain_hi", "gain_step_mismatch": "gain_step",
                          "idd_hi_mismatch": "idd_hi"}
    lone = {"name": "lone", "figure": "sp.gain_hi_db", "min": 8, "samples": 10}
    with pytest.raises(crossings.CrossingError, match="row lone has samples"):
        plan.twin(lone)


def test_unknown_bench_or_corner_fails():
    with pytest.raises(crossings.CrossingError, match="no bench nobench"):
        crossings.Plan(["nobench"], None)
    with pytest.raises(crossings.CrossingError, match="no corner x_nocorner"):
        crossings.Plan(None, ["x_nocorner"])


# ---- whole flow: main() with the runs stood in for ----

def flow(monkeypatch, tmp_path, arguments, outputs, logs=None):
    """main() with each run's output taken from outputs[bench] = (text, status) and its logs
    placed from the cases; returns the exit status, the page and the printed lines"""
    page = tmp_path / "partial.md"
    whole = tmp_path / "crossings.md"
    monkeypatch.setattr(crossings, "PARTIAL_PAGE", str(page))
    monkeypatch.setattr(crossings, "PAGE", str(whole))
    monkeypatch.setattr(crossings, "WORK", str(tmp_path))
    monkeypatch.setattr(crossings, "tree", lambda: "0000000")

    def execute(self, job):
        place_logs(tmp_path, job, (logs or {}).get(job.bench))
        text, status = outputs[job.bench]
        return text, status, 2.0, 1.5

    monkeypatch.setattr(crossings.Runner, "execute", execute)
    status = crossings.main(arguments)
    assert not whole.exists(), "a subset wrote the crossings page"
    return status, page.read_text() if page.exists() else None


def test_met_rows_exit_zero(monkeypatch, tmp_path, capsys):
    status, page = flow(monkeypatch, tmp_path, ["--benches", "bias,sp", "--corners", CORNER, "--workers", "2"],
                        {"bias": (recorded("bias"), 0), "sp": (recorded("sp"), 0)})
    assert status == 0
    assert "**MISSED**" not in page and "FAILED" not in page
    assert "| sp | gain_hi | binds at every corner | 15.2389 dB (at least 7), met |" in page
    assert "| bias | bias_current | judged outside its corner list (tt) | 0.970632 mA (at most 1), met |" in page
    assert "Every row that was run is met" in page
    assert "| sp | x_ff_cold_rcl | 2 | 2 | read |" in page
    printed = capsys.readouterr().out
    assert "start sp at x_ff_cold_rcl" in printed
    assert "end   sp at x_ff_cold_rcl: 2 s wall, 2 s CPU, 13 rows read" in printed


def test_missed_row_exit_two(monkeypatch, tmp_path):
    """sp's recorded output with s11_hi's line made missed: MISSED on the page, exit 2."""
    status, page = flow(monkeypatch, tmp_path, ["--benches", "sp", "--corners", CORNER],
                        {"sp": (recorded("sp", s11_hi=MISSED_S11), 1)})
    assert status == 2
    assert "| sp | s11_hi | binds at every corner | -9.2 dB (at most -10), **MISSED** |" in page
    assert "| sp | s11_lo | binds at every corner | -13.4313 dB (at most -10), met |" in page
    assert "**Missed: 1**" in page


def test_missed_outside_corner_list_exit_two(monkeypatch, tmp_path):
    """bias's recorded output with bias_current's line made missed (1.02 mA): a row that the
    configuration holds at tt only is judged at the crossing all the same."""
    line = f"row bias_current, missed on the schematic: 1.02 mA (at most 1) at {CORNER}"
    status, page = flow(monkeypatch, tmp_path, ["--benches", "bias", "--corners", CORNER],
                        {"bias": (recorded("bias", bias_current=line), 1)})
    assert status == 2
    assert "| bias | bias_current | judged outside its corner list (tt) | 1.02 mA (at most 1), **MISSED** |" in page
    assert f"- bias_current (bias) at {CORNER}: 1.02 mA (at most 1) (judged outside its corner list)" in page


def test_stretch_row_missed_gates_nothing(monkeypatch, tmp_path):
    """model's recorded output with p1db_stretch's line made missed (4.9 dBm); signoff exits 0."""
    line = f"row p1db_stretch, missed on the schematic: 4.9 dBm (at least 5) at {CORNER}"
    status, page = flow(monkeypatch, tmp_path, ["--benches", "model", "--corners", CORNER],
                        {"model": (recorded("model", p1db_stretch=line), 0)})
    assert status == 0
    assert "4.9 dBm (at least 5), missed (stretch, gates nothing)" in page
    assert "**MISSED**" not in page


def test_garbled_line_fails_on_the_page(monkeypatch, tmp_path, capsys):
    """bias's recorded output with cs_vds's line garbled: the run fails, the page says so, sp
    is still read, and the exit status is 1."""
    garbled = recorded("bias", cs_vds=f"row cs_vds met 0.577177 V at {CORNER}")
    status, page = flow(monkeypatch, tmp_path, ["--benches", "bias,sp", "--corners", CORNER, "--workers", "2"],
                        {"bias": (garbled, 0), "sp": (recorded("sp"), 0)})
    assert status == 1
    assert "**Not a whole result**: 1 of 2 runs failed" in page
    assert "| bias | x_ff_cold_rcl | cannot read the row line 'row cs_vds met 0.577177 V at x_ff_cold_rcl' |" in page
    assert "| bias | vca_window | binds at every corner | FAILED (see Failed runs) |" in page
    assert "| sp | gain_hi | binds at every corner | 15.2389 dB (at least 7), met |" in page
    assert "Every row that was run is met" not in page
    assert "FAILED bias at x_ff_cold_rcl: cannot read the row line" in capsys.readouterr().out


def test_missing_log_fails_on_the_page(monkeypatch, tmp_path):
    """bench bias's run without its run.log: the run fails, the page says so, exit 1."""
    status, page = flow(monkeypatch, tmp_path, ["--benches", "bias", "--corners", CORNER],
                        {"bias": (recorded("bias"), 0)}, logs={"bias": {}})
    assert status == 1
    assert "cannot read the log" in page
    assert "| bias | x_ff_cold_rcl | 2 | 2 | failed |" in page


def test_crash_in_a_run_fails_on_the_page(monkeypatch, tmp_path):
    """A run whose reading crashes (here a ValueError) is a failed run, not a pass."""
    monkeypatch.setattr(crossings, "judge", lambda *arguments: int("x"))
    status, page = flow(monkeypatch, tmp_path, ["--benches", "bias", "--corners", CORNER],
                        {"bias": (recorded("bias"), 0)})
    assert status == 1
    assert "ValueError" in page


P1DB_RUN = ["--benches", "model,p1db", "--corners", CORNER, "--workers", "2"]


def test_p1db_off_by_0p6_db_flagged(monkeypatch, tmp_path):
    """The model's P1dB (5.94 dBm, recorded) against a sweep 0.6 dB lower: MISSED, exit 2."""
    status, page = flow(monkeypatch, tmp_path, P1DB_RUN,
                        {"model": (recorded("model"), 0), "p1db": (recorded("p1db_off"), 0)})
    assert status == 2
    assert "| x_ff_cold_rcl | +5.34 dBm | +5.94 dBm | +0.60 dB | **MISSED** | 15.40 dB | 15.53 dB |" in page
    assert ("- P1dB at x_ff_cold_rcl: model +5.94 dBm against the transistors' +5.34 dBm, "
            "+0.60 dB (bar 0.5 dB)") in page


def test_p1db_within_0p5_db_agrees(monkeypatch, tmp_path):
    """The model's P1dB against a sweep 0.4 dB lower: within the bar, exit 0."""
    status, page = flow(monkeypatch, tmp_path, P1DB_RUN,
                        {"model": (recorded("model"), 0), "p1db": (recorded("p1db_near"), 0)},
                        logs={"p1db": {"command.log": "p1db_near_command.log"}})
    assert status == 0
    assert "| x_ff_cold_rcl | +5.54 dBm | +5.94 dBm | +0.40 dB | yes |" in page


def test_p1db_figure_missing_fails(monkeypatch, tmp_path):
    """The model's recorded log without its p1db_dbm line: no comparison, and exit 1."""
    log = tmp_path / "cases" / "model_command.log"
    log.parent.mkdir()
    log.write_text("".join(t for t in (CASE / "model_command.log").read_text().splitlines(True)
                           if not t.startswith("p1db_dbm ")))
    status, page = flow(monkeypatch, tmp_path, P1DB_RUN,
                        {"model": (recorded("model"), 0), "p1db": (recorded("p1db_off"), 0)},
                        logs={"model": {"command.log": str(log)}})
    assert status == 1
    assert "model at x_ff_cold_rcl printed p1db_dbm 0 times, not once" in page
    assert "+0.60 dB" not in page
