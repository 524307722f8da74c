"""Transient tone tests

Synthetic waveforms on uneven time points with answers in closed form, and an ngspice
transient of the attenuator (tests/cases/tran_atten.cir) whose gain is known:
Vout = Vemf (100 || 50)/(100 + 2 * 25 + 100 || 50) = (2/11) Vemf, so
G_T = (|Vout|^2 / (2 * 50)) / (|Vemf|^2 / (8 * 100)) = 8 (2/11)^2 = 32/121, -5.7765 dB.
"""

import math

import numpy as np
import pytest

from measure.rf import MeasureError
from measure.tgain import (available_power_dbm, fundamental, harmonic_dbc, load_power_dbm,
                           transducer_gain_db)
from measure.wrdata import read_wrdata

F0 = 4.5e9
PERIOD = 1 / F0
OMEGA = 2 * math.pi * F0


def uneven_time(points_per_cycle, cycles, seed=11, spread=(0.2, 1.0)):
    """Time points with random steps between spread x (period / points_per_cycle)."""
    rng = np.random.default_rng(seed)
    longest = PERIOD / points_per_cycle
    count = int(cycles * points_per_cycle / spread[0]) + 10
    steps = longest * rng.uniform(spread[0], spread[1], size=count)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= cycles * PERIOD]


# ---- phasor ----

@pytest.mark.parametrize("points_per_cycle", [8, 12, 25, 60])
def test_pure_sine_uneven_grid(points_per_cycle):
    time = uneven_time(points_per_cycle, 40)
    wave = 0.1 + 0.3 * np.cos(OMEGA * time + 0.5)
    phasor = fundamental(time, wave, F0, 3.3 * PERIOD, 37.1 * PERIOD)
    assert abs(phasor - 0.3 * np.exp(0.5j)) / 0.3 < 1e-4


def test_pure_sine_uniform_eight_points():
    """Eight even points a cycle, the sparsest accepted: still within 1e-4."""
    time = np.arange(321) * (PERIOD / 8)
    wave = 0.7 * np.cos(OMEGA * time + 0.3)
    phasor = fundamental(time, wave, F0, 3.05 * PERIOD, 23.05 * PERIOD)
    assert abs(phasor - 0.7 * np.exp(0.3j)) / 0.7 < 1e-4


def test_phase_refers_to_time_zero():
    """v = Re(V exp(j w t)): cos gives V = 1, sin gives V = -j."""
    time = uneven_time(30, 12)
    assert abs(fundamental(time, np.cos(OMEGA * time), F0, PERIOD, 11 * PERIOD) - 1.0) < 1e-4
    assert abs(fundamental(time, np.sin(OMEGA * time), F0, PERIOD, 11 * PERIOD) + 1.0j) < 1e-4


def test_partial_cycle_dropped():
    """A 1 V offset over 3.5 cycles: a half cycle left in would add |1/(3.5 pi)| = 0.09."""
    time = uneven_time(30, 12)
    wave = 1.0 + 0.3 * np.cos(OMEGA * time)
    phasor = fundamental(time, wave, F0, 2 * PERIOD, 5.5 * PERIOD)
    assert abs(phasor - 0.3) < 3e-5


def test_window_starts_at_t_start():
    """0.6 V for three cycles from t_start, then 0.3 V: a window of 3.9 cycles reads 0.6.

    A window ending at t_stop would read (2.1 * 0.6 + 0.9 * 0.3)/3 = 0.51.
    """
    time = uneven_time(30, 12)
    start = 2 * PERIOD
    amplitude = np.where(time < start + 3 * PERIOD, 0.6, 0.3)
    # the amplitude steps where the sine is zero, so the wave stays continuous
    wave = amplitude * np.sin(OMEGA * time)
    phasor = fundamental(time, wave, F0, start, start + 3.9 * PERIOD)
    assert abs(phasor + 0.6j) < 1e-3


@pytest.mark.parametrize("start, stop, message", [
    (-1 * PERIOD, 5 * PERIOD, "before the data"),
    (2 * PERIOD, 13 * PERIOD, "after the data"),
    (2 * PERIOD, 2.9 * PERIOD, "no whole cycle"),
    (5 * PERIOD, 2 * PERIOD, "reversed"),
    (math.nan, 5 * PERIOD, "nan"),
])
def test_window_refused(start, stop, message):
    time = uneven_time(30, 12)
    with pytest.raises(MeasureError, match=message):
        fundamental(time, np.cos(OMEGA * time), F0, start, stop)


def test_sparse_data_refused():
    time = np.arange(200) * (PERIOD / 7)
    with pytest.raises(MeasureError, match="too sparse"):
        fundamental(time, np.cos(OMEGA * time), F0, PERIOD, 20 * PERIOD)


def test_one_long_step_refused():
    """Dense everywhere but one step of a quarter period inside the window."""
    time = np.arange(400) * (PERIOD / 30)
    time[200:] += PERIOD / 4
    with pytest.raises(MeasureError, match="too sparse"):
        fundamental(time, np.cos(OMEGA * time), F0, PERIOD, 12 * PERIOD)


