"""S-parameter figure tests

The attenuator decks of tests/cases: series legs rs = 25 ohm, shunt rp = 100 ohm
across the primary of an ideal 1:1 transformer, port 3 (50 ohm) on the secondary.
Closed-form values of the differential two-port (100 ohm in, 50 ohm out):
  shunt with the load reflected: 100 || 50 = 100/3
  input: Zd = 2 rs + 100/3 = 250/3, Sdd11 = (250/3 - 100)/(250/3 + 100) = -1/11
  output: 100 || (2 rs + 100) = 60, S22 = (60 - 50)/(60 + 50) = 1/11
  gain: Vout = Vemf (100/3)/(100 + 250/3) = (2/11) Vemf,
        S21 = 2 (Vout/Vemf) sqrt(100/50) = 4 sqrt(2)/11, and S12 = S21 (reciprocal)
"""

import math

import numpy as np
import pytest

from conftest import CASES
from measure.rf import (MeasureError, at_frequency, band_min, common_mode_3port, db10, db20, group_delay,
                        mixed_mode_3port, rollett, s_from_columns)
from measure.wrdata import WrdataError, read_wrdata

SDD11 = -1 / 11
S22 = 1 / 11
S21 = 4 * math.sqrt(2) / 11


def sparameters(spice, deck):
    """(freq, (N, 3, 3) S) of an sp deck in tests/cases."""
    data_name = deck.replace(".cir", ".dat")
    directory = spice(deck, [data_name])
    table = read_wrdata(directory / data_name)
    return table.scale, s_from_columns(table)


# ---- ngspice naming ----

def test_columns_follow_ngspice_order(spice):
    """S_i_j is S(i, j), i receiving: a one-way network pins every entry."""
    _, s = sparameters(spice, "sp_nonrecip.cir")
    # Driven port 1: V1 = 2 * 100/150 = 4/3; V2 = 0.02 V1 (25 || 50); V3 = (0.01 V1 + 0.008 V2)(150 || 50)
    v1 = 4 / 3
    v2 = 0.02 * v1 * (25 * 50 / 75)
    v3 = (0.01 * v1 + 0.008 * v2) * (150 * 50 / 200)
    # Driven port 2: V2 = 2 * 25/75 = 2/3, V3 = 0.008 * 2/3 * 37.5 = 0.2
    expected = np.array([
        [v1 - 1, 0.0, 0.0],
        [v2, 2 / 3 - 1, 0.0],
        [v3, 0.008 * (2 / 3) * 37.5, 2 * 150 / 200 - 1],
    ])
    for row in s:
        np.testing.assert_allclose(row, expected, atol=1e-12)
    assert abs(s[0, 2, 0] - 0.6333333333333) < 1e-9 and abs(s[0, 0, 2]) < 1e-12


def test_columns_by_table_of_names(spice):
    """A table of names gives the same matrix as the default pattern."""
    directory = spice("sp_nonrecip.cir", ["sp_nonrecip.dat"])
    table = read_wrdata(directory / "sp_nonrecip.dat")
    names = [[f"S_{i}_{j}" for j in (1, 2, 3)] for i in (1, 2, 3)]
    np.testing.assert_array_equal(s_from_columns(table, names), s_from_columns(table))


# ---- mixed mode on the attenuator ----

def test_differential_attenuator(spice):
    _, s = sparameters(spice, "sp_atten.cir")
    two = mixed_mode_3port(s)
    assert two.shape == (3, 2, 2)
    np.testing.assert_allclose(two[:, 0, 0], SDD11, atol=1e-12)
    np.testing.assert_allclose(two[:, 1, 0], S21, atol=1e-12)
    np.testing.assert_allclose(two[:, 0, 1], S21, atol=1e-12)
    np.testing.assert_allclose(two[:, 1, 1], S22, atol=1e-12)
    # Transducer gain 8 (2/11)^2 = 32/121
    np.testing.assert_allclose(db20(two[:, 1, 0]), 10 * math.log10(32 / 121), atol=1e-9)


def test_swapped_inputs_flip_gain_sign(spice):
    """inp and inn exchanged: S21 changes sign, reflections stay."""
    _, s = sparameters(spice, "sp_atten_swap.cir")
    two = mixed_mode_3port(s)
    np.testing.assert_allclose(two[:, 1, 0], -S21, atol=1e-12)
    np.testing.assert_allclose(two[:, 0, 1], -S21, atol=1e-12)
    np.testing.assert_allclose(two[:, 0, 0], SDD11, atol=1e-12)
    np.testing.assert_allclose(two[:, 1, 1], S22, atol=1e-12)


