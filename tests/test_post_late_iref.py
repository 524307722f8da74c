"""benches/post_late_iref.py on waveforms of known figures

While iref is absent (20 to 1020 ns) each line, iref's pin and the supply current sit low
with one peak of known height, and each drain has one dip; just outside that window
(before 20 ns, and from 1020 ns as iref ramps) they stand higher or lower than anything
inside it.  From 1040 ns each line falls in a straight segment to its end value, so its
settling time is s = T (1 - (0.01 |op| - |e|) / |d|) exactly (as in test_post_tran.py).
The tone from 1270 ns has a known gain in 1300 to 1320 ns and others before 1299 ns and
after 1320.5 ns.
"""

import math

import numpy as np
import pytest

from measure.rf import MeasureError
from measure.wrdata import WrdataError
from wrtable import F0, NS, VEMF, figures_of, fine_grid, garble, load_amplitude, run_post, tone, write_ac, write_table

import post_late_iref

END = 1332
LINES = ("vbi", "vba", "vbb", "vca")
# line: (op, e, d, T ns, level while waiting, peak while waiting, time of the peak ns)
CASES = {
    "vca_last": {"vbi": (0.80, 0.0, 0.10, 100, 0.05, 0.25, 500), "vba": (0.70, 0.003, 0.05, 150, 0.04, 0.12, 300),
                 "vbb": (0.60, 0.0, -0.20, 60, 0.02, 0.30, 900), "vca": (1.45, 0.0, 0.30, 200, 0.9, 1.10, 700)},
    "vbi_first": {"vbi": (0.80, 0.0, 0.10, 215, 0.05, 0.25, 500), "vba": (0.70, 0.003, 0.05, 150, 0.04, 0.12, 300),
                  "vbb": (0.60, 0.0, -0.20, 60, 0.02, 0.30, 900), "vca": (1.45, 0.0, 0.30, 100, 0.9, 1.10, 700)},
}
# dips of (dp, dn) while waiting: (V, ns) each
DIPS = {"dn_lower": ((1.20, 300), (1.10, 700)), "dp_lower": ((1.05, 800), (1.30, 200))}


def settle_by_hand(op, e, d, span, *_):
    return span * (1 - (0.01 * abs(op) - abs(e)) / abs(d))


def peak(at, height, base):
    return [(at - 0.5, base), (at, height), (at + 0.5, base)]


def write_lines(folder, case, dips):
    time = np.arange(2 * END + 1) * 0.5 * NS
    lines, ops = {}, {}
    for line in LINES:
        op, e, d, span, level, top, at = CASES[case][line]
        # 1.6 V at 10 ns and 1.7 V at 1030 ns, outside the wait
        knots = [(0, 0.0), (10, 1.6), (20, level)] + peak(at, top, level)
        knots += [(1020, level), (1030, 1.7), (1040, op + e + d), (1040 + span, op + e), (END, op + e)]
        lines[line] = np.interp(time / NS, *zip(*knots))
        ops[line] = np.array([op])
    lines["viref"] = np.interp(time / NS, *zip(*([(0, 0.0), (10, 0.6), (20, 0.01)] + peak(400, 0.35, 0.01)
                                                  + [(1020, 0.01), (1040, 0.7), (END, 0.7)])))
    for name, (low, at) in zip(("dp", "dn"), dips):
        # drains fall to 1.0 V once biased, below every dip
        lines[name] = np.interp(time / NS, *zip(*([(0, 0.0), (20, 1.8)] + peak(at, low, 1.8)
                                                  + [(1020, 1.8), (1040, 1.0), (END, 1.0)])))
    write_table(folder / "lines.dat", "time", time, lines)
    write_table(folder / "lines_op.dat", "time", np.array([1e-12]), ops)


def write_tone(folder):
    """tone.dat: 11.4 dB from 1299 to 1320.5 ns (12 dB before, 10.9 dB after), the supply current
    of known levels."""
    time = fine_grid(END * NS, [(1300 * NS, 1320 * NS)], 5e-12, 0.5 * NS, margin=10 * NS)
    amplitude = np.where(time < 1299 * NS, load_amplitude(12.0), load_amplitude(11.4))
    amplitude[time > 1320.5 * NS] = load_amplitude(10.9)
    vout = tone(time, amplitude, 1270 * NS, phase=-0.4)
    vemf = tone(time, VEMF, 1270 * NS)
    knots = [(0, 0.0), (10, 5e-3), (20, 0.5e-3)] + peak(600, 2.0e-3, 0.5e-3)
    knots += [(1020, 0.5e-3), (1040, 40e-3), (1270, 40e-3), (1271, 40.5e-3), (END, 40.5e-3)]
    idd = np.interp(time / NS, *zip(*knots))
    for at, step in ((1005, 0.1e-3), (1015, -0.1e-3), (1245, 0.2e-3), (1255, -0.2e-3)):
        idd[np.argmin(abs(time - at * NS))] += step
    write_table(folder / "tone.dat", "time", time, {"vout": vout, "vemf": vemf, "idd": idd})


def late_folder(folder, case="vca_last", dips="dn_lower", ac_db=11.6):
    write_lines(folder, case, DIPS[dips])
    write_tone(folder)
    write_ac(folder, ac_db)
    return folder


