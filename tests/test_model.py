"""Tests of the model's equations and of bench model's readers

Each equation is checked against a value worked by hand or by an independent route (the
balun against a direct solve of its impedance matrix); the input impedance is unlike the
source's (100 ohm differential), so a model that assumed a match would fail.
"""

import math
import os

import numpy as np
import pytest

from benches import model as bench
from measure.wrdata import WrdataError
from model import balun as bal
from model import compression as comp
from model import gain, imbalance, noise
from model.balun import ModelError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
F0 = 4.5e9
W0 = 2 * math.pi * F0


# ---- balun ----

def matrix_solve(b, f, r_load):
    """Primary impedance and efficiency by solving the coupled pair's two loop equations"""
    w = 2 * math.pi * f
    m = b.k * math.sqrt(b.Lp * b.Ls)
    z = np.array([[w * b.Lp / b.Qp + 1j * w * b.Lp, 1j * w * m],
                  [1j * w * m, w * b.Ls / b.Qs + 1j * w * b.Ls + r_load]])
    i1, i2 = np.linalg.solve(z, np.array([1.0, 0.0]))
    p_in = (1.0 * np.conj(i1)).real / 2
    p_load = abs(i2) ** 2 * r_load / 2
    return 1.0 / i1, p_load / p_in


def test_balun_reads_the_netlists_at_full_precision():
    seg = bal.read_balun(os.path.join(ROOT, "balun", "balun_seg.sp"))
    assert (seg.Lp, seg.Ls, seg.Qp, seg.Qs, seg.k, seg.f0) == (0.46e-9, 0.45e-9, 10.44, 11.13, 0.72, 4.5e9)
    plain = bal.read_balun(os.path.join(ROOT, "balun", "balun_plain.sp"))
    assert (plain.Lp, plain.Ls, plain.k) == (0.66e-9, 0.55e-9, 0.49)


@pytest.mark.parametrize("b", [bal.Balun(0.46e-9, 0.45e-9, 10.44, 11.13, 0.72, F0),
                               bal.Balun(0.45e-9, 0.46e-9, 11.13, 10.44, 0.72, F0),
                               bal.Balun(0.66e-9, 0.55e-9, 10.87, 11.73, 0.49, F0)])
def test_balun_closed_form_against_the_matrix(b):
    z, e = matrix_solve(b, F0, 50.0)
    assert abs(bal.Z_bal(b, F0) - z) < 1e-12 * abs(z)
    assert bal.eta(b, F0) == pytest.approx(e, rel=1e-12)


def test_balun_known_values_of_the_plan():
    # the plan's figures: eta 0.55 and R_P 59 ohm (segmented), 0.41 and 116 ohm (plain);
    # 2.67 pF and 1.885 pF resonate them (the plan rounds the second to 1.90)
    seg = bal.Balun(0.46e-9, 0.45e-9, 10.44, 11.13, 0.72, F0)
    plain = bal.Balun(0.66e-9, 0.55e-9, 10.87, 11.73, 0.49, F0)
    assert bal.eta(seg, F0) == pytest.approx(0.5466, abs=5e-4)
    assert bal.R_P(seg, F0) == pytest.approx(59.13, abs=0.05)
    assert bal.eta(plain, F0) == pytest.approx(0.4092, abs=5e-4)
    assert bal.R_P(plain, F0) == pytest.approx(115.9, abs=0.1)
    assert bal.C_res(seg, F0) == pytest.approx(2.67e-12, abs=0.01e-12)
    assert bal.C_res(plain, F0) == pytest.approx(1.885e-12, abs=0.005e-12)
    # at resonance the tank is R_P, real
    z = bal.Z_p(seg, F0, bal.C_res(seg, F0))
    assert z.real == pytest.approx(bal.R_P(seg, F0), rel=1e-12)
    assert abs(z.imag) < 1e-9


def test_balun_lossless_has_unit_efficiency():
    b = bal.Balun(1e-9, 1e-9, 1e12, 1e12, 0.9, F0)
    assert bal.eta(b, F0) == pytest.approx(1.0, abs=1e-9)


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


@pytest.mark.parametrize("text, words", [
    (".param f0 = 4.5e9\n.param lp = 0.46e-9 ls = 0.45e-9 qp = 10.44 qs = 11.13\n", "kps"),
    (".param f0 = 4.5e9\n.param lp = 0.46n ls = 0.45e-9 qp = 10.44 qs = 11.13 kps = 0.72\n", "plain number"),
    (".param f0 = 4.5e9 lp = 1e-9\n.param lp = 0.46e-9 ls = 0.45e-9 qp = 10.44 qs = 11.13 kps = 0.72\n", "twice"),
    (".param f0 = 4.5e9\n.param lp = 0.46e-9 ls = 0.45e-9 qp = 10.44 qs = 11.13 kps = 1.2\n", "between 0 and 1"),
    ("", "no .param"),
])
def test_balun_garbled_netlist_raises(tmp_path, text, words):
    with pytest.raises(ModelError, match=words):
        bal.read_balun(write(tmp_path, "b.sp", text))