def test_output_on_port_one_changes_answer(spice):
    """Output on port 1 and inp on port 3: the reduction must not give the right numbers."""
    _, s = sparameters(spice, "sp_atten_port.cir")
    two = mixed_mode_3port(s)
    assert np.all(abs(two[:, 1, 0] - S21) > 0.1)
    assert np.all(abs(two[:, 0, 0] - SDD11) > 0.1)


def test_common_mode_attenuator(spice):
    """Common mode: the primary floats, so the input is open and nothing reaches the output."""
    _, s = sparameters(spice, "sp_atten.cir")
    two = common_mode_3port(s)
    np.testing.assert_allclose(two[:, 0, 0], 1.0, atol=1e-9)
    np.testing.assert_allclose(two[:, 1, 0], 0.0, atol=1e-9)
    np.testing.assert_allclose(two[:, 0, 1], 0.0, atol=1e-9)
    np.testing.assert_allclose(two[:, 1, 1], S22, atol=1e-12)


def test_mixed_mode_against_wave_transform():
    """Each term of both reductions against the orthogonal mode transform."""
    rng = np.random.default_rng(3)
    s = rng.normal(size=(4, 3, 3)) + 1j * rng.normal(size=(4, 3, 3))
    # Waves: ad = (a1 - a2)/sqrt2, ac = (a1 + a2)/sqrt2, a3 = a3
    root = math.sqrt(0.5)
    modes = np.array([[root, -root, 0.0], [root, root, 0.0], [0.0, 0.0, 1.0]])
    full = modes @ s @ modes.T
    differential = mixed_mode_3port(s)
    common = common_mode_3port(s)
    np.testing.assert_allclose(differential, full[:, [0, 2]][:, :, [0, 2]], atol=1e-12)
    np.testing.assert_allclose(common, full[:, [1, 2]][:, :, [1, 2]], atol=1e-12)


@pytest.mark.parametrize("bad", [
    np.zeros((3, 2, 2)),
    np.zeros((3, 3)),
    np.zeros((0, 3, 3)),
    np.full((2, 3, 3), np.nan),
])
def test_mixed_mode_refuses_bad_shapes(bad):
    with pytest.raises(MeasureError):
        mixed_mode_3port(bad)


# ---- Rollett factors ----

def test_rollett_matched_pad(spice):
    """Matched pad (rs = 25 sqrt2, rp = 50 sqrt2): S11 = S22 = 0, S21 = S12 = t = sqrt2 - 1.

    K = (1 + t^4)/(2 t^2) = (1/t^2 + t^2)/2 = ((3 + 2 sqrt2) + (3 - 2 sqrt2))/2 = 3,
    mu = 1/t^2 = 3 + 2 sqrt2.
    """
    _, s = sparameters(spice, "sp_pad.cir")
    two = mixed_mode_3port(s)
    np.testing.assert_allclose(two[:, 1, 0], math.sqrt(2) - 1, atol=1e-12)
    np.testing.assert_allclose(abs(two[:, 0, 0]), 0.0, atol=1e-12)
    k, mu = rollett(two)
    np.testing.assert_allclose(k, 3.0, rtol=1e-9)
    np.testing.assert_allclose(mu, 3 + 2 * math.sqrt(2), rtol=1e-9)


def test_rollett_potentially_unstable():
    """S11 = S22 = 0.5, S12 = 0.1, S21 = 5: D = 0.25 - 0.5 = -0.25,
    K = (1 - 0.25 - 0.25 + 0.0625)/(2 * 0.5) = 0.5625,
    mu = (1 - 0.25)/(|0.5 + 0.25 * 0.5| + 0.5) = 0.75/1.125 = 2/3."""
    s = np.array([[[0.5, 0.1], [5.0, 0.5]]], dtype=complex)
    k, mu = rollett(s)
    assert k[0] == pytest.approx(0.5625, rel=1e-12)
    assert mu[0] == pytest.approx(2 / 3, rel=1e-12)


def test_rollett_mu_is_port_one():
    """S11 = 0.6, S22 = 0.2, S12 = 0.1, S21 = 2: D = 0.12 - 0.2 = -0.08,
    K = (1 - 0.36 - 0.04 + 0.0064)/0.4 = 1.516,
    mu = 0.64/(|0.2 + 0.08 * 0.6| + 0.2) = 0.64/0.448 (port 2 form: 0.96/0.816)."""
    s = np.array([[[0.6, 0.1], [2.0, 0.2]]], dtype=complex)
    k, mu = rollett(s)
    assert k[0] == pytest.approx(1.516, rel=1e-12)
    assert mu[0] == pytest.approx(0.64 / 0.448, rel=1e-12)
    assert abs(mu[0] - 0.96 / 0.816) > 0.2


