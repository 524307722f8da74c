"""Tests of the insertion-loss code, the Z-parameter extraction and bench balun"""

import math

import numpy as np
import pytest

from benches import balun
from conftest import CASES
from model.insertion_loss import InsertionLossError, eta_max, il_min, il_min_db, loss_factor
from model.zparams import ZParamError, extract, windings

W0 = 2 * math.pi * 4.5e9

# The specification's windings: Lp, Ls in nH, Qp, Qs, k
SEGMENTED = (0.46, 0.45, 10.44, 11.13, 0.72)
PLAIN = (0.66, 0.55, 10.87, 11.73, 0.49)

# The synthetic pair of tests/cases/zpair.inc: L1, L2 in nH, Q1, Q2, k
PAIR = (1.3, 0.8, 6.0, 17.0, 0.35)


def check_windings(pair, expected, what):
    l1, l2, q1, q2, k = expected
    got = (pair.l1 * 1e9, pair.l2 * 1e9, pair.q1, pair.q2, pair.k)
    print(f"{what}: L1 {got[0]:.6f} nH, L2 {got[1]:.6f} nH, Q1 {got[2]:.5f}, Q2 {got[3]:.5f}, k {got[4]:.6f}")
    for name, value, target in zip(("L1", "L2", "Q1", "Q2", "k"), got, expected):
        assert value == pytest.approx(target, rel=1e-4), f"{what}: {name} {value!r}, expected {target!r}"


def pair_file(spice, deck):
    name = deck.replace(".cir", ".s2p")
    return spice(deck, [name]) / name


# ---- insertion loss ----

@pytest.mark.parametrize("name, windings_, expected", [
    ("segmented", SEGMENTED, 1.1161),
    ("plain", PLAIN, 1.5614),
])
def test_il_min_of_the_specification(name, windings_, expected):
    _, _, qp, qs, k = windings_
    loss = il_min_db(k, qp, qs)
    print(f"IL_min {name}: k {k}, Qp {qp}, Qs {qs}: {loss:.5f} dB, expected {expected} dB")
    assert abs(loss - expected) < 3e-4


def test_il_min_known_answers():
    """k^2 Qp Qs = 8 gives x = 1/8, sqrt(x^2 + x) = 3/8, IL_min = 1 + 2 (1/8 + 3/8) = 2;
    k^2 Qp Qs = 3 gives x = 1/3, sqrt(x^2 + x) = 2/3, IL_min = 3."""
    for k, qp, qs, expected in [(0.5, 4.0, 8.0, 2.0), (0.5, 8.0, 4.0, 2.0), (1.0, 1.0, 3.0, 3.0), (0.5, 2.0, 6.0, 3.0)]:
        print(f"IL_min at k {k}, Qp {qp}, Qs {qs}: {il_min(k, qp, qs):.12f}, expected {expected}")
        assert loss_factor(k, qp, qs) == pytest.approx(1 / (k * k * qp * qs), rel=1e-15)
        assert il_min(k, qp, qs) == pytest.approx(expected, rel=1e-12)
        assert il_min_db(k, qp, qs) == pytest.approx(10 * math.log10(expected), rel=1e-12)


def test_eta_max_both_forms():
    """Equation (6): 1 + 2(x - sqrt(x^2 + x)) = 1/(1 + 2(x + sqrt(x^2 + x)))"""
    for x in (1e-3, 0.0166, 0.125, 1.0, 40.0):
        direct = 1 + 2 * (x - math.sqrt(x * x + x))
        print(f"eta_max at x {x}: {eta_max(x):.12g}, other form {direct:.12g}")
        assert eta_max(x) == pytest.approx(direct, rel=1e-9)


def test_il_min_falls_with_k_and_q():
    print("IL_min at k 0.72 against 0.49, and at Qp 12 against 10.44")
    assert il_min_db(0.72, 10.44, 11.13) < il_min_db(0.49, 10.44, 11.13)
    assert il_min_db(0.72, 12.0, 11.13) < il_min_db(0.72, 10.44, 11.13)


