"""Envelope decay of a transient after a kick

The envelope of a window is the RMS of the waveform about its own cubic trend, so a
bias line still settling does not count as ringing. The ratio of a late window's
envelope to an earlier one's is below 1 for a ringing that decays, and 1 or more for one
that grows or holds. For a ringing A exp(-t / tau) sin(w t) and two windows of equal
length, it is exp(-(t_late - t_early) / tau).
"""

from __future__ import annotations

import math

import numpy as np

from measure.rf import MeasureError
from measure.settle import _series

__all__ = ["window_envelope", "envelope_ratio", "worst"]

# Points of the uniform grid in one window
GRID_POINTS = 4096
# A cubic leaves about 0.1 uV of a 50 mV line settling with tau = 40 ns in 15 ns;
# a quadratic left 6 uV
TREND_ORDER = 3


def window_envelope(t, v, start, stop, max_step, what="v"):
    """RMS of v about its least-squares cubic over start to stop.

    Every time step that touches the window must be at most max_step, so a mode of the
    frequency the caller has in mind is resolved; a coarser grid raises.
    """
    time, value = _series(t, v, what, least=4)
    if not start < stop:
        raise MeasureError(f"{what}: window {start:.6g} to {stop:.6g} s is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"{what}: window {start:.6g} to {stop:.6g} s leaves the data "
                           f"({time[0]:.6g} to {time[-1]:.6g} s)")
    if not max_step > 0:
        raise MeasureError(f"{what}: largest step {max_step!r} must be positive")

    # Check the grid over the window and the steps at its edges
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    last = min(int(np.searchsorted(time, stop, side="left")), time.size - 1)
    widest = float(np.max(np.diff(time[first:last + 1])))
    if widest > max_step * (1 + 1e-9):
        raise MeasureError(f"{what}: a time step of {widest:.3g} s in the window is over {max_step:.3g} s")

    # Remove the trend on a uniform grid
    grid = np.linspace(start, stop, GRID_POINTS)
    sample = np.interp(grid, time, value)
    x = (grid - start) / (stop - start) * 2 - 1
    trend = np.polynomial.polynomial.polyval(x, np.polynomial.polynomial.polyfit(x, sample, TREND_ORDER))
    return float(np.sqrt(np.mean((sample - trend) ** 2)))


def envelope_ratio(t, v, early, late, max_step, floor, what="v"):
    """Envelope of the late window over the early one's, the latter no less than floor.

    early and late are (start, stop) pairs of equal length, late starting after early
    ends. floor is the envelope under which a node counts as quiet, so that two windows
    of solver residue do not read as a held oscillation. Returns (ratio, early
    envelope, late envelope).
    """
    (early_start, early_stop), (late_start, late_stop) = early, late
    if not early_stop <= late_start:
        raise MeasureError(f"{what}: the late window must start after the early one ends")
    length_early, length_late = early_stop - early_start, late_stop - late_start
    if not math.isclose(length_early, length_late, rel_tol=1e-9):
        raise MeasureError(f"{what}: windows of {length_early:.6g} and {length_late:.6g} s differ in length")
    if not (math.isfinite(floor) and floor > 0):
        raise MeasureError(f"{what}: floor {floor!r} must be positive")
    first = window_envelope(t, v, early_start, early_stop, max_step, what)
    second = window_envelope(t, v, late_start, late_stop, max_step, what)
    return second / max(first, floor), first, second


def worst(values):
    """(name, value) of the largest of a {name: number} mapping; empty or nan raises."""
    if not values:
        raise MeasureError("no values to take the worst of")
    for name, value in values.items():
        if not math.isfinite(float(value)):
            raise MeasureError(f"{name}: {value!r} is not finite")
    name = max(values, key=lambda key: float(values[key]))
    return name, float(values[name])
