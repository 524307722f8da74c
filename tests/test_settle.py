"""Tests of the settling and device-stress measures"""

import math

import numpy as np
import pytest

from measure.rf import MeasureError
from measure.settle import device_stress, settle_time, value_at, window_peak


def exponential(tau, final=0.8, start=0.0, t_end=1e-6, points=20001):
    t = np.linspace(0.0, t_end, points)
    return t, final + (start - final) * np.exp(-t / tau)


def test_settle_exponential_rise():
    """An exponential from 0 to 0.8 V enters the 1 % band after tau ln(100)."""
    tau = 30e-9
    t, v = exponential(tau)
    expected = tau * math.log(100)
    measured = settle_time(t, v, 0.0, 1e-6)
    print(f"settle {measured * 1e9:.3f} ns, expected {expected * 1e9:.3f} ns")
    assert measured == pytest.approx(expected, rel=2e-3)


def test_settle_counts_from_t_from():
    """The same waveform measured from 20 ns reads 20 ns less."""
    tau = 30e-9
    t, v = exponential(tau)
    assert settle_time(t, v, 20e-9, 1e-6) == pytest.approx(tau * math.log(100) - 20e-9, rel=3e-3)


def test_settle_fall_and_rise_alike():
    """A fall from 1.6 V to 0.8 V and a rise from 0 V to 0.8 V settle alike."""
    tau = 25e-9
    t, rise = exponential(tau, start=0.0)
    _, fall = exponential(tau, start=1.6)
    assert settle_time(t, rise, 0.0, 1e-6) == pytest.approx(settle_time(t, fall, 0.0, 1e-6), rel=1e-6)


def test_settle_late_glitch_wins():
    """A glitch after the first entry into the band sets the settling time."""
    t = np.linspace(0.0, 1e-6, 10001)
    v = np.full_like(t, 1.0)
    v[(t > 500e-9) & (t < 510e-9)] = 1.1
    assert settle_time(t, v, 0.0, 1e-6) == pytest.approx(510e-9, abs=2e-10)


def test_settle_never_out_reads_zero():
    t = np.linspace(0.0, 1e-6, 101)
    assert settle_time(t, np.full_like(t, 0.5), 0.0, 1e-6) == 0.0


@pytest.mark.parametrize("t_from, t_final", [(-1e-9, 1e-6), (0.0, 2e-6), (5e-7, 4e-7)])
def test_settle_window_refused(t_from, t_final):
    t, v = exponential(30e-9)
    with pytest.raises(MeasureError):
        settle_time(t, v, t_from, t_final)


def test_settle_bad_input_refused():
    t, v = exponential(30e-9)
    bad = v.copy()
    bad[5] = np.nan
    with pytest.raises(MeasureError):
        settle_time(t, bad, 0.0, 1e-6)
    with pytest.raises(MeasureError):
        settle_time(t[::-1], v, 0.0, 1e-6)
    with pytest.raises(MeasureError):
        settle_time(t, np.zeros_like(t), 0.0, 1e-6)


def test_value_at_interpolates():
    t = np.array([0.0, 1.0, 2.0])
    assert value_at(t, np.array([0.0, 2.0, 4.0]), 1.5) == pytest.approx(3.0)
    with pytest.raises(MeasureError):
        value_at(t, np.array([0.0, 2.0, 4.0]), 2.5)


def test_window_peak_about_mean():
    """A 0.3 V sine on 1.2 V reads 0.3 V, not 1.5 V."""
    t = np.linspace(0.0, 10e-9, 10001)
    v = 1.2 + 0.3 * np.sin(2 * np.pi * 1e9 * t)
    assert window_peak(t, v, 0.0, 10e-9) == pytest.approx(0.3, rel=1e-4)


def test_device_stress_known_levels():
    """Drain 1.8 +- 0.5 V, gate 1.36 V, source 0.4 +- 0.05 V in antiphase."""
    t = np.linspace(0.0, 10e-9, 20001)
    phase = 2 * np.pi * 1e9 * t
    drain = 1.8 + 0.5 * np.sin(phase)
    source = 0.4 - 0.05 * np.sin(phase)
    gate = np.full_like(t, 1.36)
    stress = device_stress(t, drain, gate, source, 0.0, 10e-9)
    print(stress)
    assert stress["vds"] == pytest.approx(1.95, abs=1e-4)
    assert stress["vgs"] == pytest.approx(1.01, abs=1e-4)
    assert stress["vgd"] == pytest.approx(0.94, abs=1e-4)
    # swapping drain and source changes nothing but the names of |Vgs| and |Vgd|
    swapped = device_stress(t, source, gate, drain, 0.0, 10e-9)
    assert swapped["vds"] == pytest.approx(stress["vds"])
    assert swapped["vgs"] == pytest.approx(stress["vgd"])


def test_device_stress_window():
    """A spike outside the window is not counted; the window must lie in the data."""
    t = np.linspace(0.0, 10e-9, 1001)
    drain = np.full_like(t, 1.0)
    drain[t > 9e-9] = 2.5
    zero = np.zeros_like(t)
    assert device_stress(t, drain, zero, zero, 0.0, 8e-9)["vds"] == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        device_stress(t, drain, zero, zero, 0.0, 11e-9)


def test_settle_against_given_final():
    """Against the operating point a line still 2 % low at the end has not settled."""
    t, v = exponential(100e-9, t_end=250e-9)
    assert settle_time(t, v, 20e-9, 250e-9, final=0.8) == pytest.approx(230e-9)
    # the same line judged against its own last value seems settled much earlier
    assert settle_time(t, v, 20e-9, 250e-9) < 225e-9


def test_settle_given_final_refused():
    t, v = exponential(30e-9)
    with pytest.raises(MeasureError):
        settle_time(t, v, 0.0, 1e-6, final=float("nan"))
    with pytest.raises(MeasureError):
        settle_time(t, v, 0.0, 1e-6, final=0.0)