def test_rollett_unilateral():
    """S12 = 0: K is inf; mu = (1 - |S11|^2)/(|S22| (1 - |S11|^2)) = 1/|S22| = 4."""
    s = np.array([[[0.5, 0.0], [3.0, 0.25j]]], dtype=complex)
    k, mu = rollett(s)
    assert k[0] == np.inf
    assert mu[0] == pytest.approx(4.0, rel=1e-12)


def test_rollett_zero_over_zero_raises():
    s = np.array([[[1.0, 0.0], [3.0, 0.0]]], dtype=complex)
    with pytest.raises(MeasureError, match="0/0"):
        rollett(s)


# ---- decibels ----

def test_decibels():
    assert db20(0.5) == pytest.approx(-6.020599913, abs=1e-9)
    assert db20(-2.0) == pytest.approx(6.020599913, abs=1e-9)
    assert db20(1j) == pytest.approx(0.0, abs=1e-12)
    assert db10(2.0) == pytest.approx(3.010299957, abs=1e-9)
    np.testing.assert_allclose(db20(np.array([10.0, 0.1])), [20.0, -20.0])


@pytest.mark.parametrize("function, value", [
    (db20, 0.0), (db20, np.nan), (db20, np.inf), (db20, np.array([])),
    (db10, 0.0), (db10, -1.0), (db10, 1j), (db10, np.nan),
])
def test_decibels_refuse(function, value):
    with pytest.raises(MeasureError):
        function(value)


# ---- band minimum ----

FREQ = np.array([1e9, 2e9, 3e9, 4e9, 5e9])


@pytest.mark.parametrize("values, expected", [
    ([3.0, 1.0, 2.0, 5.0, 4.0], (1.0, 2e9)),
    ([4.0, 5.0, 2.0, 1.0, 3.0], (1.0, 4e9)),
])
def test_band_min_both_orders(values, expected):
    assert band_min(FREQ, np.array(values), 1e9, 5e9) == expected


@pytest.mark.parametrize("values, expected", [
    ([1.0, 3.0, 2.0, 5.0, 4.0], (1.0, 1e9)),
    ([4.0, 3.0, 2.0, 5.0, 1.0], (1.0, 5e9)),
])
def test_band_min_on_either_edge(values, expected):
    """The least value on the first or on the last point of the band counts."""
    assert band_min(FREQ, np.array(values), 1e9, 5e9) == expected


def test_band_min_ignores_points_outside():
    values = np.array([0.0, 3.0, 2.0, 2.5, -1.0])
    assert band_min(FREQ, values, 2e9, 4e9) == (2.0, 3e9)
    assert band_min(FREQ, values, 1.5e9, 3.5e9) == (2.0, 3e9)


def test_band_min_edge_tolerance():
    values = np.array([3.0, 1.0, 2.0, 5.0, 4.0])
    assert band_min(FREQ, values, 1e9 * (1 + 5e-10), 5e9 * (1 + 5e-10)) == (1.0, 2e9)
    with pytest.raises(MeasureError, match="below the band edge"):
        band_min(FREQ, values, 1e9, 5e9 * (1 + 1e-8))
    with pytest.raises(MeasureError, match="above the band edge"):
        band_min(FREQ, values, 1e9 * (1 - 1e-8), 5e9)


@pytest.mark.parametrize("freq, values, low, high", [
    (FREQ, np.array([3.0, 1.0, 2.0, 5.0, 4.0]), 2.2e9, 2.8e9),
    (FREQ, np.array([3.0, 1.0, 2.0, 5.0, 4.0]), 4e9, 2e9),
    (FREQ, np.array([3.0, 1.0, np.nan, 5.0, 4.0]), 1e9, 5e9),
    (FREQ, np.array([3.0, 1.0, np.inf, 5.0, 4.0]), 1e9, 5e9),
    (FREQ, np.array([3.0, 1.0, 2.0, 5.0]), 1e9, 5e9),
    (FREQ, np.array([3.0, 1.0, 2.0, 5.0, 4.0]) + 1j, 1e9, 5e9),
    (FREQ[::-1], np.array([3.0, 1.0, 2.0, 5.0, 4.0]), 1e9, 5e9),
    (np.array([]), np.array([]), 1e9, 5e9),
])
def test_band_min_refuses(freq, values, low, high):
    with pytest.raises(MeasureError):
        band_min(freq, values, low, high)


# ---- spot value ----

def test_at_frequency_exact_point():
    values = np.array([10.0, 20.0, 30.0, 40.0, 50.0])
    assert at_frequency(FREQ, values, 3e9) == 30.0
    assert at_frequency(FREQ, values, 3e9 * (1 + 5e-10)) == 30.0
    with pytest.raises(MeasureError, match="no point"):
        at_frequency(FREQ, values, 3e9 * (1 + 1e-8))
    with pytest.raises(MeasureError, match="no point"):
        at_frequency(FREQ, values, 4.5e9)