def test_balun_missing_file_raises(tmp_path):
    with pytest.raises(ModelError):
        bal.read_balun(str(tmp_path / "none.sp"))


# ---- gain ----

def test_gain_by_hand_with_z_in_unlike_the_source():
    # Z_in 300 ohm into R_S 100: V_in = 0.75 V_s; V_g = 1.5 V_s; I = 0.075 V_s;
    # Y = 0.01 + 1/50 = 0.03 S, V_d = 2.5 V_s; P_L = 0.5 * 6.25 * 0.02 / 2 = 0.03125 |V_s|^2;
    # P_av = |V_s|^2 / 800: G_T = 25 (13.979 dB)
    g = gain.G_T(300.0, 2.0, 0.05, 0.01, 0.0, 50.0, 0.5, F0, 100.0)
    assert g == pytest.approx(25.0, rel=1e-12)
    assert gain.G_T_db(300.0, 2.0, 0.05, 0.01, 0.0, 50.0, 0.5, F0, 100.0) == pytest.approx(13.9794, abs=1e-4)
    # the source and input swapped: V_in = 0.25 V_s, nine times less power
    assert gain.G_T(100.0 / 3, 2.0, 0.05, 0.01, 0.0, 50.0, 0.5, F0, 100.0) == pytest.approx(25.0 / 9, rel=1e-12)


def test_gain_source_divides_through_complex_z_in():
    z_in = 137.0 - 44.0j
    assert gain.source_division(z_in, 100.0) == pytest.approx(z_in / (z_in + 100.0), rel=1e-15)
    # the ratio of two gains is the ratio of the divisions squared
    args = (2.3, 0.047 - 0.004j, 2.5e-4, 2.8e-12, 2.9 + 12.6j, 0.547, F0, 100.0)
    ratio = gain.G_T(z_in, *args) / gain.G_T(100.0, *args)
    assert ratio == pytest.approx(abs(2 * z_in / (z_in + 100.0)) ** 2, rel=1e-12)
    assert ratio == pytest.approx(82820 / 58105, rel=1e-9)   # |2 z|^2 / |z + 100|^2 by hand


def test_gain_reduces_to_the_plan_when_matched_and_resonant():
    seg = bal.Balun(0.46e-9, 0.45e-9, 10.44, 11.13, 0.72, F0)
    z, e = bal.Z_bal(seg, F0), bal.eta(seg, F0)
    g_m2, a_v1 = 0.1, 2.3   # a side's transconductance; y21 (differential) is half
    g = gain.G_T(100.0, a_v1, g_m2 / 2, 0.0, bal.C_res(seg, F0), z, e, F0, 100.0)
    plan = 100.0 / 4 * e * bal.R_P(seg, F0) * g_m2 ** 2 * a_v1 ** 2
    assert g == pytest.approx(plan, rel=1e-9)
    assert 10 * math.log10(g) == pytest.approx(16.3, abs=0.1)


def test_gain_output_conductance_lowers_the_gain():
    args = dict(Z_in=100.0, A_v1=2.0, y21=0.05, C=0.0, Z_bal=50.0, eta=0.5, f=F0)
    assert gain.G_T(g_22=0.01, **args) < gain.G_T(g_22=0.0, **args)
    with pytest.raises(ModelError):
        gain.G_T(g_22=0.0, **dict(args, eta=1.5))
    with pytest.raises(ModelError):
        gain.G_T(g_22=0.0, **dict(args, Z_in=-5.0))
    with pytest.raises(ModelError):
        gain.G_T(g_22=0.0, **dict(args, y21=float("nan")))


def test_tank_capacitance_from_y22():
    assert gain.C_tank(2.5e-4 + 1j * W0 * 2.8e-12, F0) == pytest.approx(2.8e-12, rel=1e-12)


def test_gain_error_in_both_orders():
    assert gain.gain_error(13.7, 13.5) == pytest.approx(0.2)
    assert gain.gain_error(13.5, 13.7) == pytest.approx(0.2)
    with pytest.raises(ModelError):
        gain.gain_error(float("nan"), 1.0)


# ---- compression ----

V_GS = np.linspace(-0.6, 0.8, 71)
V_D = np.linspace(0.5, 3.1, 53)


