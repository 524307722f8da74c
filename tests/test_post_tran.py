"""benches/post_tran.py, modes tran, modes and idd, on waveforms of known figures

The bias lines are straight segments between knots on a 0.5 ns grid, so each settling
time is found exactly: a line that stands d above its end value op + e at 20 ns and
reaches it T later leaves the 1 % band about op at s = T (1 - (0.01 |op| - |e|) / |d|).
The tones are sines of known amplitude (G = 8 B^2 / V^2) with harmonics of known level,
and the supply current is flat in each window but for two equal and opposite steps.
Mode stress (the largest device voltage) is tested in tests/test_stress.py; here its
stress.dat is flat, and only the flat figures that tran and modes print are checked: the on
trim switch's gate-to-side 1.8 V is the largest, an off switch's sides (0.9 V) the largest
Vsb, and the code read on the gates is 1000.
"""

import math
import re

import numpy as np
import pytest

from measure.rf import MeasureError
from measure.wrdata import WrdataError, read_wrdata
from wrtable import (F0, NS, VEMF, figures_of, fine_grid, garble, load_amplitude, run_post, tone,
                     write_ac, write_table)

import post_tran

LINES = ("vbi", "vba", "vbb", "vca")
END = {"tran": 302, "modes": 732, "idd": 502}
# the windows of each bench's tone (benches/post_tran.py TONE_WINDOWS), in ns
FINE = {"tran": [(280, 300)], "modes": [(250, 270), (480, 500), (710, 730)], "idd": []}
STRESS = {"outp": 1.8, "outn": 1.8, "xap": 0.5, "xan": 0.5, "xbp": 0.52, "xbn": 0.52,
          "gap": 0.6, "gan": 0.6, "gbp": 0.6, "gbn": 0.6, "vca": 1.45}
# the trim at the benches' code 1000: unit 3 on (gate at 1.8 V, sides on ground), the
# others off (gates at 0 V, sides at 0.9 V)
STRESS.update({"tp3": 0.0, "tn3": 0.0, "tg3": 1.8})
STRESS.update({f"{side}{k}": 0.9 for side in ("tp", "tn") for k in (2, 1, 0)})
STRESS.update({f"tg{k}": 0.0 for k in (2, 1, 0)})

# power-up of each line: (op, e, d, T in ns); settling by hand s = T (1 - (0.01 op - |e|) / |d|)
POWER_UP = {
    "vca_last": {"vbi": (0.80, 0.0, 0.10, 100), "vba": (0.70, 0.003, 0.05, 150),
                 "vbb": (0.60, 0.0, -0.20, 60), "vca": (1.45, 0.0, 0.30, 200)},
    "vbi_first": {"vbi": (0.80, 0.0, 0.10, 210), "vba": (0.70, 0.003, 0.05, 150),
                  "vbb": (0.60, 0.0, -0.20, 60), "vca": (1.45, 0.0, 0.30, 100)},
}


def settle_by_hand(op, e, d, span):
    return span * (1 - (0.01 * abs(op) - abs(e)) / abs(d))


def bump(centre, height, base, width=0.5):
    """Knots of a triangle of the given height on base at centre (ns)."""
    return [(centre - width, base), (centre, base + height), (centre + width, base)]


def edge_knots(line, op, end, case):
    """Knots after the power-up of modes' round trip (edges at 280 and 510 ns)."""
    lo_ring, vca_lo, vca_hi2, vba_lo, vba_hi2 = case
    if line == "vbb":
        return ([(280, op), (300, 0.0)] + bump(lo_ring, 0.015, 0.0) + bump(lo_ring + 20, 0.008, 0.0)
                + [(510, 0.0), (530, op + 0.03), (570, op), (end, op)])
    heights = {"vca": (vca_lo, vca_hi2), "vba": (vba_lo, vba_hi2), "vbi": (2.0, -1.5)}[line]
    knots = bump(285, heights[0] * 1e-3, op, 5) + bump(300, 0.1e-3, op, 5)
    # a change between the low window's end (470 ns) and the reference (509 ns) that is not an excursion
    knots += bump(490, 0.02, op, 5) + bump(515, heights[1] * 1e-3, op, 5) + [(end, op)]
    return knots