def test_at_frequency_matrix(spice):
    freq, s = sparameters(spice, "sp_atten.cir")
    two = at_frequency(freq, mixed_mode_3port(s), 3e9)
    assert two.shape == (2, 2)
    assert two[1, 0] == pytest.approx(S21, abs=1e-12)


# ---- group delay ----

def test_group_delay_of_a_matched_line(spice):
    """The attenuator with a matched lossless 0.3 ns line at port 3 (sp_atten_line.cir): the
    differential S21 keeps its magnitude 4 sqrt(2)/11 and is delayed by 0.3 ns, so ngspice's
    phase sign gives a positive delay."""
    freq, s = sparameters(spice, "sp_atten_line.cir")
    s21 = mixed_mode_3port(s)[:, 1, 0]
    np.testing.assert_allclose(np.abs(s21), S21, rtol=1e-9)
    inner, tau = group_delay(freq, s21)
    print(f"group delay {tau.min() * 1e9:.9f} to {tau.max() * 1e9:.9f} ns over {inner[0]:.4g} to {inner[-1]:.4g} Hz")
    np.testing.assert_array_equal(inner, freq[1:-1])
    np.testing.assert_allclose(tau, 0.3e-9, rtol=1e-6)


def test_group_delay_quadratic_phase_on_uneven_grid():
    """phi = -w tau - a (w - w0)^2 has delay tau + 2 a (w - w0), which the second-order
    difference gives exactly, on an uneven grid too."""
    freq = np.array([4.0, 4.1, 4.25, 4.3, 4.5, 4.52, 4.8, 5.0]) * 1e9
    omega, omega0 = 2 * math.pi * freq, 2 * math.pi * 4.5e9
    tau, a = 0.3e-9, 2e-21
    values = 0.5 * np.exp(-1j * (omega * tau + a * (omega - omega0) ** 2))
    inner, delay = group_delay(freq, values)
    np.testing.assert_allclose(delay, tau + 2 * a * (omega[1:-1] - omega0), rtol=1e-9)
    assert delay[3] == pytest.approx(tau, rel=1e-9) and inner[3] == 4.5e9


@pytest.mark.parametrize("freq, values, message", [
    (FREQ[:2], np.array([1.0, 1.0j]), "three or more points"),
    (FREQ, np.array([1.0, 1.0, 0.0, 1.0, 1.0]), "zero at 3e"),
    (FREQ, np.exp(-1j * np.array([0.0, 1.0, 2.0, 4.0, 5.0])), "too coarse"),
    (FREQ, np.array([1.0, 1.0, np.nan, 1.0, 1.0]), "nan or inf"),
    (FREQ[::-1], np.ones(5), "does not increase"),
    (FREQ, np.ones((5, 2)), "one dimension"),
])
def test_group_delay_refuses(freq, values, message):
    with pytest.raises(MeasureError, match=message):
        group_delay(freq, values)


# ---- garbled S-parameter tables ----

def test_missing_column_raises():
    """S_2_1 lost its imaginary column in header and rows: read as real, refused here."""
    table = read_wrdata(CASES / "sp_missing_column.dat")
    with pytest.raises(MeasureError, match="'S_2_1' has one column"):
        s_from_columns(table)


def test_missing_vector_raises():
    table = read_wrdata(CASES / "sp_missing_vector.dat")
    with pytest.raises(MeasureError, match="'S_2_3' is not in the file"):
        s_from_columns(table)


@pytest.mark.parametrize("name, message", [
    ("sp_text_field.dat", r"sp_text_field\.dat:3: field 6 \('S_3_1'\) is not a number: 'overflow'"),
    ("sp_short_row.dat", r"sp_short_row\.dat:3: 18 fields, the header has 19"),
    ("sp_nan_field.dat", r"sp_nan_field\.dat:2: field 4 \('S_2_1'\) is 'nan' \(not finite\)"),
])
def test_garbled_sp_table_raises(name, message):
    assert (CASES / name).is_file()
    with pytest.raises(WrdataError, match=message):
        s_from_columns(read_wrdata(CASES / name))


def test_missing_sp_file_raises(tmp_path):
    with pytest.raises(WrdataError, match="not found"):
        s_from_columns(read_wrdata(tmp_path / "sp_hi_f0.dat"))


def test_time_table_is_not_sparameters(spice):
    directory = spice("tran_atten.cir", ["tone.dat"])
    with pytest.raises(MeasureError, match="not frequency"):
        s_from_columns(read_wrdata(directory / "tone.dat"))
