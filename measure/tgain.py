"""Transient tone figures

Phasors of a tone from ngspice's transient output (time points not uniform),
harmonic levels, and the transient transducer gain from the 100 ohm differential
source to the 50 ohm load.
"""

from __future__ import annotations

import math

import numpy as np

from measure.rf import MeasureError, db10, db20

__all__ = [
    "fundamental",
    "harmonic_dbc",
    "transducer_gain_db",
    "available_power_dbm",
    "load_power_dbm",
]

# Points of the interpolating polynomial on each time step
STENCIL_POINTS = 8
# Fewest time points in one cycle of the analysed frequency
POINTS_PER_CYCLE = 8
# Gauss-Legendre nodes and weights on [-1, 1]
GAUSS_NODES, GAUSS_WEIGHTS = np.polynomial.legendre.leggauss(5)


# ---- checks ----

def _waveform(t, v, what: str):
    """(t, v) as float arrays: t strictly increasing, v the same length, all finite."""
    arrays = []
    for name, x in (("t", t), (what, v)):
        try:
            array = np.asarray(x)
        except Exception as exc:
            raise MeasureError(f"{name}: not an array ({exc})") from None
        if not np.issubdtype(array.dtype, np.number) or np.iscomplexobj(array):
            raise MeasureError(f"{name}: not a real numeric array (dtype {array.dtype})")
        if array.ndim != 1:
            raise MeasureError(f"{name}: shape {array.shape}, expected one dimension")
        if array.size == 0:
            raise MeasureError(f"{name}: empty")
        if not np.all(np.isfinite(array)):
            raise MeasureError(f"{name}: holds nan or inf")
        arrays.append(array.astype(float))
    time, value = arrays
    if time.shape != value.shape:
        raise MeasureError(f"t has {time.size} points, {what} {value.size}")
    if time.size < STENCIL_POINTS:
        raise MeasureError(f"only {time.size} time points; at least {STENCIL_POINTS} needed")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("t does not increase strictly")
    return time, value


def _positive(x, what: str) -> float:
    """x as a finite float above zero."""
    try:
        number = float(x)
    except (TypeError, ValueError):
        raise MeasureError(f"{what} {x!r} is not a number") from None
    if not math.isfinite(number) or number <= 0:
        raise MeasureError(f"{what} {number!r} is not a finite value above zero")
    return number


# ---- phasor ----

