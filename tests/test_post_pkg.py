"""benches/post_pkg.py on ringings of known decay

Each node of each case file rings at 2 GHz from the kick at 200 ns, A exp(-s / tau)
sin(w s), on 10 ps steps.  The late window starts 43 ns (86 whole cycles, 4300 steps)
after the early one, so it holds the early window's samples times exp(-43 ns / tau): the
envelope ratio is r exactly when tau = 43 ns / ln(1 / r).  The early envelope is the RMS
of the ringing over 201 to 216 ns, A / sqrt 2 x sqrt(tau / 2L (exp(-2 ns / tau) -
exp(-32 ns / tau))) with L = 15 ns, within about 1 % (the cubic trend and the sine's own
weight are left out).  The worst ratio is taken over nodes, over ranges and over bonds,
each with the worst at several places.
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
BONDS = ("0n5", "1n0", "2n0")
F_MODE = 2e9
AMPLITUDE = 2e-3
TIME = np.concatenate([np.arange(199) * NS, 199 * NS + np.arange(6101) * 10e-12])
# ratio of each node (in NODES order) of each range and bond; the worst moves about
RATIOS = {
    "worst_at_0n5": {
        ("hi", "0n5"): (1.9e-3, 4e-4, 2e-4, 1e-3, 3e-4), ("lo", "0n5"): (5e-4, 1.2e-3, 2e-4, 3e-4, 1e-4),
        ("hi", "1n0"): (1e-4, 2e-4, 3e-4, 4.6e-4, 1e-4), ("lo", "1n0"): (2e-4, 1e-4, 3e-4, 2e-4, 6e-4),
        ("hi", "2n0"): (3e-5, 5e-5, 1.2e-4, 4e-5, 2e-5), ("lo", "2n0"): (1.0e-4, 3e-5, 2e-5, 4e-5, 5e-5),
    },
    "worst_at_2n0": {
        ("hi", "0n5"): (1e-4, 2e-4, 3e-4, 1e-4, 1.5e-4), ("lo", "0n5"): (2e-4, 1e-4, 4e-4, 2e-4, 1e-4),
        ("hi", "1n0"): (9e-4, 5e-4, 1e-4, 1e-4, 2e-4), ("lo", "1n0"): (1e-4, 1.3e-3, 1e-4, 1e-4, 1e-4),
        ("hi", "2n0"): (1e-4, 1e-4, 1e-4, 2.5e-3, 1e-4), ("lo", "2n0"): (1e-4, 1e-4, 3.1e-3, 1e-4, 1e-4),
    },
}


def ringing(ratio, amplitude=AMPLITUDE):
    s = TIME - 200 * NS
    tau = 43 * NS / math.log(1 / ratio) if ratio < 1 else math.inf
    return np.where(s >= 0, amplitude * np.exp(-s / tau) * np.sin(2 * math.pi * F_MODE * s + 0.4), 0.0)


def early_envelope(ratio, amplitude=AMPLITUDE):
    if ratio >= 1:
        return amplitude / math.sqrt(2)
    tau = 43 / math.log(1 / ratio)
    return amplitude / math.sqrt(2) * math.sqrt(tau / 30 * (math.exp(-2 / tau) - math.exp(-32 / tau)))


def write_case(folder, label, bond, ratios, amplitudes=None, time=TIME):
    amplitudes = amplitudes or [AMPLITUDE] * len(NODES)
    vectors = {node: LEVELS[node] + ringing(r, a) for node, r, a in zip(NODES, ratios, amplitudes)}
    if time is not TIME:
        vectors = {node: np.interp(time, TIME, v) for node, v in vectors.items()}
    write_table(folder / f"pkg_{label}_{bond}.dat", "time", time, vectors)


def pkg_folder(folder, case="worst_at_0n5"):
    for (label, bond), ratios in RATIOS[case].items():
        write_case(folder, label, bond, ratios)
    return folder


@pytest.mark.parametrize("case", RATIOS)
def test_worst_over_nodes_ranges_and_bonds(tmp_path, case):
    # take worst each level
    values = post_pkg.pkg_figures(pkg_folder(tmp_path, case), BONDS, NODES)
    table = RATIOS[case]
    print(case, {k: f"{v:.4g}" for k, v in values.items()})
    for (label, bond), ratios in table.items():
        assert values[f"env_ratio_{label}_{bond}"] == pytest.approx(max(ratios), rel=1e-8)
        assert values[f"env_late_{label}_{bond}_uv"] == pytest.approx(
            max(r * early_envelope(r) for r in ratios) * 1e6, rel=0.005)
    for bond in BONDS:
        assert values[f"env_ratio_{bond}"] == pytest.approx(max(max(table[(label, bond)]) for label in ("hi", "lo")),
                                                            rel=1e-6)
    assert values["env_ratio_max"] == pytest.approx(max(max(r) for r in table.values()), rel=1e-6)


def test_quiet_node_judged_against_floor(tmp_path):
    # judge quiet node against floor
    amplitude = 0.4e-6 * math.sqrt(2)
    write_case(tmp_path, "hi", "1n0", (1e-3, 1e-3, 1e-3, 1e-3, 1.0), [AMPLITUDE] * 4 + [amplitude])
    ratio, loudest = post_pkg.case_figures(tmp_path, "hi", "1n0", NODES)
    print(f"ratio {ratio:.5f}, loudest late {loudest * 1e6:.4f} uV")
    assert ratio == pytest.approx(0.4, rel=0.01)
    assert loudest == pytest.approx(1e-3 * early_envelope(1e-3), rel=0.005)


def test_coarse_steps_fail(tmp_path):
    # refuse coarse steps
    time = np.concatenate([np.arange(199) * NS, 199 * NS + np.arange(2034) * 30e-12])
    write_case(tmp_path, "lo", "2n0", (1e-3,) * 5, time=time)
    with pytest.raises(MeasureError, match="pkg_lo_2n0 rfout: a time step of 3e-11 s in the window is over 2.5e-11 s"):
        post_pkg.case_figures(tmp_path, "lo", "2n0", NODES)


def test_main_prints_figures(tmp_path):
    # run script as signoff
    status, lines = run_post(pkg_folder(tmp_path), "post_pkg.py")
    values = figures_of(lines)
    print("\n".join(lines))
    assert status == 0 and len(values) == 16
    assert values["env_ratio_0n5"] == pytest.approx(1.9e-3, rel=1e-5)
    assert values["env_ratio_max"] == pytest.approx(1.9e-3, rel=1e-5)


def test_main_bonds_and_nodes_arguments(tmp_path):
    # pass bonds and nodes
    pkg_folder(tmp_path)
    status, lines = run_post(tmp_path, "post_pkg.py", "--bonds", "1n0", "--nodes", "vdd", "vssi")
    values = figures_of(lines)
    print("\n".join(lines))
    assert status == 0 and len(values) == 6
    assert values["env_ratio_hi_1n0"] == pytest.approx(3e-4, rel=1e-5)
    assert values["env_ratio_max"] == pytest.approx(3e-4, rel=1e-5)


def test_main_missing_case_fails(tmp_path, capsys, monkeypatch):
    # remove pkg_lo_2n0.dat
    (pkg_folder(tmp_path) / "pkg_lo_2n0.dat").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["post_pkg.py"])
    assert post_pkg.main() == 1
    out = capsys.readouterr().out.splitlines()
    print(out)
    assert len(out) == 1 and out[0].startswith("ERROR: post_pkg: ")
    assert out[0].endswith("pkg_lo_2n0.dat: file not found")


@pytest.mark.parametrize("how, vector", [("cut_row", None), ("cut_end", None), ("text", "vsso"), ("remove", "vca")])
def test_garbled_case_fails(tmp_path, how, vector):
    # garble one case file
    write_case(tmp_path, "hi", "0n5", (1e-3,) * 5)
    message = garble(tmp_path / "pkg_hi_0n5.dat", how, vector)
    assert (tmp_path / "pkg_hi_0n5.dat").is_file()
    print(f"{how}: expecting {message}")
    with pytest.raises(WrdataError, match=message):
        post_pkg.case_figures(tmp_path, "hi", "0n5", NODES)