def stack(current):
    g, d = np.meshgrid(V_GS, V_D, indexing="ij")
    return comp.OutputStack(V_GS, V_D, current(g, d), 1.8)


def test_output_linear_stack_does_not_compress():
    s = stack(lambda g, d: 0.017 + 0.05 * g + 0.0 * d)
    i_1, v_sw = s.fundamental(0.3, 20.0)
    assert i_1 == pytest.approx(0.015, rel=1e-9)
    assert v_sw == pytest.approx(0.3, rel=1e-9)
    assert s.compression(0.3, 20.0) == pytest.approx(1.0, rel=1e-9)


def test_output_cubic_stack_compresses_by_three_quarters():
    # I = I0 + g v - a v^3: the fundamental is g V - 3/4 a V^3
    s = stack(lambda g, d: 0.017 + 0.05 * g - 0.04 * g ** 3 + 0.0 * d)
    i_1, _ = s.fundamental(0.4, 10.0)
    assert i_1.real == pytest.approx(0.05 * 0.4 - 0.75 * 0.04 * 0.4 ** 3, rel=1e-6)
    assert s.compression(0.4, 10.0) == pytest.approx(1 - 0.75 * 0.04 * 0.16 / 0.05, rel=1e-6)


def test_output_drain_knee_compresses_and_swing_follows_the_current():
    # the current falls linearly once the drain goes under a knee at 1.3 V
    def current(g, d):
        return (0.017 + 0.05 * g) * np.clip(1.0 - 2.0 * (1.3 - d), 0.0, 1.0)
    s = stack(current)
    free = stack(lambda g, d: 0.017 + 0.05 * g + 0.0 * d)
    small = s.compression(0.3, 10.0)      # 0.15 V swing: above the knee, linear
    large = s.compression(0.3, 40.0)      # 0.6 V swing: the drain reaches 1.2 V
    assert small == pytest.approx(1.0, abs=1e-3)
    assert large < 0.97
    assert free.compression(0.3, 40.0) == pytest.approx(1.0, rel=1e-9)
    i_1, v_sw = s.fundamental(0.3, 40.0)
    assert v_sw == pytest.approx(abs(i_1) * 40.0, rel=1e-6)


def test_output_table_refuses_drive_beyond_it():
    s = stack(lambda g, d: 0.017 + 0.05 * g + 0.0 * d)
    with pytest.raises(ModelError, match="gate swing"):
        s.fundamental(0.7, 1.0)
    with pytest.raises(ModelError, match="drain swing"):
        s.fundamental(0.5, 200.0)


def test_output_table_garbled_raises():
    with pytest.raises(ModelError):
        comp.OutputStack(V_GS, V_D, np.zeros((3, 3)), 1.8)
    bad = np.zeros((V_GS.size, V_D.size))
    bad[3, 4] = np.nan
    with pytest.raises(ModelError, match="nan"):
        comp.OutputStack(V_GS, V_D, bad, 1.8)
    with pytest.raises(ModelError, match="V_DD"):
        comp.OutputStack(V_GS, V_D, np.zeros((V_GS.size, V_D.size)), 3.5)


def test_available_power_and_emf_are_inverse():
    # 1 V peak differential behind 100 ohm: 1 / 800 W = 0.969 dBm
    assert comp.p_av_dbm(1.0) == pytest.approx(10 * math.log10(1.25), abs=1e-12)
    assert comp.v_emf_peak(comp.p_av_dbm(0.37)) == pytest.approx(0.37, rel=1e-12)


def test_p1db_interpolates_the_first_crossing():
    pin = np.arange(-20.0, 1.0, 1.0)
    drop = np.maximum(0.0, 0.25 * (pin + 12.0))     # 1 dB at pin = -8
    pout = pin + 12.0 - drop
    point, _ = comp.p1db(pin, pout, 12.0)
    assert point == pytest.approx(-8 + 12 - 1, abs=1e-12)
    # a curve whose gain comes back up: the first crossing counts, in either order
    drop2 = np.where(pin < -5, drop, 0.5)
    assert comp.p1db(pin, pin + 12 - drop2, 12.0)[0] == pytest.approx(3.0, abs=1e-12)
    drop3 = np.where(pin < -15, 0.0, np.where(pin < -10, 1.5, drop))
    # from 0 at -16 dBm to 1.5 dB at -15 dBm: two thirds of the way, -4 + 2/3 (-4.5 + 4)
    assert comp.p1db(pin, pin + 12 - drop3, 12.0)[0] == pytest.approx(-4 - 1 / 3, abs=1e-12)


