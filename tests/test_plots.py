"""Tests of the datasheet's plot script"""

import importlib.util
import json
import shutil
import struct
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "plots"
SCRIPT = ROOT / "doc" / "plots.py"
PNGS = ["nitrel_gain.png", "nitrel_stability.png", "nitrel_channel.png", "nitrel_compression.png",
        "nitrel_trim.png"]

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


# bench trim's channel grid: UWB channel 3 from 4243.2 to 4742.4 MHz in 4.8 MHz steps
TRIM_CHANNEL = [4243.2e6 + 4.8e6 * k for k in range(105)]
# the synthetic trim at each corner: the picked code, the least gain there, the tank's
# capacitance at code 0 (pF) and the switch's loss (dB)
TRIMS = {"tt": (9, 12.5, 1.5, 0.18), "ss_hot": (12, 10.25, 1.3, 0.22)}


def trim_data(corner, picked, gain_best, c_zero, loss):
    """trim.json as benches/trim.py writes it, from known values.

    A code d steps from the picked one has ripple 0.25 + 0.25 d, least gain gain_best - 0.5 d,
    S22 -20 + 2.5 d at the centre and -12 + 1.5 d at worst; its gain is a parabola with its
    least at the channel's edges and its greatest at the centre, and S22 the same upside
    down, so the curves give those figures. The tank's capacitance is c_zero + 0.04 c +
    0.001 c^2 pF at code c: 1.884 pF at code 8 from c_zero 1.5, reach down 384 fF, reach
    up 441 fF, steps of 41 to 69 fF.
    """
    centre, half = 4492.8e6, 249.6e6
    shape = [1 - ((f - centre) / half) ** 2 for f in TRIM_CHANNEL]
    codes = []
    for code in range(16):
        d = abs(code - picked)
        ripple, least = 0.25 + 0.25 * d, gain_best - 0.5 * d
        s22_centre, s22_worst = -20 + 2.5 * d, -12 + 1.5 * d
        codes.append({
            "code": code, "bits": format(code, "04b"), "c_tank_pf": c_zero + 0.04 * code + 0.001 * code ** 2,
            "gain_f0_db": least + ripple, "ripple_db": ripple, "gain_min_db": least,
            "s22_centre_db": s22_centre, "s22_channel_db": s22_worst,
            "gain_db": [least + ripple * x for x in shape],
            "s22_db": [s22_worst + (s22_centre - s22_worst) * x for x in shape]})
    c = [entry["c_tank_pf"] for entry in codes]
    steps = [(c[k + 1] - c[k]) * 1e3 for k in range(15)]
    figures = {"code": picked, "n_s22_ok": 5}
    for label, which in (("", picked), ("_default", 8)):
        for name in ("ripple_db", "gain_min_db", "s22_centre_db", "s22_channel_db"):
            figures[name + label] = codes[which][name]
        figures["f_peak_ghz" + label] = 4.4928
    figures.update({"c_default_pf": c[8], "reach_down_ff": (c[8] - c[0]) * 1e3,
                    "reach_up_ff": (c[15] - c[8]) * 1e3, "step_min_ff": min(steps),
                    "step_max_ff": max(steps), "loss_db": loss})
    return {"corner": corner, "default": 8, "figures": figures, "channel_hz": TRIM_CHANNEL,
            "codes": codes}


def trim_path(folder, corner):
    return folder / "run" / "spec" / "trim" / corner / "trim.json"


def write_trim(folder, corner, data):
    path = trim_path(folder, corner)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1))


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
    for corner, known in TRIMS.items():
        write_trim(folder, corner, trim_data(corner, *known))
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

    # Check the small-signal and current figures
    assert "Text after the figures." in text
    section = figures_block(text)
    assert section.startswith("From run T: the nominal figure at each corner")
    assert "Corners: tt (tt, 1.8 V, 27 C); ss_hot (ss, 1.71 V, 85 C, R and C low)." in section
    assert "| Figure | Unit | Rows | tt | ss_hot |" in section
    assert "| Gain, high range | dB | gain_hi | 13.50 | 10.25 |" in section
    assert "| dB | gain_hi, gain_step | 3.00 | 0.12 |" in section
    assert "| S11, low range | dB | s11_lo | -13.2 | -12.5 |" in section
    assert "| S22, high range | dB | s22_hi | -17.5 | -15.2 |" in section
    assert "| S12, low range | dB | rev_lo | -51.2 | -52.8 |" in section
    assert "| Group delay at 4.5 GHz, high range | ns | gd_hi | 0.312 | 0.338 |" in section
    assert "| ns | gd_min_hi, gd_max_hi | 0.281 to 0.344 | 0.294 to 0.356 |" in section
    # the mismatch row's figures are not a corner's
    assert "| Supply current, high range | mA | idd_hi, idd_hi_corners | 44.2 | 40.8 |" in section
    assert "| Supply current, low range | mA | idd_lo_corners | 21.5 | 19.2 |" in section
    assert "missing" not in section.lower()

    # Check the trim's table: both corners, the silicon code missing at ss_hot
    section = trim_block(text)
    assert section.startswith("From run T, bench trim at each corner of the configuration, on the core as "
                              "the sign-off command gives it: nitrel_out extracted (capacitance only)")
    assert ('Column "Code, silicon" is the code that the same search picks on the silicon-corrected core'
            in section)
    assert "(bench silicon, row silicon_trim_code)" in section
    assert ("| Corner | Code | Ripple (dB) | Least gain (dB) | S22 centre (dB) | S22 worst (dB) | "
            "Ripple at 1000 (dB) |") in section
    assert "| Switch loss (dB) | Code, silicon |" in section
    assert ("| tt | 1001 | 0.25 | 12.50 | -20.0 | -12.0 | 0.50 | 12.00 | -17.5 | -10.5 | "
            "1.884 | 384.0 | 441.0 | 41.0 | 69.0 | 0.18 | 1011 |") in section
    assert ("| ss_hot | 1100 | 0.25 | 10.25 | -20.0 | -12.0 | 1.25 | 8.25 | -10.0 | -6.0 | "
            "1.684 | 384.0 | 441.0 | 41.0 | 69.0 | 0.22 | missing |") in section
    gap = "Code picked on the silicon-corrected core: run T holds no silicon.trim_code at ss_hot"
    assert section.endswith(f"- {gap}")
    assert f"plots: missing, and so written in the datasheet: {gap}" in result.stdout
    assert text.endswith("<!-- end of generated trim -->\n\nText after.\n")


