"""Tests of the datasheet's plot script"""

import importlib.util
import shutil
import struct
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "plots"
SCRIPT = ROOT / "doc" / "plots.py"
PNGS = ["nitrel_gain.png", "nitrel_stability.png", "nitrel_channel.png", "nitrel_compression.png"]

# sweep of the synthetic run: 4.4, 4.5, 4.6 and 4.7 GHz fall in channel 3
SWEEP = [1e8, 1e9, 4.0e9, 4.4e9, 4.6e9, 4.7e9, 5.0e9, 1e10, 2e10]
POINTS = [4.5e9, 1.225e10, 2e10]
ORDER = [(i, j) for j in (1, 2, 3) for i in (1, 2, 3)]


def load_plots():
    spec = importlib.util.spec_from_file_location("plots", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_sp(path, freqs, forward):
    """A wrdata table of a three-port: inputs matched to 0.1, output to 0.2."""
    s = {(1, 1): 0.1, (2, 2): 0.1, (1, 2): 0.02, (2, 1): 0.02, (3, 3): 0.2,
         (3, 1): forward, (3, 2): -forward, (1, 3): 0.01, (2, 3): -0.01}
    header = ["frequency"] + [f"S_{i}_{j}" for i, j in ORDER for _ in (0, 1)]
    lines = [" ".join(header)]
    for freq in freqs:
        lines.append(" ".join([f"{freq:.6e}"] + [f"{s[key]:.6e} 0.000000e+00" for key in ORDER]))
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def case(tmp_path):
    """A copy of the synthetic run, with its S-parameter tables written."""
    shutil.copytree(CASE, tmp_path / "case")
    folder = tmp_path / "case"
    for corner, forward in (("tt", 0.9), ("ss_hot", 0.7)):
        bench = folder / "run" / "spec" / "sp" / corner
        bench.mkdir(parents=True)
        for label, scale in (("hi", 1.0), ("lo", 0.3)):
            write_sp(bench / f"sp_{label}_sweep.dat", SWEEP, forward * scale)
            write_sp(bench / f"sp_{label}_points.dat", POINTS, forward * scale)
    return folder


def run_script(folder, *parts):
    command = [sys.executable, str(SCRIPT), "--run", "run T", "--signoff", str(folder / "run"),
               "--config", str(folder / "config.toml"), "--p1db", str(folder / "p1db"),
               "--out", str(folder / "out"), "--datasheet", str(folder / "datasheet.md"), *parts]
    print("running", " ".join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    print(result.stdout, result.stderr)
    return result


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n", f"{path} is not a PNG"
    return struct.unpack(">II", data[16:24])


def table_line(text, row):
    lines = [line for line in text.splitlines() if line.startswith(f"| {row} |")]
    assert len(lines) == 1, f"row {row}: {lines}"
    return lines[0]


def test_plots_and_tables(case):
    result = run_script(case)
    assert result.returncode == 0, result.stderr

    # Check the PNGs
    for name in PNGS:
        path = case / "out" / name
        assert png_size(path) == (800, 500)
        assert path.stat().st_size < 100_000

    # Check the results table
    text = (case / "datasheet.md").read_text()
    assert "Text before the table." in text and "Text between." in text and "Text after." in text
    assert "Not generated yet." not in text
    assert "from run T, which ended SIGNOFF OPEN" in text
    gain = table_line(text, "gain_hi")
    assert "| at least 7 dB | 10.25 dB | ss_hot | nitrel_out extracted | met | run T |" in gain
    assert "| at most -10 dB | -11.75 dB | ss_hot |" in table_line(text, "s11_hi")
    assert "| 10.12 to 10.5 dB | ss_hot to tt |" in table_line(text, "gain_step")
    assert "| 3.25 dBm | ss_hot | model | met |" in table_line(text, "p1db")
    assert "| model against nitrel_out extracted | open, in signoff/pending |" in table_line(text, "model_gain")
    assert "stretch, printed" in table_line(text, "gain_plain_model")
    own = text.index("The project's own rows")
    assert text.index("| pkg_quiet_1n0 |") > own > text.index("| gain_hi |")

    # Check the windings' section
    assert "| tt | 13.50 | 15.25 | 5.50 | 1.50 | 0.500 | 1.000 |" in text
    assert "| ss_hot | 10.25 | 12.00 | 3.25 | -0.75 | 0.400 | 0.800 |" in text
    assert "the plain winding's gain exceeds the segmented winding's by 1.75 dB" in text
    assert "the segmented winding's P1dB exceeds the plain winding's by 4.00 dB" in text
    assert "1.1161 dB for the segmented winding and 1.5614 dB" in text


def test_missing_model_fails(case):
    (case / "run" / "spec" / "model" / "ss_hot" / "model.json").unlink()
    result = run_script(case)
    assert result.returncode != 0
    assert "ss_hot/model.json" in result.stderr and "not found" in result.stderr
    assert not (case / "out").exists(), "a failed run wrote plots"
    assert "Not generated yet." in (case / "datasheet.md").read_text()


def test_unequal_balun_values_fail(case):
    # the balun bench is the same at every corner; two values mean a wrong file
    values = case / "run" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("il_seg,ss_hot,1.1161", "il_seg,ss_hot,1.1135"))
    result = run_script(case)
    assert result.returncode != 0
    assert "il_seg" in result.stderr + result.stdout


def test_missing_sweep_fails(case):
    (case / "run" / "spec" / "sp" / "tt" / "sp_lo_points.dat").unlink()
    result = run_script(case, "gain")
    assert result.returncode != 0
    assert "sp_lo_points.dat: file not found" in result.stderr


def test_garbled_values_fail(case):
    values = case / "run" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("gain_hi,ss_hot,10.25", "gain_hi,ss_hot,10.2S"))
    result = run_script(case, "results")
    assert result.returncode != 0
    assert "values.csv:3: value '10.2S' of row 'gain_hi' is not a number" in result.stderr


def test_worst_in_both_orders():
    plots = load_plots()
    low_row = {"name": "gain", "min": 7}
    high_row = {"name": "s11", "max": -10}
    records = [("tt", 13.5, "dB", "schematic"), ("ss_hot", 10.25, "dB", "schematic")]
    for ordered in (records, records[::-1]):
        assert plots.worst_text(low_row, ordered) == ("10.25 dB", "ss_hot")
        assert plots.worst_text(high_row, ordered) == ("13.5 dB", "tt")
