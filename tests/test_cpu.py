"""Known-answer tests of the CPU table's script (doc/cpu.py)

Run folders are made in pytest's temporary folder with their files' times set, so each
run's seconds are known; a missing spec/ folder, an empty run folder and a CI log without
its wall-time line each assert their message.
"""

import importlib.util
import os

import pytest

from conftest import ROOT


def load_cpu():
    spec = importlib.util.spec_from_file_location("cpu", ROOT / "doc" / "cpu.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


cpu = load_cpu()


def make_run(base, bench, run, first, last):
    """A run's folder whose first file is written at `first` and last at `last` (s)"""
    folder = base / "spec" / bench / run
    folder.mkdir(parents=True)
    for name, when in (("cells.spice", first), ("run.log", (first + last) / 2), ("post.log", last)):
        path = folder / name
        path.write_text("x")
        os.utime(path, (when, when))


def test_run_seconds_first_to_last(tmp_path):
    make_run(tmp_path, "tran", "tt", 1000.0, 1150.0)
    make_run(tmp_path, "tran", "ss_hot", 2000.0, 2210.0)
    make_run(tmp_path, "sp", "tt", 500.0, 507.0)
    make_run(tmp_path, "sp", "tt_sample_1", 600.0, 606.0)
    times = cpu.bench_times(str(tmp_path))
    assert dict(times["tran"]) == {"ss_hot": pytest.approx(210.0), "tt": pytest.approx(150.0)}
    assert dict(times["sp"]) == {"tt": pytest.approx(7.0), "tt_sample_1": pytest.approx(6.0)}
    assert cpu.describe(times["sp"]) == "tt; 1 samples at tt"


def test_page_sums_and_ranges(tmp_path):
    make_run(tmp_path, "tran", "tt", 1000.0, 1150.0)
    make_run(tmp_path, "tran", "ss_hot", 2000.0, 2210.0)
    text = cpu.page("run T", [str(tmp_path)], None)
    assert "| tran | 2 | ss_hot, tt | 150 to 210 | 360 |" in text
    assert "Sum over the benches: 6.0 CPU-minutes." in text
    assert "No CI log was given" in text


def test_ci_phases_kept(tmp_path):
    make_run(tmp_path, "sp", "tt", 0.0, 5.0)
    log = tmp_path / "ci.log"
    log.write_text("noise\n== sim: bench sp at tt, done in 9 s\nPASS  spec         42 of 42 items passed, 822 s\n"
                   "ci: wall time 27 min 3 s on 8 cores\n")
    text = cpu.page("run T", [str(tmp_path)], str(log))
    assert "== sim: bench sp at tt, done in 9 s" in text
    assert "PASS  spec         42 of 42 items passed, 822 s" in text
    assert "ci: wall time 27 min 3 s on 8 cores" in text
    assert "noise" not in text


def test_missing_spec_folder_fails(tmp_path):
    with pytest.raises(cpu.CpuError, match="no spec/ folder of runs"):
        cpu.bench_times(str(tmp_path))


def test_empty_run_folder_fails(tmp_path):
    (tmp_path / "spec" / "sp" / "tt").mkdir(parents=True)
    with pytest.raises(cpu.CpuError, match="no file, so no time"):
        cpu.bench_times(str(tmp_path))


def test_ci_log_without_wall_time_fails(tmp_path):
    make_run(tmp_path, "sp", "tt", 0.0, 5.0)
    log = tmp_path / "ci.log"
    log.write_text("== sim: bench sp at tt, done in 9 s\n")
    with pytest.raises(cpu.CpuError, match="no 'ci: wall time' line"):
        cpu.page("run T", [str(tmp_path)], str(log))


def test_main_writes_nothing_on_error(tmp_path):
    out = tmp_path / "cpu.md"
    assert cpu.main(["--run", "run T", "--out", str(out), str(tmp_path)]) == 1
    assert not out.exists()