def trim_block(text):
    begin = text.index("trim; do not edit -->") + len("trim; do not edit -->")
    return text[begin:text.index("<!-- end of generated trim -->")].strip()


def garble_corner(data):
    data["corner"] = "tt"
    return "corner 'tt', expected 'ss_hot'"


def garble_figure(data):
    del data["figures"]["loss_db"]
    return "no figure 'loss_db'"


def garble_infinite(data):
    data["figures"]["reach_up_ff"] = float("inf")
    return "figure 'reach_up_ff' is inf, not a finite number"


def garble_list(data):
    data["codes"][3]["gain_db"].pop()
    return "codes[3]: 'gain_db' holds 104 values, 'channel_hz' 105"


def garble_codes(data):
    data["codes"].pop()
    return "'codes' holds 15 entries, expected 16"


def garble_pick(data):
    data["figures"]["ripple_db"] = 0.5
    return "figure 'ripple_db' is 0.5, code 1100's ripple_db 0.25"


def garble_code(data):
    data["figures"]["code"] = 12.5
    return "figure 'code' is 12.5, not a code from 0 to 15"


@pytest.mark.parametrize("garble", [garble_corner, garble_figure, garble_infinite, garble_list,
                                    garble_codes, garble_pick, garble_code])
def test_garbled_trim_fails(case, garble):
    data = trim_data("ss_hot", *TRIMS["ss_hot"])
    reason = garble(data)
    write_trim(case, "ss_hot", data)
    result = run_script(case, "trim")
    assert result.returncode != 0
    assert f"{trim_path(case, 'ss_hot')}" in result.stderr and reason in result.stderr
    assert not (case / "out").exists(), "a failed run wrote plots"
    assert "Not generated yet." in trim_block((case / "datasheet.md").read_text())


def test_unreadable_trim_fails(case):
    trim_path(case, "ss_hot").write_text('{"corner": "ss_hot", "figures": ')
    result = run_script(case, "trim")
    assert result.returncode != 0
    assert f"{trim_path(case, 'ss_hot')}: the trim's figures (bench trim) unreadable" in result.stderr
    assert not (case / "out").exists()


def test_missing_trim_fails(case):
    trim_path(case, "tt").unlink()
    result = run_script(case, "trim")
    assert result.returncode != 0
    assert f"{trim_path(case, 'tt')}: the trim's figures (bench trim) not found" in result.stderr
    assert not (case / "out").exists()
    assert (case / "datasheet.md").read_text().count("Not generated yet.") == 4


def test_other_parts_read_no_trim(case):
    shutil.rmtree(case / "run" / "spec" / "trim")
    result = run_script(case, *[part for part in load_plots().PARTS if part != "trim"])
    assert result.returncode == 0, result.stderr
    assert not (case / "out" / "nitrel_trim.png").exists()
    assert "Not generated yet." in trim_block((case / "datasheet.md").read_text())
    assert (case / "datasheet.md").read_text().count("Not generated yet.") == 1


def test_trim_part_alone(case):
    # both silicon codes present, and a corner whose pick is the default code
    drop_values(case, "silicon_trim_code,")
    values = case / "run" / "spec" / "values.csv"
    values.write_text(values.read_text() + "silicon_trim_code,tt,10,,schematic\nsilicon_trim_code,ss_hot,15,,schematic\n")
    write_trim(case, "tt", trim_data("tt", 8, 12.5, 1.5, 0.18))
    result = run_script(case, "trim")
    assert result.returncode == 0, result.stderr
    section = trim_block((case / "datasheet.md").read_text())
    assert "| tt | 1000 | 0.25 | 12.50 | -20.0 | -12.0 | 0.25 | 12.50 | -20.0 | -12.0 |" in section
    assert section.count("| 1010 |") == 1 and "| 0.22 | 1111 |" in section
    assert "missing" not in section.lower()
    assert png_size(case / "out" / "nitrel_trim.png") == (800, 500)
    assert (case / "datasheet.md").read_text().count("Not generated yet.") == 3