def test_p1db_exact_swing_and_refusals():
    pin = np.array([-10.0, -9.0, -8.0])
    pout = np.array([2.0, 2.5, 2.8])          # drops 0, 0.5, 1.2 dB from 12 dB
    point, swing = comp.p1db(pin, pout, 12.0, [0.1, 0.2, 0.3])
    t = 0.5 / 0.7
    assert point == pytest.approx(2.5 + t * 0.3, rel=1e-12)
    assert swing == pytest.approx(0.2 + t * 0.1, rel=1e-12)
    with pytest.raises(ModelError, match="never falls"):
        comp.p1db(pin, pin + 12.0, 12.0)
    with pytest.raises(ModelError, match="already"):
        comp.p1db(pin, pin + 10.0, 12.0)


def test_compression_curve_ends_where_the_drive_leaves_the_table():
    s = stack(lambda g, d: 0.017 + 0.05 * g + 0.0 * d)
    # 1 V of EMF a step: the gate drive 0.45, 0.9 V; 0.9 V is beyond the table's 0.8 V
    pin = np.array([comp.p_av_dbm(0.5), comp.p_av_dbm(1.0), comp.p_av_dbm(2.0)])
    used, pout, _ = comp.compression_curve(pin, [0.0, 0.0, 0.0], 12.0, 1.0, 0.9, s, 1.0 + 0j)
    assert list(used) == list(pin[:2])
    with pytest.raises(ModelError, match="gate swing"):
        comp.compression_curve(pin[1:], [0.0, 0.0], 12.0, 2.0, 0.9, s, 1.0 + 0j)


def test_compression_curve_linear_stages_follow_the_gain():
    s = stack(lambda g, d: 0.017 + 0.05 * g + 0.0 * d)
    pin = np.array([-20.0, -10.0])
    used, pout, swing = comp.compression_curve(pin, [0.0, -0.5], 12.0, 1.4, 0.9, s, 40.0 + 0j)
    assert list(used) == [-20.0, -10.0]
    assert pout == pytest.approx([-8.0, 1.5], abs=1e-9)
    v_gate = 0.9 * 1.4 * comp.v_emf_peak(-20.0) / 2
    assert swing[0] == pytest.approx(0.05 * v_gate * 20.0, rel=1e-9)


# ---- imbalance ----

def test_imbalance_three_sigma_known_spread():
    # magnitudes 0.9, 1.0, 1.1 (sigma 0.1), phases -1, 0, +1 degree (sigma 1); two units a
    # side: 3 sqrt(2 / 2) = 3 sigmas
    y = np.array([0.9 * np.exp(-1j * np.radians(1)), 1.0, 1.1 * np.exp(1j * np.radians(1))])
    amp, phase = imbalance.three_sigma(y, 2)
    assert amp == pytest.approx(20 * math.log10(1.3), rel=1e-9)
    assert phase == pytest.approx(3.0, rel=1e-9)
    # the order of the samples does not matter
    amp2, phase2 = imbalance.three_sigma(y[::-1], 2)
    assert (amp2, phase2) == pytest.approx((amp, phase), rel=1e-12)
    # a hundred units a side: sqrt(50) times less
    assert imbalance.three_sigma(y, 100)[1] == pytest.approx(3.0 / math.sqrt(50), rel=1e-9)


def test_imbalance_refuses_too_few_or_bad_samples():
    with pytest.raises(ModelError):
        imbalance.three_sigma([1.0, 1.1], 100)
    with pytest.raises(ModelError):
        imbalance.three_sigma([1.0, 0.0, 1.1], 100)
    with pytest.raises(ModelError):
        imbalance.three_sigma([1.0, 1.2, 1.1], 0)


# ---- noise ----

NOISE_PRINT = """frequency = 4.500000e+09
inoise_spectrum = 9.360133e-09
onoise_r.xdut.xr.rbody = 3.000000e-11
onoise_r.xdut.xr.rhead = 0.000000e+00
onoise_r1 = 4.000000e-11
onoise_spectrum = 5.000000e-11
"""


def test_noise_floor_and_resistor_share(tmp_path):
    values = noise.read_print(write(tmp_path, "noise.txt", NOISE_PRINT))
    # (5e-11)^2 / 50 ohm = 5e-23 W/Hz = -193.01 dBm/Hz
    assert noise.floor_dbm_hz(values["onoise_spectrum"], 50.0) == pytest.approx(-193.0103, abs=1e-4)
    assert noise.share(values, noise.is_res_high_po) == pytest.approx(0.36, rel=1e-9)
    assert not noise.is_res_high_po("onoise_r1")
    assert noise.is_res_high_po("onoise_r.xdut.xcore.xinp.xrlp.rbody")


