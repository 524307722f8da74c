"""Damping of parallel resonances

Synthetic admittances with a known damping ratio, an ngspice AC run of two tanks in
tests/cases, and inputs that must fail.
"""

import math

import numpy as np
import pytest

from measure.rf import MeasureError
from measure.resonance import least_damping, parallel_resonances
from measure.wrdata import read_wrdata


def tank_admittance(freq, f0, zeta, capacitance=1e-12):
    """Parallel RLC: Y = G + j w C + 1 / (j w L), with G = 2 zeta w0 C"""
    w = 2 * math.pi * np.asarray(freq)
    w0 = 2 * math.pi * f0
    inductance = 1.0 / (w0 ** 2 * capacitance)
    return 2 * zeta * w0 * capacitance + 1j * w * capacitance + 1.0 / (1j * w * inductance)


def two_tanks(freq, first, second):
    """Admittance of two parallel tanks in series: ((f0, zeta), (f0, zeta))"""
    return 1.0 / (1.0 / tank_admittance(freq, *first) + 1.0 / tank_admittance(freq, *second))


FREQ = np.logspace(9, 11, 2001)


def test_one_tank_known_zeta():
    print("parallel RLC at 26 GHz, zeta 0.01 and 0.1")
    for zeta in (0.01, 0.1):
        found = parallel_resonances(FREQ, tank_admittance(FREQ, 26e9, zeta))
        assert len(found) == 1
        f0, conductance, measured = found[0]
        assert f0 == pytest.approx(26e9, rel=1e-4)
        assert measured == pytest.approx(zeta, rel=2e-3)


def test_negative_damping_reads_negative():
    print("parallel RLC with a negative conductance")
    zeta, f0 = least_damping(FREQ, tank_admittance(FREQ, 24.6e9, -0.004), 5e9, 80e9)
    assert zeta == pytest.approx(-0.004, rel=2e-3)
    assert f0 == pytest.approx(24.6e9, rel=1e-4)


@pytest.mark.parametrize("order", ["low first", "high first"])
def test_least_of_two_in_both_orders(order):
    print(f"two tanks in series, the less damped {order}")
    low, high = (6e9, 0.02), (30e9, 0.08)
    if order == "high first":
        low, high = (6e9, 0.08), (30e9, 0.02)
    admittance = two_tanks(FREQ, low, high)
    zeta, f0 = least_damping(FREQ, admittance, 2e9, 80e9)
    expected = min((low, high), key=lambda tank: tank[1])
    assert f0 == pytest.approx(expected[0], rel=2e-2)
    assert zeta == pytest.approx(expected[1], rel=5e-2)


def test_band_picks_its_own_resonance():
    print("two tanks; a band around each")
    admittance = two_tanks(FREQ, (6e9, 0.02), (30e9, 0.08))
    # the 6 GHz tank's capacitance in series pulls the upper one (0.087 read)
    assert least_damping(FREQ, admittance, 15e9, 80e9)[0] == pytest.approx(0.08, rel=0.12)
    assert least_damping(FREQ, admittance, 2e9, 10e9)[0] == pytest.approx(0.02, rel=5e-2)


def test_series_resonance_is_not_listed():
    print("series RLC: no natural frequency of the open node")
    w = 2 * math.pi * FREQ
    admittance = 1.0 / (5.0 + 1j * w * 77e-12 + 1.0 / (1j * w * 0.5e-12))
    assert parallel_resonances(FREQ, admittance) == []
    with pytest.raises(MeasureError, match="no parallel resonance"):
        least_damping(FREQ, admittance, 5e9, 80e9)


def test_ngspice_tanks(spice):
    print("ngspice AC run of a lossy tank and one with a negative resistor")
    directory = spice("drain_tanks.cir", ["drain_tanks.dat"])
    table = read_wrdata(directory / "drain_tanks.dat", ["damped", "growing"])
    expected = math.sqrt(77e-12 / 0.5e-12) / 2
    zeta, f0 = least_damping(table.scale, 1.0 / table.get("damped"), 5e9, 80e9)
    assert zeta == pytest.approx(expected / 200, rel=5e-3)
    assert f0 == pytest.approx(1 / (2 * math.pi * math.sqrt(77e-12 * 0.5e-12)), rel=1e-3)
    zeta, _ = least_damping(table.scale, 1.0 / table.get("growing"), 5e9, 80e9)
    assert zeta == pytest.approx(-expected / 1000, rel=5e-3)


def test_bad_inputs_fail():
    print("real admittance, falling frequencies, short data, a band the data miss")
    admittance = tank_admittance(FREQ, 26e9, 0.01)
    with pytest.raises(MeasureError, match="not complex"):
        least_damping(FREQ, admittance.real, 5e9, 80e9)
    with pytest.raises(MeasureError, match="increase"):
        least_damping(FREQ[::-1], admittance[::-1], 5e9, 80e9)
    with pytest.raises(MeasureError, match="need equal vectors"):
        least_damping(FREQ[:2], admittance[:2], 5e9, 80e9)
    with pytest.raises(MeasureError, match="not the band"):
        least_damping(FREQ, admittance, 5e9, 200e9)
    with pytest.raises(MeasureError, match="nan"):
        bad = admittance.copy()
        bad[5] = np.nan
        least_damping(FREQ, bad, 5e9, 80e9)
