"""benches/post_pkg.py on ringings of known decay

The deck runs one bond a run (the rows set lbond) and writes pkg_hi.dat and pkg_lo.dat;
the script reads those two and knows nothing of the bond.  Each node of each file rings
at 2 GHz from the kick at 200 ns, A exp(-s / tau) sin(w s), on 10 ps steps.  The late
window starts 43 ns (86 whole cycles, 4300 steps) after the early one, so it holds the
early window's samples times exp(-43 ns / tau): the envelope ratio is r exactly when
tau = 43 ns / ln(1 / r).  The early envelope is the RMS of the ringing over 201 to 216 ns,
A / sqrt 2 x sqrt(tau / 2L (exp(-2 ns / tau) - exp(-32 ns / tau))) with L = 15 ns, within
about 1 % (the cubic trend and the sine's own weight are left out).  The worst ratio is
taken over the nodes of a range, then over the two ranges: one case has the high range
the worse, the other the low range, and the worst node is at a different place in each
file.  In each file the loudest node late is another node than the one of the worst
ratio (a larger ringing that decays more), so the two figures are read apart.
"""

import math

import numpy as np
import pytest

from measure.rf import MeasureError
from measure.wrdata import WrdataError
from wrtable import NS, figures_of, garble, run_post, write_table

import post_pkg

NODES = ("rfout", "vdd", "vssi", "vsso", "vca")
LEVELS = {"rfout": 0.0, "vdd": 1.8, "vssi": 0.0, "vsso": 0.0, "vca": 1.45}
F_MODE = 2e9
AMPLITUDE = 2e-3
TIME = np.concatenate([np.arange(199) * NS, 199 * NS + np.arange(6101) * 10e-12])
# (ratio, amplitude) of each node, in NODES order, of each range
CASES = {
    "hi_worse": {
        "hi": ((1.0e-4, 2e-3), (4e-4, 2e-3), (2e-4, 2e-3), (1.9e-3, 2e-3), (1.2e-3, 20e-3)),
        "lo": ((5e-4, 2e-3), (1.2e-3, 2e-3), (6e-4, 30e-3), (3e-4, 2e-3), (1e-4, 2e-3)),
    },
    "lo_worse": {
        "hi": ((2.5e-3, 2e-3), (1e-4, 2e-3), (1e-4, 2e-3), (2.0e-3, 10e-3), (1e-4, 2e-3)),
        "lo": ((1e-4, 2e-3), (2e-3, 25e-3), (1e-4, 2e-3), (1e-4, 2e-3), (3.1e-3, 2e-3)),
    },
}
RANGES = ("hi", "lo")


def ringing(ratio, amplitude=AMPLITUDE):
    s = TIME - 200 * NS
    tau = 43 * NS / math.log(1 / ratio) if ratio < 1 else math.inf
    return np.where(s >= 0, amplitude * np.exp(-s / tau) * np.sin(2 * math.pi * F_MODE * s + 0.4), 0.0)


def early_envelope(ratio, amplitude=AMPLITUDE):
    if ratio >= 1:
        return amplitude / math.sqrt(2)
    tau = 43 / math.log(1 / ratio)
    return amplitude / math.sqrt(2) * math.sqrt(tau / 30 * (math.exp(-2 / tau) - math.exp(-32 / tau)))


def write_case(folder, label, nodes, time=TIME, name=None):
    """pkg_LABEL.dat (or name) with nodes = ((ratio, amplitude), ...) in NODES order"""
    vectors = {node: LEVELS[node] + ringing(r, a) for node, (r, a) in zip(NODES, nodes)}
    if time is not TIME:
        vectors = {node: np.interp(time, TIME, v) for node, v in vectors.items()}
    return write_table(folder / (name or f"pkg_{label}.dat"), "time", time, vectors)


def pkg_folder(folder, case="hi_worse"):
    for label in RANGES:
        write_case(folder, label, CASES[case][label])
    return folder


def expected(case, chosen=NODES):
    """The figures by hand: worst ratio and loudest late envelope of each range, worst range"""
    values = {}
    for label in RANGES:
        nodes = [pair for node, pair in zip(NODES, CASES[case][label]) if node in chosen]
        values[f"env_ratio_{label}"] = max(r for r, _ in nodes)
        values[f"env_late_{label}_uv"] = max(r * early_envelope(r, a) for r, a in nodes) * 1e6
    values["env_ratio"] = max(values[f"env_ratio_{label}"] for label in RANGES)
    return values


@pytest.mark.parametrize("case", CASES)
def test_worst_over_nodes_and_ranges(tmp_path, case):
    # worst node of each range, worst range
    values = post_pkg.pkg_figures(pkg_folder(tmp_path, case), NODES)
    print(case, {k: f"{v:.4g}" for k, v in values.items()})
    hand = expected(case)
    assert set(values) == set(hand)
    for label in RANGES:
        assert values[f"env_ratio_{label}"] == pytest.approx(hand[f"env_ratio_{label}"], rel=1e-8)
        assert values[f"env_late_{label}_uv"] == pytest.approx(hand[f"env_late_{label}_uv"], rel=0.005)
    assert values["env_ratio"] == pytest.approx(hand["env_ratio"], rel=1e-8)
    # the case's order: which range is the worse
    worse, better = ("hi", "lo") if case == "hi_worse" else ("lo", "hi")
    assert values["env_ratio"] == values[f"env_ratio_{worse}"] > values[f"env_ratio_{better}"]