@pytest.mark.parametrize("text", ["", "onoise_r1 = 4e-11\n", "onoise_spectrum = nan\n",
                                  "onoise_spectrum 5e-11\n", "onoise_spectrum = -1e-11\n"])
def test_noise_garbled_print_raises(tmp_path, text):
    with pytest.raises(ModelError):
        noise.read_print(write(tmp_path, "noise.txt", text))


# ---- bench readers ----

def test_units_per_side_of_an_extracted_core(tmp_path):
    text = (".subckt nitrel_out vss gp gn vba vbb vca outp outn\n"
            "X1 xap gap vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15\n"
            "X2 vss gbp xbp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15\n"
            "X3 vss gbp xbp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15\n"
            "X4 xan gan vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15\n"
            "X5 outp vca xap vss sky130_fd_pr__nfet_01v8 w=4 l=0.15\n"
            ".ends nitrel_out\n"
            "X9 a gap b c sky130_fd_pr__nfet_01v8 w=4 l=0.15\n")
    assert bench.units_per_side(write(tmp_path, "cells.spice", text)) == (1, 2)
    schematic = os.path.join(ROOT, "cells", "nitrel_out.sp")
    assert bench.units_per_side(schematic) == (27, 73)
    with pytest.raises(bench.BenchError):
        bench.units_per_side(write(tmp_path, "empty.spice", ".subckt nitrel_out a\n.ends\n"))


def test_read_bias_garbled_raises(tmp_path):
    good = "v(vba2) = 9.17e-01\nv(vbb2) = 9.16e-01\nv(vca2) = 1.24e+00\n"
    assert bench.read_bias(write(tmp_path, "b.txt", good)) == {"vba": 0.917, "vbb": 0.916, "vca": 1.24}
    with pytest.raises(bench.BenchError):
        bench.read_bias(write(tmp_path, "c.txt", good.replace("9.16e-01", "x")))
    with pytest.raises(bench.BenchError):
        bench.read_bias(write(tmp_path, "d.txt", "v(vba2) = 9.17e-01\n"))


def table_text(g, d, cut=False):
    rows = ["v-sweep ia ib"]
    for dv in d:
        for gv in g:
            rows.append(f"{gv:.6e} {1e-4 * (gv + 1) * dv:.6e} {2e-4 * (gv + 1):.6e}")
    if cut:
        rows = rows[:-1]
    return "\n".join(rows) + "\n"


def test_read_table_orders_gate_inner(tmp_path):
    g, d = np.array([-0.1, 0.0, 0.1]), np.array([1.0, 2.0])
    table = bench.read_table(write(tmp_path, "t.dat", table_text(g, d)), g, d, 27, 73)
    assert table.shape == (3, 2)
    assert table[2, 1] == pytest.approx(27 * 1e-4 * 1.1 * 2.0 + 73 * 2e-4 * 1.1, rel=1e-6)


def test_read_table_short_or_garbled_raises(tmp_path):
    g, d = np.array([-0.1, 0.0, 0.1]), np.array([1.0, 2.0])
    with pytest.raises(bench.BenchError):
        bench.read_table(write(tmp_path, "t.dat", table_text(g, d, cut=True)), g, d, 27, 73)
    with pytest.raises(WrdataError):
        bench.read_table(write(tmp_path, "u.dat", table_text(g, d).replace("2.000000e-04", "nan", 1)),
                         g, d, 27, 73)
    with pytest.raises(WrdataError):
        bench.read_table(str(tmp_path / "missing.dat"), g, d, 27, 73)
    # the drain as the inner sweep is refused
    with pytest.raises(bench.BenchError):
        bench.read_table(write(tmp_path, "v.dat", table_text(g, d)), np.array([-0.1, 0.1, 0.0]), d, 27, 73)


def test_one_point_refuses_another_frequency_or_more_points(tmp_path):
    good = "frequency y21 y21\n4.500000e+09 4.7e-02 -4.0e-03\n"
    data = bench.read_wrdata(write(tmp_path, "a.dat", good))
    assert bench.one_point(data, "y21") == pytest.approx(0.047 - 0.004j)
    other = bench.read_wrdata(write(tmp_path, "b.dat", good.replace("4.500000e+09", "4.400000e+09")))
    with pytest.raises(bench.BenchError, match="not"):
        bench.one_point(other, "y21")
    two = bench.read_wrdata(write(tmp_path, "c.dat", good + "4.600000e+09 1 1\n"))
    with pytest.raises(bench.BenchError, match="expected one"):
        bench.one_point(two, "y21")
    with pytest.raises(WrdataError):
        bench.one_point(data, "y22")