def test_bad_waveforms_refused():
    time = uneven_time(30, 12)
    wave = np.cos(OMEGA * time)
    spoiled = wave.copy()
    spoiled[40] = np.nan
    backwards = time.copy()
    backwards[[40, 41]] = backwards[[41, 40]]
    for arguments in [
        (time, spoiled),
        (time, wave[:-1]),
        (backwards, wave),
        (time, wave + 0j),
        (time[:5], wave[:5]),
        (np.array([]), np.array([])),
    ]:
        with pytest.raises(MeasureError):
            fundamental(*arguments, F0, PERIOD, 10 * PERIOD)
    with pytest.raises(MeasureError):
        fundamental(time, wave, 0.0, PERIOD, 10 * PERIOD)


# ---- harmonics ----

def test_harmonic_level():
    time = uneven_time(40, 30)
    wave = np.cos(OMEGA * time) + 10 ** (-30 / 20) * np.cos(2 * OMEGA * time + 0.4)
    assert harmonic_dbc(time, wave, F0, 2, 2 * PERIOD, 28 * PERIOD) == pytest.approx(-30.0, abs=0.01)
    assert harmonic_dbc(time, np.cos(OMEGA * time), F0, 3, 2 * PERIOD, 28 * PERIOD) < -100


def test_harmonic_refused():
    time = uneven_time(20, 30)
    wave = np.cos(OMEGA * time)
    with pytest.raises(MeasureError, match="too sparse"):
        harmonic_dbc(time, wave, F0, 3, 2 * PERIOD, 28 * PERIOD)
    for number in (0, 1.5, -2):
        with pytest.raises(MeasureError, match="whole number"):
            harmonic_dbc(time, wave, F0, number, 2 * PERIOD, 28 * PERIOD)


# ---- power and gain ----

def test_power_conversions():
    # The tone bench's EMF for -25 dBm available: sqrt(8 * 100 * 1e-3 * 10^(-2.5))
    assert available_power_dbm(math.sqrt(8 * 100 * 1e-3 * 10 ** (-25 / 10))) == pytest.approx(-25.0, abs=1e-9)
    # 1 V peak into 50 ohm: 1/(2 * 50) = 10 mW = 10 dBm
    assert load_power_dbm(1.0) == pytest.approx(10.0, abs=1e-9)
    assert load_power_dbm(-1.0j) == pytest.approx(10.0, abs=1e-9)
    with pytest.raises(MeasureError):
        available_power_dbm(0.0)
    with pytest.raises(MeasureError):
        load_power_dbm(1.0, r_load=-50.0)


@pytest.mark.parametrize("order", ["ep - en", "en - ep"])
def test_gain_synthetic_closed_form(order):
    """Halves 0.05 V peak in antiphase: differential EMF 0.1 V peak; load 0.2 V peak.

    P_load = 0.2^2 / (2 * 50) = 4e-4 W, P_av = 0.1^2 / (8 * 100) = 1.25e-5 W,
    G_T = 32 = 15.0515 dB.  (One half as the EMF would read 21.07 dB, the available
    power per 50 ohm half 12.04 dB.)
    """
    time = uneven_time(25, 30)
    half_p = 0.05 * np.sin(OMEGA * time)
    half_n = -0.05 * np.sin(OMEGA * time)
    emf = half_p - half_n if order == "ep - en" else half_n - half_p
    load = 0.2 * np.sin(OMEGA * time + 1.1) + 0.01
    gain = transducer_gain_db(time, load, emf, F0, 2 * PERIOD, 29 * PERIOD)
    assert gain == pytest.approx(10 * math.log10(32), abs=1e-3)


def test_gain_resistances_scale():
    """r_load 25 ohm doubles P_load, r_source 50 ohm doubles P_av: +3.0103 dB, then back."""
    time = uneven_time(25, 30)
    emf = 0.1 * np.sin(OMEGA * time)
    load = 0.2 * np.sin(OMEGA * time)
    base = transducer_gain_db(time, load, emf, F0, 2 * PERIOD, 29 * PERIOD)
    assert transducer_gain_db(time, load, emf, F0, 2 * PERIOD, 29 * PERIOD, r_load=25.0) == \
        pytest.approx(base + 10 * math.log10(2), abs=1e-6)
    assert transducer_gain_db(time, load, emf, F0, 2 * PERIOD, 29 * PERIOD, r_source=50.0) == \
        pytest.approx(base - 10 * math.log10(2), abs=1e-6)


def test_gain_attenuator_ngspice(spice):
    directory = spice("tran_atten.cir", ["tone.dat"])
    table = read_wrdata(directory / "tone.dat", ["vout", "vemf", "halfp", "halfn"])
    time = table.scale
    expected = 10 * math.log10(32 / 121)
    gain = transducer_gain_db(time, table.get("vout"), table.get("vemf"), F0, 2e-9, 12e-9)
    assert gain == pytest.approx(expected, abs=1e-3)
    # Halves in the other order: same gain
    swapped = table.get("halfn") - table.get("halfp")
    assert transducer_gain_db(time, table.get("vout"), swapped, F0, 2e-9, 12e-9) == \
        pytest.approx(expected, abs=1e-3)
    # One half as the EMF reads 20 log10(2) = 6.02 dB high
    one_half = transducer_gain_db(time, table.get("vout"), table.get("halfp"), F0, 2e-9, 12e-9)
    assert one_half - gain == pytest.approx(20 * math.log10(2), abs=1e-3)
    # Source EMF 0.2 V peak: P_av = 0.2^2/800 = 5e-5 W = -13.01 dBm
    source = fundamental(time, table.get("vemf"), F0, 2e-9, 12e-9)
    assert available_power_dbm(source) == pytest.approx(10 * math.log10(0.2 ** 2 / 800 / 1e-3), abs=1e-4)