def write_lines(folder, bench, power_up, edges=None):
    """lines.dat and lines_op.dat on a 0.5 ns grid; the end value of each line is op + e."""
    time = np.arange(0, 2 * END[bench] + 1) * 0.5 * NS
    lines, ops = {}, {}
    for line in LINES:
        op, e, d, span = power_up[line]
        knots = [(0, 0.0), (20, op + e + d), (20 + span, op + e)]
        knots += edge_knots(line, op + e, END[bench], edges) if edges else [(END[bench], op + e)]
        knot_t, knot_v = zip(*knots)
        assert np.all(np.diff(knot_t) > 0), line
        lines[line] = np.interp(time / NS, knot_t, knot_v)
        ops[line] = np.array([op])
    write_table(folder / "lines.dat", "time", time, lines)
    write_table(folder / "lines_op.dat", "time", np.array([1e-12]), ops)
    write_table(folder / "stress.dat", "time", time, {k: np.full(time.size, v) for k, v in STRESS.items()})


def write_tone(folder, bench, gains, start, quiet=None):
    """tone.dat: the EMF from start, the output with gains [(from ns, dB)] and -35, -28 dBc harmonics.

    5 ps steps (44 a cycle) over 10 ns either side of each window, 0.5 ns elsewhere."""
    time = fine_grid(END[bench] * NS, [(a * NS, b * NS) for a, b in FINE[bench]], 5e-12, 0.5 * NS, margin=10 * NS)
    amplitude = np.zeros(time.size)
    for since, gain in gains:
        amplitude[time >= since * NS] = load_amplitude(gain)
    vout = tone(time, amplitude, start * NS, phase=0.7, harmonics=((2, -35.0), (3, -28.0)))
    if quiet is not None:
        # 1 mV offset, +-q at 230 and 240 ns (mean unchanged), 5 mV at 215 ns before the window
        vout += 1e-3
        for at, height in ((215, 5e-3), (230, quiet), (240, -quiet)):
            vout[np.argmin(abs(time - at * NS))] += height
    vemf = tone(time, VEMF, start * NS)
    write_table(folder / "tone.dat", "time", time, {"vout": vout, "vemf": vemf, "idd": np.full(time.size, 0.04)})


def write_idd(folder, levels):
    """idd.dat on a 0.1 ns grid: levels {(from, to) ns: A}, +-0.3 mA steps in each window."""
    time = np.arange(0, 10 * END["idd"] + 1) * 0.1 * NS
    idd = np.full(time.size, 0.045)
    for (start, stop), level in levels.items():
        idd[(time >= start * NS - 1e-15) & (time <= stop * NS + 1e-15)] = level
    for at, step in ((255, 3e-4), (265, -3e-4), (485, 2e-4), (495, -2e-4)):
        idd[np.argmin(abs(time - at * NS))] += step
    idd[np.argmin(abs(time - 245 * NS))] = 0.060
    write_table(folder / "idd.dat", "time", time, {"idd": idd})


def tran_folder(folder, case="vca_last", tran_db=11.1, ac_db=11.25):
    write_lines(folder, "tran", POWER_UP[case])
    # other gains until 279.5 ns and from 300.5 ns: a window moved either way reads otherwise
    write_tone(folder, "tran", [(250, 12.5), (279.5, tran_db), (300.5, tran_db + 0.6)], 250, quiet=0.4e-3)
    write_ac(folder, ac_db)
    return folder


MODES_CASES = {
    # (vbb's last 15 mV ring after the low edge, vca lo, vca hi2, vba lo, vba hi2 in mV)
    "low_edge_first": (310, 8.2, 3.0, 4.8, 6.5),
    "high_edge_first": (360, 3.0, 8.2, 6.5, 4.8),
}
# each window's gain (14, 4, 13.6 dB) holds from 0.5 ns before it to 0.5 ns after it, other gains between
MODES_GAINS = [(230, 15.0), (249.5, 14.0), (270.5, 14.5), (280, 5.0), (479.5, 4.0), (500.5, 4.5),
               (510, 13.0), (709.5, 13.6), (730.5, 14.2)]


def modes_folder(folder, case="low_edge_first"):
    write_lines(folder, "modes", POWER_UP["vca_last"], MODES_CASES[case])
    write_tone(folder, "modes", MODES_GAINS, 230)
    return folder


# ---- mode tran ----

@pytest.mark.parametrize("case", POWER_UP)
def test_power_up_settling(tmp_path, case):
    # time each line's settling
    write_lines(tmp_path, "tran", POWER_UP[case])
    values = post_tran.settle_figures(tmp_path, "tran", 250)
    expected = {line: settle_by_hand(*POWER_UP[case][line]) for line in LINES}
    print(case, {line: round(values[f"settle_{line}_ns"], 4) for line in LINES}, "by hand", expected)
    for line in LINES:
        assert values[f"settle_{line}_ns"] == pytest.approx(expected[line], abs=1e-6)
        assert values[f"{line}_op_v"] == POWER_UP[case][line][0]
    assert values["settle_max_ns"] == pytest.approx(max(expected.values()), abs=1e-6)