@pytest.mark.parametrize("case", CASES)
def test_loudest_late_node_is_not_the_worst_ratio(case):
    # the cases keep the two figures apart
    for label in RANGES:
        nodes = CASES[case][label]
        worst_ratio = max(range(len(nodes)), key=lambda k: nodes[k][0])
        loudest = max(range(len(nodes)), key=lambda k: nodes[k][0] * early_envelope(*nodes[k]))
        assert worst_ratio != loudest


def test_quiet_node_judged_against_floor(tmp_path):
    # judge quiet node against floor
    amplitude = 0.4e-6 * math.sqrt(2)
    write_case(tmp_path, "hi", [(1e-3, AMPLITUDE)] * 4 + [(1.0, amplitude)])
    ratio, loudest = post_pkg.case_figures(tmp_path, "hi", NODES)
    print(f"ratio {ratio:.5f}, loudest late {loudest * 1e6:.4f} uV")
    assert ratio == pytest.approx(0.4, rel=0.01)
    assert loudest == pytest.approx(1e-3 * early_envelope(1e-3), rel=0.005)


def test_coarse_steps_fail(tmp_path):
    # refuse coarse steps
    time = np.concatenate([np.arange(199) * NS, 199 * NS + np.arange(2034) * 30e-12])
    write_case(tmp_path, "lo", [(1e-3, AMPLITUDE)] * 5, time=time)
    with pytest.raises(MeasureError, match="pkg_lo rfout: a time step of 3e-11 s in the window is over 2.5e-11 s"):
        post_pkg.case_figures(tmp_path, "lo", NODES)


@pytest.mark.parametrize("case", CASES)
def test_main_prints_figures(tmp_path, case):
    # run script as signoff
    status, lines = run_post(pkg_folder(tmp_path, case), "post_pkg.py")
    values = figures_of(lines)
    print("\n".join(lines))
    assert status == 0 and len(lines) == 5
    hand = expected(case)
    assert values == pytest.approx(hand, rel=0.005)
    for name in ("env_ratio_hi", "env_ratio_lo", "env_ratio"):
        assert values[name] == pytest.approx(hand[name], rel=1e-5)


def test_main_nodes_argument(tmp_path):
    # judge only vdd and vssi
    pkg_folder(tmp_path, "lo_worse")
    status, lines = run_post(tmp_path, "post_pkg.py", "--nodes", "vdd", "vssi")
    values = figures_of(lines)
    print("\n".join(lines))
    assert status == 0 and len(lines) == 5
    hand = expected("lo_worse", ("vdd", "vssi"))
    assert hand["env_ratio_hi"] == 1e-4 and hand["env_ratio_lo"] == 2e-3
    assert values == pytest.approx(hand, rel=0.005)
    assert values["env_ratio"] == pytest.approx(2e-3, rel=1e-5)


@pytest.mark.parametrize("label", RANGES)
def test_main_missing_case_fails(tmp_path, capsys, monkeypatch, label):
    # remove one range's file
    (pkg_folder(tmp_path) / f"pkg_{label}.dat").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["post_pkg.py"])
    assert post_pkg.main() == 1
    out = capsys.readouterr().out.splitlines()
    print(out)
    assert len(out) == 1 and out[0].startswith("ERROR: post_pkg: ")
    assert out[0].endswith(f"pkg_{label}.dat: file not found")


def test_files_named_by_bond_are_not_read(tmp_path):
    # files of a deck that wrote a file a bond: no pkg_hi.dat
    for label in RANGES:
        write_case(tmp_path, label, CASES["hi_worse"][label], name=f"pkg_{label}_1n0.dat")
    status, lines = run_post(tmp_path, "post_pkg.py")
    print(lines)
    assert status == 1 and len(lines) == 1
    assert lines[0].startswith("ERROR: post_pkg: ") and lines[0].endswith("pkg_hi.dat: file not found")


@pytest.mark.parametrize("label, how, vector", [
    ("hi", "cut_row", None), ("lo", "cut_row", None), ("hi", "cut_end", None), ("lo", "cut_end", None),
    ("lo", "text", "vsso"), ("hi", "text", "rfout"), ("hi", "remove", "vca"), ("lo", "remove", "vdd"),
])
def test_garbled_case_fails(tmp_path, label, how, vector):
    # garble one range's file
    pkg_folder(tmp_path)
    path = tmp_path / f"pkg_{label}.dat"
    message = garble(path, how, vector)
    assert path.is_file()
    print(f"{label} {how}: expecting {message}")
    with pytest.raises(WrdataError, match=message):
        post_pkg.pkg_figures(tmp_path, NODES)