def _phasor(time: np.ndarray, value: np.ndarray, f_tone: float, f_window: float,
            t_start, t_stop) -> complex:
    """Peak phasor at f_tone over whole cycles of f_window from t_start.

    Each time step is integrated by Gauss-Legendre on the polynomial through the
    STENCIL_POINTS data points around it, times exp(-j w t) exactly; the phase refers
    to t = 0.
    """
    start = float(t_start)
    stop = float(t_stop)
    if not (math.isfinite(start) and math.isfinite(stop)):
        raise MeasureError("t_start or t_stop is nan or inf")
    if stop <= start:
        raise MeasureError(f"window reversed or empty: t_start {start:.6g} s, t_stop {stop:.6g} s")
    # Place the window in the data
    slack = 1e-9 / f_window
    if start < time[0] - slack:
        raise MeasureError(f"window starts at {start:.6g} s, before the data ({time[0]:.6g} s)")
    if stop > time[-1] + slack:
        raise MeasureError(f"window ends at {stop:.6g} s, after the data ({time[-1]:.6g} s)")
    start = max(start, time[0])
    cycles = math.floor((stop - start) * f_window + 1e-9)
    if cycles < 1:
        raise MeasureError(
            f"window {start:.6g} to {stop:.6g} s holds no whole cycle of {f_window:.6g} Hz"
        )
    end = min(start + cycles / f_window, time[-1])
    # Split the window at the data points
    inner = time[(time > start) & (time < end)]
    edges = np.concatenate(([start], inner, [end]))
    left, right = edges[:-1], edges[1:]
    middle = 0.5 * (left + right)
    step_index = np.clip(np.searchsorted(time, middle) - 1, 0, time.size - 2)
    first = np.clip(step_index - (STENCIL_POINTS // 2 - 1), 0, time.size - STENCIL_POINTS)
    stencil = first[:, None] + np.arange(STENCIL_POINTS)[None, :]
    # Refuse sparse data
    used = np.arange(first[0], first[-1] + STENCIL_POINTS)
    longest = float(np.max(np.diff(time[used])))
    if longest > (1.0 + 1e-9) / (POINTS_PER_CYCLE * f_tone):
        raise MeasureError(
            f"time step {longest:.4g} s is longer than 1/{POINTS_PER_CYCLE} of a cycle "
            f"of {f_tone:.6g} Hz: too sparse"
        )
    # Evaluate the local polynomial at the Gauss nodes
    nodes_t = time[stencil]
    nodes_v = value[stencil]
    half = 0.5 * (right - left)
    points = middle[:, None] + half[:, None] * GAUSS_NODES[None, :]
    interpolated = np.zeros_like(points)
    for k in range(STENCIL_POINTS):
        basis = np.ones_like(points)
        for m in range(STENCIL_POINTS):
            if m != k:
                basis *= (points - nodes_t[:, m:m + 1]) / (nodes_t[:, k:k + 1] - nodes_t[:, m:m + 1])
        interpolated += nodes_v[:, k:k + 1] * basis
    # Integrate against the exact exponential
    omega = 2.0 * math.pi * f_tone
    weights = half[:, None] * GAUSS_WEIGHTS[None, :]
    integral = np.sum(weights * interpolated * np.exp(-1j * omega * points))
    return complex(2.0 * integral / (end - start))


def fundamental(t, v, f0, t_start, t_stop) -> complex:
    """Peak phasor V of the f0 component of v(t), v = Re(V exp(j 2 pi f0 t)).

    The window is the whole cycles of f0 that fit in [t_start, t_stop], from t_start;
    the last partial cycle is dropped.  Works on ngspice's non-uniform time points
    (a degree-7 local polynomial on each step, integrated exactly against the tone):
    a pure sine reads within 1e-4 relative at 8 points a cycle or more.  Raises
    MeasureError if the window leaves the data, holds no whole cycle, or a time step
    in it is longer than 1/8 of a cycle.
    """
    time, value = _waveform(t, v, "v")
    frequency = _positive(f0, "f0")
    return _phasor(time, value, frequency, frequency, t_start, t_stop)


def harmonic_dbc(t, v, f0, n, t_start, t_stop) -> float:
    """Level of the n-th harmonic of f0 relative to the fundamental, dB.

    Both phasors over the same whole cycles of f0; the time steps must hold 8 points
    a cycle of n f0.  A harmonic of exactly zero raises (no finite level).
    """
    time, value = _waveform(t, v, "v")
    frequency = _positive(f0, "f0")
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or n < 1:
        raise MeasureError(f"harmonic number {n!r} is not a whole number from 1 up")
    first = _phasor(time, value, frequency, frequency, t_start, t_stop)
    nth = _phasor(time, value, n * frequency, frequency, t_start, t_stop)
    if first == 0:
        raise MeasureError("fundamental is zero")
    return db20(abs(nth) / abs(first))


# ---- power and gain ----

def available_power_dbm(vemf_peak, r_source: float = 100.0) -> float:
    """Available power of a source of peak EMF vemf_peak and resistance r_source, dBm.

    P = |Vemf|^2 / (8 r_source); vemf_peak is the differential EMF (both halves).
    """
    resistance = _positive(r_source, "r_source")
    magnitude = _magnitude(vemf_peak, "vemf_peak")
    return db10(magnitude ** 2 / (8.0 * resistance) / 1e-3)


def load_power_dbm(v1_peak, r_load: float = 50.0) -> float:
    """Power of a peak voltage v1_peak across r_load, dBm: P = |V1|^2 / (2 r_load)."""
    resistance = _positive(r_load, "r_load")
    magnitude = _magnitude(v1_peak, "v1_peak")
    return db10(magnitude ** 2 / (2.0 * resistance) / 1e-3)


def _magnitude(x, what: str) -> float:
    """|x| of a real or complex scalar, above zero."""
    try:
        magnitude = abs(complex(x))
    except (TypeError, ValueError):
        raise MeasureError(f"{what} {x!r} is not a number") from None
    if not math.isfinite(magnitude) or magnitude == 0:
        raise MeasureError(f"{what} is {magnitude!r}; a finite value above zero is needed")
    return magnitude


def transducer_gain_db(t, vout, vemf, f0, t_start, t_stop,
                       r_load: float = 50.0, r_source: float = 100.0) -> float:
    """Transient transducer gain P_load / P_av at f0, dB.

    vout is the load voltage, vemf the differential source EMF v(ep) - v(en) (the
    difference of the two halves, not one half); both on the time points t.
    P_load = |V1|^2 / (2 r_load), P_av = |Vemf|^2 / (8 r_source), V1 and Vemf the
    peak phasors of the f0 components over the same whole cycles.
    """
    time, out = _waveform(t, vout, "vout")
    _, source = _waveform(t, vemf, "vemf")
    frequency = _positive(f0, "f0")
    load_phasor = _phasor(time, out, frequency, frequency, t_start, t_stop)
    source_phasor = _phasor(time, source, frequency, frequency, t_start, t_stop)
    return load_power_dbm(load_phasor, r_load) - available_power_dbm(source_phasor, r_source)