def test_tone_gain_power_and_harmonics(tmp_path):
    # read tone at 280-300 ns
    values = post_tran.tone_figures(tran_folder(tmp_path), "tran")
    print(values)
    pout = 10 * math.log10(load_amplitude(11.1) ** 2 / 100 / 1e-3)
    assert values["gain_hi_db"] == pytest.approx(11.1, abs=1e-3)
    assert values["pout_hi_dbm"] == pytest.approx(pout, abs=1e-3)
    assert values["hd2_hi_dbc"] == pytest.approx(-35.0, abs=0.01)
    assert values["hd3_hi_dbc"] == pytest.approx(-28.0, abs=0.01)


def test_quiet_output_peak(tmp_path):
    # measure quiet output peak
    values = post_tran.quiet_figures(tran_folder(tmp_path))
    print(values)
    assert values["quiet_v"] == pytest.approx(0.4e-3, rel=1e-6)


@pytest.mark.parametrize("tran_db, ac_db", [(11.1, 11.25), (11.1, 10.9)])
def test_ac_gain_and_difference(tmp_path, tran_db, ac_db):
    # compare AC gain
    write_ac(tmp_path, ac_db)
    values = post_tran.ac_figures(tmp_path, tran_db)
    print(values)
    assert values["gain_ac_db"] == pytest.approx(ac_db, abs=1e-9)
    assert values["dgain_ac_db"] == pytest.approx(abs(tran_db - ac_db), abs=1e-9)


def test_ac_point_within_1e_6_of_4g5(tmp_path):
    # bound AC point's frequency
    write_ac(tmp_path, 11.0, F0 * (1 + 2e-7))
    assert post_tran.ac_figures(tmp_path, 11.0)["gain_ac_db"] == pytest.approx(11.0, abs=1e-9)
    write_ac(tmp_path, 11.0, F0 * (1 + 2e-6))
    with pytest.raises(MeasureError, match=r"ac\.dat: expected one point at 4\.5e\+09 Hz"):
        post_tran.ac_figures(tmp_path, 11.0)


def test_tran_bench_figures(tmp_path):
    # run whole mode tran
    values = post_tran.bench_figures("tran", tran_folder(tmp_path))
    print(sorted(values))
    assert values["settle_max_ns"] == pytest.approx(settle_by_hand(1.45, 0.0, 0.30, 200), abs=1e-6)
    assert values["gain_hi_db"] == pytest.approx(11.1, abs=1e-3)
    assert values["dgain_ac_db"] == pytest.approx(0.15, abs=1e-3)
    assert values["quiet_v"] == pytest.approx(0.4e-3, rel=1e-6)


def test_tran_main_prints_figures(tmp_path):
    # run script as signoff
    status, lines = run_post(tran_folder(tmp_path), "post_tran.py", "tran")
    values = figures_of(lines)
    print("\n".join(lines))
    assert status == 0
    assert values["settle_max_ns"] == pytest.approx(190.333, abs=1e-3)
    assert values["gain_hi_db"] == pytest.approx(11.1, abs=1e-3)
    assert values["dgain_ac_db"] == pytest.approx(0.15, abs=1e-3)
    # the flat stress.dat: unit 3's switch, gate at 1.8 V over sides on ground
    assert values["vstress_v"] == pytest.approx(1.8, abs=1e-6)
    assert values["vstress_trim_v"] == pytest.approx(1.8, abs=1e-6)
    assert values["vsb_trim_v"] == pytest.approx(0.9, abs=1e-6)
    assert values["vsb_v"] == pytest.approx(0.9, abs=1e-6)
    assert values["vfwd_trim_v"] == 0
    assert values["trim_code"] == 1000


@pytest.mark.parametrize("bench, folder", [("tran", tran_folder), ("modes", modes_folder)])
@pytest.mark.parametrize("node", ["tp3", "tn0", "tg1"])
def test_stress_table_without_a_trim_node_fails(tmp_path, bench, folder, node):
    # drop one trim node from stress.dat
    folder(tmp_path)
    message = garble(tmp_path / "stress.dat", "remove", node)
    status, lines = run_post(tmp_path, "post_tran.py", bench)
    print(lines, "expecting", message)
    assert status == 1 and len(lines) == 1
    assert lines[0].startswith(f"ERROR: post_tran {bench}: ")
    assert re.search(message, lines[0])