@pytest.mark.parametrize("k, qp, qs", [
    (0.0, 10.0, 10.0), (1.2, 10.0, 10.0), (-0.5, 10.0, 10.0), (0.7, -10.0, 10.0),
    (0.7, 10.0, 0.0), (0.7, float("nan"), 10.0), (0.7, 10.0, float("inf")), ("k", 10.0, 10.0),
])
def test_il_min_refuses(k, qp, qs):
    print(f"IL_min of k {k!r}, Qp {qp!r}, Qs {qs!r} must be refused")
    with pytest.raises(InsertionLossError):
        il_min_db(k, qp, qs)


# ---- Z-parameter extraction on known matrices ----

def pair_z(l1, l2, q1, q2, k):
    """Z of a lossy coupled pair at 4.5 GHz (L in henry)"""
    m = k * math.sqrt(l1 * l2)
    return np.array([[W0 * l1 / q1 + 1j * W0 * l1, 1j * W0 * m],
                     [1j * W0 * m, W0 * l2 / q2 + 1j * W0 * l2]])


def test_windings_of_a_known_matrix():
    """Exact figures back; a factor of 2 in L or Im and Re exchanged in Q would miss by far more than 1e-4."""
    check_windings(windings(pair_z(1.3e-9, 0.8e-9, 6.0, 17.0, 0.35)), PAIR, "known Z")


@pytest.mark.parametrize("change, message", [
    (lambda z: z * np.array([[-1, 1], [1, 1]]).conj(), "not inductive"),
    (lambda z: z - np.array([[z[0, 0].real, 0], [0, 0]]), "no loss"),
    (lambda z: z * np.array([[1, -1], [-1, 1]]), "reversed winding"),
    (lambda z: z * np.array([[1, 3], [3, 1]]), "0 < k < 1"),
    (lambda z: z + np.array([[0, 0.1j], [0, 0]]), "reciprocal"),
    (lambda z: z + np.array([[0, 0], [0, np.nan]]), "nan"),
])
def test_windings_refuse(change, message):
    z = change(pair_z(1.3e-9, 0.8e-9, 6.0, 17.0, 0.35))
    print(f"Z {z.tolist()} must be refused ({message})")
    with pytest.raises(ZParamError, match=message):
        windings(z)


def test_capacitive_winding_refused():
    z = pair_z(1.3e-9, 0.8e-9, 6.0, 17.0, 0.35)
    z[1, 1] = z[1, 1].real - 1j * abs(z[1, 1].imag)
    print(f"Z22 = {z[1, 1]:.4f} ohm (capacitive) must be refused")
    with pytest.raises(ZParamError, match="winding 2 is not inductive"):
        windings(z)


# ---- the synthetic pair through ngspice ----

def test_synthetic_pair(spice):
    check_windings(extract(pair_file(spice, "zpair.cir")), PAIR, "zpair.cir")


def test_synthetic_pair_ports_swapped(spice):
    """Port 1 on winding 2: L1/Q1 and L2/Q2 exchange, k stays."""
    l1, l2, q1, q2, k = PAIR
    check_windings(extract(pair_file(spice, "zpair_swap.cir")), (l2, l1, q2, q1, k), "zpair_swap.cir")