@pytest.mark.parametrize("case", CASES)
def test_settling_after_iref(tmp_path, case):
    # time each line's settling
    values = post_late_iref.figures(late_folder(tmp_path, case))
    expected = {line: settle_by_hand(*CASES[case][line]) for line in LINES}
    print(case, {line: round(values[f"settle_{line}_ns"], 4) for line in LINES}, "by hand", expected)
    for line in LINES:
        assert values[f"settle_{line}_ns"] == pytest.approx(expected[line], abs=1e-6)
        assert values[f"{line}_op_v"] == CASES[case][line][0]
    assert values["settle_max_ns"] == pytest.approx(max(expected.values()), abs=1e-6)


@pytest.mark.parametrize("dips", DIPS)
def test_levels_while_iref_absent(tmp_path, dips):
    # read levels while waiting
    values = post_late_iref.figures(late_folder(tmp_path, dips=dips))
    print(dips, {k: v for k, v in values.items() if "wait" in k})
    for line in LINES:
        assert values[f"{line}_wait_max_v"] == pytest.approx(CASES["vca_last"][line][5], abs=1e-12)
    assert values["iref_wait_max_v"] == pytest.approx(0.35, abs=1e-12)
    assert values["drain_wait_min_v"] == pytest.approx(min(low for low, _ in DIPS[dips]), abs=1e-12)
    assert values["idd_wait_max_ma"] == pytest.approx(2.0, abs=1e-9)
    assert values["idd_wait_end_ma"] == pytest.approx(0.5, abs=1e-9)


def test_idle_current_and_tone(tmp_path):
    # read idle current, tone
    values = post_late_iref.figures(late_folder(tmp_path))
    print({k: values[k] for k in ("idd_hi_ma", "gain_hi_db", "pout_hi_dbm", "gain_ac_db", "dgain_ac_db")})
    assert values["idd_hi_ma"] == pytest.approx(40.0, abs=1e-9)
    assert values["gain_hi_db"] == pytest.approx(11.4, abs=1e-3)
    assert values["pout_hi_dbm"] == pytest.approx(10 * math.log10(load_amplitude(11.4) ** 2 / 100 / 1e-3), abs=1e-3)
    assert values["gain_ac_db"] == pytest.approx(11.6, abs=1e-9)
    assert values["dgain_ac_db"] == pytest.approx(0.2, abs=1e-3)


def test_ac_gain_below_tran(tmp_path):
    # compare lower AC gain
    values = post_late_iref.figures(late_folder(tmp_path, ac_db=11.1))
    assert values["dgain_ac_db"] == pytest.approx(0.3, abs=1e-3)


def test_ac_point_within_1e_6_of_4g5(tmp_path):
    # bound AC point's frequency
    late_folder(tmp_path)
    write_ac(tmp_path, 11.6, F0 * (1 + 2e-7))
    assert post_late_iref.figures(tmp_path)["gain_ac_db"] == pytest.approx(11.6, abs=1e-9)
    write_ac(tmp_path, 11.6, F0 * (1 + 2e-6))
    with pytest.raises(MeasureError, match=r"ac\.dat: expected one point at 4\.5e\+09 Hz"):
        post_late_iref.figures(tmp_path)


def test_main_prints_figures(tmp_path):
    # run script as signoff
    status, lines = run_post(late_folder(tmp_path), "post_late_iref.py")
    values = figures_of(lines)
    print("\n".join(lines))
    assert status == 0 and len(values) == 22
    assert values["settle_max_ns"] == pytest.approx(190.333, abs=1e-3)
    assert values["drain_wait_min_v"] == pytest.approx(1.1, abs=1e-6)


@pytest.mark.parametrize("name", ["lines.dat", "lines_op.dat", "tone.dat", "ac.dat"])
def test_main_missing_table_fails(tmp_path, capsys, monkeypatch, name):
    # remove one table
    (late_folder(tmp_path) / name).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post_late_iref.main() == 1
    out = capsys.readouterr().out.splitlines()
    print(out)
    assert len(out) == 1 and out[0].startswith("ERROR: post_late_iref: ")
    assert out[0].endswith(f"{name}: file not found")


@pytest.mark.parametrize("name, how, vector", [
    ("lines.dat", "cut_row", None),
    ("lines.dat", "drop", "dn"),
    ("lines_op.dat", "text", "vbb"),
    ("tone.dat", "drop", "idd"),
    ("tone.dat", "cut_end", None),
    ("ac.dat", "text", "vemf"),
])
def test_garbled_table_fails(tmp_path, name, how, vector):
    # garble one table
    late_folder(tmp_path)
    message = garble(tmp_path / name, how, vector)
    assert (tmp_path / name).is_file()
    print(f"{name} {how}: expecting {message}")
    with pytest.raises(WrdataError, match=message):
        post_late_iref.figures(tmp_path)


def test_sparse_wait_fails(tmp_path):
    # refuse sparse wait window
    late_folder(tmp_path)
    time = np.arange(0, 1333e-9, 600e-9)
    write_table(tmp_path / "tone.dat", "time", time, {"vout": 0 * time, "vemf": 0 * time, "idd": 0 * time + 0.04})
    with pytest.raises(MeasureError, match="idd: fewer than two points from 20 to 1020 ns"):
        post_late_iref.figures(tmp_path)


def test_ac_vector_read_as_real_fails(tmp_path):
    # drop vemf's imaginary column
    late_folder(tmp_path)
    garble(tmp_path / "ac.dat", "drop", "vemf")
    with pytest.raises(MeasureError, match=r"ac\.dat: 'vemf' has one column; an AC vector has two"):
        post_late_iref.figures(tmp_path)