@pytest.mark.parametrize("name", ["lines.dat", "lines_op.dat", "tone.dat", "ac.dat", "stress.dat"])
def test_tran_missing_table_fails(tmp_path, capsys, monkeypatch, name):
    # remove one table
    (tran_folder(tmp_path) / name).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["post_tran.py", "tran"])
    assert post_tran.main() == 1
    out = capsys.readouterr().out.splitlines()
    print(out)
    assert len(out) == 1 and out[0].startswith("ERROR: post_tran tran: ")
    assert out[0].endswith(f"{name}: file not found")


@pytest.mark.parametrize("name, how, vector", [
    ("lines.dat", "cut_row", None),
    ("lines_op.dat", "drop", "vca"),
    ("tone.dat", "text", "vemf"),
    ("tone.dat", "cut_end", None),
    ("lines.dat", "text", "vbb"),
])
def test_tran_garbled_table_fails(tmp_path, name, how, vector):
    # garble one table
    tran_folder(tmp_path)
    message = garble(tmp_path / name, how, vector)
    assert (tmp_path / name).is_file()
    print(f"{name} {how}: expecting {message}")
    with pytest.raises(WrdataError, match=message):
        post_tran.bench_figures("tran", tmp_path)


# ---- mode modes ----

@pytest.mark.parametrize("case", MODES_CASES)
def test_range_edges(tmp_path, case):
    # measure each range edge
    lo_ring, vca_lo, vca_hi2, vba_lo, vba_hi2 = MODES_CASES[case]
    values = post_tran.settle_figures(modes_folder(tmp_path, case), "modes", 250)
    print(case, {k: round(v, 6) for k, v in values.items() if "exc" in k or "vbb_" in k or "edge" in k})
    # low range: last point above 10 mV; high again: 30 mV overshoot back in 0.6 % of 0.6 V at 562 ns
    assert values["settle_vbb_lo_ns"] == pytest.approx(lo_ring - 280, abs=1e-9)
    assert values["settle_vbb_hi2_ns"] == pytest.approx(52.0, abs=1e-6)
    assert values["settle_edge_max_ns"] == pytest.approx(max(lo_ring - 280, 52.0), abs=1e-6)
    assert values["vca_exc_lo_mv"] == pytest.approx(vca_lo, abs=1e-6)
    assert values["vca_exc_hi2_mv"] == pytest.approx(vca_hi2, abs=1e-6)
    assert values["vba_exc_lo_mv"] == pytest.approx(vba_lo, abs=1e-6)
    assert values["vba_exc_hi2_mv"] == pytest.approx(vba_hi2, abs=1e-6)
    assert values["vbi_exc_lo_mv"] == pytest.approx(2.0, abs=1e-6)
    assert values["vbi_exc_hi2_mv"] == pytest.approx(1.5, abs=1e-6)
    assert values["vca_exc_mv"] == pytest.approx(8.2, abs=1e-6)
    assert values["vba_exc_mv"] == pytest.approx(6.5, abs=1e-6)
    assert values["settle_max_ns"] == pytest.approx(settle_by_hand(1.45, 0.0, 0.30, 200), abs=1e-6)


def test_modes_tone_windows(tmp_path):
    # read gain each window
    values = post_tran.tone_figures(modes_folder(tmp_path), "modes")
    print({k: round(v, 4) for k, v in values.items()})
    for label, gain in (("hi", 14.0), ("lo", 4.0), ("hi2", 13.6)):
        assert values[f"gain_{label}_db"] == pytest.approx(gain, abs=1e-3)
        assert values[f"hd2_{label}_dbc"] == pytest.approx(-35.0, abs=0.01)
        assert values[f"hd3_{label}_dbc"] == pytest.approx(-28.0, abs=0.01)


def test_modes_main_prints_figures(tmp_path):
    # run script as signoff
    status, lines = run_post(modes_folder(tmp_path), "post_tran.py", "modes")
    values = figures_of(lines)
    print("\n".join(lines))
    assert status == 0
    assert values["vca_exc_mv"] == pytest.approx(8.2, abs=1e-4)
    assert values["settle_edge_max_ns"] == pytest.approx(52.0, abs=1e-4)
    assert values["settle_max_ns"] == pytest.approx(settle_by_hand(1.45, 0.0, 0.30, 200), abs=1e-3)
    assert values["gain_hi2_db"] == pytest.approx(13.6, abs=1e-3)
    assert values["vstress_trim_v"] == pytest.approx(1.8, abs=1e-6)
    assert values["trim_code"] == 1000


@pytest.mark.parametrize("name, how, vector", [
    ("lines.dat", "drop", "vbb"),
    ("tone.dat", "cut_row", None),
    ("lines_op.dat", "text", "vba"),
])
def test_modes_garbled_table_fails(tmp_path, name, how, vector):
    # garble one table
    modes_folder(tmp_path)
    message = garble(tmp_path / name, how, vector)
    assert (tmp_path / name).is_file()
    print(f"{name} {how}: expecting {message}")
    with pytest.raises(WrdataError, match=message):
        post_tran.bench_figures("modes", tmp_path)