def test_spot_point_first_middle_or_last(spice, tmp_path):
    """The 4.5 GHz row is taken wherever it stands; the rows beside it differ from it."""
    lines = pair_file(spice, "zpair.cir").read_text().splitlines(keepends=True)
    rows = [i for i, line in enumerate(lines) if line.strip() and line.lstrip()[0].isdigit()]
    assert [lines[i].split()[0] for i in rows] == ["4.000000e+09", "4.500000e+09", "5.000000e+09"]
    assert lines[rows[0]].split()[1:] != lines[rows[1]].split()[1:] != lines[rows[2]].split()[1:]
    for label, dropped in [("first", rows[0]), ("last", rows[2])]:
        path = tmp_path / f"zpair_{label}.s2p"
        path.write_text("".join(line for i, line in enumerate(lines) if i != dropped))
        print(f"4.5 GHz as the {label} row: {path}")
        check_windings(extract(path), PAIR, f"4.5 GHz {label}")
    path = tmp_path / "zpair_no_spot.s2p"
    path.write_text("".join(line for i, line in enumerate(lines) if i != rows[1]))
    with pytest.raises(ZParamError, match="no point at exactly 4.5e"):
        extract(path)


def test_no_point_at_4g5_refused(spice):
    """Swept at 4.505 GHz: refused, not taken as 4.5 GHz or interpolated."""
    path = pair_file(spice, "zpair_4g505.cir")
    print(f"extracting {path}: must be refused")
    with pytest.raises(ZParamError, match="no point at exactly 4.5e"):
        extract(path)


# ---- files that must fail ----

@pytest.mark.parametrize("name, message", [
    ("zpair_cut_row.s2p", "3 fields; a two-port row has 9"),
    ("zpair_text_field.s2p", "'7.76x627e-01' is not a number"),
    ("zpair_no_option.s2p", "data before the option line"),
    ("zpair_nan_field.s2p", "'nan' is not finite"),
    ("zpair_repeated_row.s2p", "does not increase"),
])
def test_garbled_touchstone_refused(name, message):
    print(f"extracting tests/cases/{name}: must be refused")
    with pytest.raises(ZParamError, match=message):
        extract(CASES / name)


def test_missing_file_refused(tmp_path):
    path = tmp_path / "absent.s2p"
    print(f"extracting {path}: must be refused")
    with pytest.raises(ZParamError, match="no such file"):
        extract(path)


def test_other_port_count_refused():
    print("extracting tests/cases/sp_nan_field.dat, not a .s2p file: must be refused")
    with pytest.raises(ZParamError, match="named .s2p"):
        extract(CASES / "sp_nan_field.dat")


# ---- bench balun ----

def test_bench_figures(tmp_path):
    """Both netlists through ngspice at exactly 4.5 GHz: the specification's k and Q within 1e-4."""
    values = balun.figures(str(tmp_path))
    print({name: round(value, 6) for name, value in values.items()})
    assert abs(values["il_seg_db"] - 1.1161) < 3e-4
    assert abs(values["il_plain_db"] - 1.5614) < 3e-4
    for name, expected in [("seg", SEGMENTED), ("plain", PLAIN)]:
        lp, ls, qp, qs, k = expected
        for figure, target in [(f"lp_{name}_nh", lp), (f"ls_{name}_nh", ls), (f"qp_{name}", qp),
                               (f"qs_{name}", qs), (f"k_{name}", k)]:
            assert values[figure] == pytest.approx(target, rel=1e-4), figure
        assert values[f"il_{name}_netlist_db"] == pytest.approx(values[f"il_{name}_db"], abs=1e-4)


def test_bench_fails_on_a_failed_run(tmp_path, monkeypatch, capsys):
    """A netlist that ngspice cannot read: exit 1 and an ERROR line, no figure."""
    # the plain winding's deck, its netlist swapped for one that does not exist
    text = open(balun.DECKS["plain"]).read()
    assert ".include balun/balun_plain.sp\n" in text
    decks = tmp_path / "decks"
    decks.mkdir()
    (decks / "balun_plain_z.sp").write_text(
        text.replace(".include balun/balun_plain.sp\n", f".include {tmp_path / 'absent.sp'}\n"))
    monkeypatch.setitem(balun.DECKS, "plain", str(decks / "balun_plain_z.sp"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status = balun.main()
    out = capsys.readouterr().out
    print(out)
    assert status == 1
    assert out.startswith("ERROR: balun:") and " = " not in out