def test_silicon_code_not_a_code_fails(case):
    values = case / "run" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("silicon_trim_code,tt,11,", "silicon_trim_code,tt,10.5,"))
    result = run_script(case, "trim")
    assert result.returncode != 0
    assert "row 'silicon_trim_code' at tt is 10.5, not a code from 0 to 15" in result.stderr


def figures_block(text):
    begin = text.index("small-signal and current figures; do not edit -->") + len("small-signal and current figures; do not edit -->")
    return text[begin:text.index("<!-- end of generated small-signal and current figures -->")].strip()


def drop_values(case, *prefixes):
    """Remove the values.csv lines that start with any of prefixes."""
    values = case / "run" / "spec" / "values.csv"
    lines = values.read_text().splitlines(keepends=True)
    values.write_text("".join(line for line in lines if not line.startswith(prefixes)))


def test_missing_figures_said_plainly(case):
    # a run that predates the rows: S22 and the group delay nowhere, idd at tt only
    drop_values(case, "s22_hi,", "gd_min_hi,", "gd_max_hi,", "idd_hi_corners,", "idd_lo_corners,ss_hot,")
    # and without report.json: the figures read values.csv alone
    (case / "run" / "report.json").unlink()
    result = run_script(case, "figures")
    assert result.returncode == 0, result.stderr
    section = figures_block((case / "datasheet.md").read_text())
    assert "| S22, high range | dB | s22_hi | missing | missing |" in section
    assert "| ns | gd_min_hi, gd_max_hi | missing | missing |" in section
    # idd at tt still stands on row idd_hi
    assert "| Supply current, high range | mA | idd_hi, idd_hi_corners | 44.2 | missing |" in section
    assert "| Supply current, low range | mA | idd_lo_corners | 21.5 | missing |" in section
    assert "| S22, low range | dB | s22_lo | -16.2 | -14.8 |" in section
    gaps = [
        "S22, high range: run T holds no sp.s22_hi_db at any corner",
        "Group delay over channel 3, high range: run T holds no sp.gd_max_hi_ns, sp.gd_min_hi_ns at any corner",
        "Supply current, high range: run T holds no idd.idd_hi_ma at ss_hot",
        "Supply current, low range: run T holds no idd.idd_lo_ma at ss_hot",
    ]
    for gap in gaps:
        assert f"- {gap}" in section
        assert f"plots: missing, and so written in the datasheet: {gap}" in result.stdout
    assert section.count("\n- ") == len(gaps)
    # no number stands in for a missing figure
    for line in section.splitlines():
        if "missing |" in line:
            cells = [cell.strip() for cell in line.split("|")[4:-1]]
            assert all(cell == "missing" or cell[0] in "-0123456789" and cell != "0" for cell in cells), line
    # the other generated parts are left as they were
    assert (case / "datasheet.md").read_text().count("Not generated yet.") == 3


def test_disagreeing_rows_fail(case):
    # rows idd_hi and idd_hi_corners print the same figure at tt: two values mean a wrong file
    values = case / "run" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("idd_hi_corners,tt,44.25", "idd_hi_corners,tt,43.75"))
    result = run_script(case, "figures")
    assert result.returncode != 0
    assert "rows 'idd_hi' and 'idd_hi_corners' give idd.idd_hi_ma 44.25 and 43.75 at tt" in result.stderr
    assert "Not generated yet." in figures_block((case / "datasheet.md").read_text())


def test_figure_without_a_row_fails(case):
    plots = load_plots()
    config = plots.read_config(str(case / "config.toml"))
    config["rows"] = [row for row in config["rows"] if row["name"] != "rev_hi"]
    values = plots.read_values(str(case / "run" / "spec" / "values.csv"))
    with pytest.raises(plots.PlotError, match=r"no row of the configuration prints sp\.rev_hi_db"):
        plots.figures_section(config, values, "run T")


def test_missing_model_fails(case):
    (case / "run" / "spec" / "model" / "ss_hot" / "model.json").unlink()
    result = run_script(case)
    assert result.returncode != 0
    assert "ss_hot/model.json" in result.stderr and "not found" in result.stderr
    assert not (case / "out").exists(), "a failed run wrote plots"
    assert (case / "datasheet.md").read_text().count("Not generated yet.") == 4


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


def test_datasheet_holds_each_generated_block_once():
    # make plots replaces each block between its markers; each pair must stand once, in order
    plots = load_plots()
    text = (ROOT / "doc" / "datasheet.md").read_text()
    for begin, end in ((plots.RESULTS_BEGIN, plots.RESULTS_END), (plots.FIGURES_BEGIN, plots.FIGURES_END),
                       (plots.WINDING_BEGIN, plots.WINDING_END), (plots.TRIM_BEGIN, plots.TRIM_END)):
        assert text.count(begin) == 1 and text.count(end) == 1 and text.index(begin) < text.index(end), begin