def test_modes_missing_table_fails(tmp_path):
    # remove tone.dat
    (modes_folder(tmp_path) / "tone.dat").unlink()
    status, lines = run_post(tmp_path, "post_tran.py", "modes")
    print(lines)
    assert status == 1 and len(lines) == 1
    assert lines[0].startswith("ERROR: post_tran modes: ") and lines[0].endswith("tone.dat: file not found")


# ---- mode idd ----

IDD_LEVELS = {(250, 270): 0.04172, (270.1, 479.9): 0.035, (480, 500): 0.030, (500.1, 502): 0.025}


def idd_folder(folder):
    write_lines(folder, "idd", POWER_UP["vbi_first"])
    write_idd(folder, IDD_LEVELS)
    return folder


def test_supply_current_windows(tmp_path):
    # average current each range
    values = post_tran.idd_figures(idd_folder(tmp_path))
    print(values)
    assert values["idd_hi_ma"] == pytest.approx(41.72, abs=1e-9)
    assert values["idd_hi_ripple_ma"] == pytest.approx(0.6, abs=1e-9)
    assert values["idd_lo_ma"] == pytest.approx(30.0, abs=1e-9)
    assert values["idd_lo_ripple_ma"] == pytest.approx(0.4, abs=1e-9)


def test_idd_main_prints_figures(tmp_path):
    # run script as signoff
    status, lines = run_post(idd_folder(tmp_path), "post_tran.py", "idd")
    values = figures_of(lines)
    print("\n".join(lines))
    assert status == 0
    assert values["idd_hi_ma"] == pytest.approx(41.72, abs=1e-4)
    assert values["settle_max_ns"] == pytest.approx(settle_by_hand(0.80, 0.0, 0.10, 210), abs=1e-3)
    assert "gain_hi_db" not in values


def test_idd_sparse_window_fails(tmp_path):
    # refuse sparse current
    idd_folder(tmp_path)
    time = np.arange(0, 503e-9, 25e-9)
    write_table(tmp_path / "idd.dat", "time", time, {"idd": np.full(time.size, 0.04)})
    with pytest.raises(MeasureError, match="idd: fewer than two points from 250 to 270 ns"):
        post_tran.idd_figures(tmp_path)


@pytest.mark.parametrize("name, how, vector", [
    ("idd.dat", "cut_row", None),
    ("idd.dat", "text", "idd"),
    ("idd.dat", "drop", "idd"),
    ("lines.dat", "cut_end", None),
])
def test_idd_garbled_table_fails(tmp_path, name, how, vector):
    # garble one table
    idd_folder(tmp_path)
    message = garble(tmp_path / name, how, vector)
    assert (tmp_path / name).is_file()
    print(f"{name} {how}: expecting {message}")
    with pytest.raises(WrdataError, match=message):
        post_tran.bench_figures("idd", tmp_path)


def test_idd_missing_table_fails(tmp_path, capsys, monkeypatch):
    # remove idd.dat
    (idd_folder(tmp_path) / "idd.dat").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["post_tran.py", "idd"])
    assert post_tran.main() == 1
    out = capsys.readouterr().out.splitlines()
    assert len(out) == 1 and out[0].startswith("ERROR: post_tran idd: ")
    assert out[0].endswith("idd.dat: file not found")


def test_vbb_not_low_in_low_range_fails(tmp_path):
    # hold vbb at 50 mV
    modes_folder(tmp_path)
    data = read_wrdata(tmp_path / "lines.dat", LINES)
    lines = {line: data.get(line) for line in LINES}
    low = (data.scale > 300 * NS) & (data.scale < 510 * NS)
    lines["vbb"] = np.where(low, 0.05, lines["vbb"])
    write_table(tmp_path / "lines.dat", "time", data.scale, lines)
    with pytest.raises(MeasureError, match="vbb: still above 10 mV at 470 ns, 190 ns after the edge at 280 ns"):
        post_tran.settle_figures(tmp_path, "modes", 250)



def test_ac_vector_read_as_real_fails(tmp_path):
    # drop vout's imaginary column
    write_ac(tmp_path, 11.0)
    garble(tmp_path / "ac.dat", "drop", "vout")
    with pytest.raises(MeasureError, match=r"ac\.dat: 'vout' has one column; an AC vector has two"):
        post_tran.ac_figures(tmp_path, 11.0)
