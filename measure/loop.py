"""Loop gain by Tian's method

The loop is opened at one point between node a (the return, the end of the feedback
network) and node b (the input that the loop drives).  The benches place there

    vinj b a dc 0 ac {vac}      (+ terminal at b)
    iinj 0 b dc 0 ac {iac}      (current pushed into b)

and run two AC analyses: run V with vac = 1, iac = 0 and run I with vac = 0, iac = 1.
Each gives va = v(a), vb = v(b) and iv = i(vinj), the current from b through vinj to a.

Derivation for this probe.  Let the rest of the circuit draw the currents
Ia = yaa va + yab vb out of node a and Ib = yba va + ybb vb out of node b, and let
Y = yaa + yab + yba + ybb be the admittance of the joined node.
  Run V:  vb - va = 1,  Ia = iv,  Ib = -iv   ->  vb = (yaa + yba)/Y,  iv = -(yaa ybb - yab yba)/Y
  Run I:  va = vb,  Ia = iv,  Ia + Ib = 1     ->  vb = 1/Y,  iv = (yaa + yab)/Y
The loop gain of Tian, Wu, Lee, Kuo and Ko ("Striving for small-signal stability",
IEEE Circuits and Devices Magazine, 2001) is T = -1/(1 - 1/X) with
  X = 2 (ivV vbI - vbV ivI) + vbV + ivI = (yab + yba)/Y,
so T = (yab + yba)/(yaa + ybb) and 1 + T = Y/(yaa + ybb): the zeros of 1 + T are the
natural frequencies of the closed loop, T > 0 at low frequency for negative feedback,
and T does not change if the probe is turned round (a and b exchanged).  Where nothing
passes from a back to b (yba = 0) it is Bode's return ratio of the forward path,
yab/(yaa + ybb), and equals Middlebrook's combination of the single-injection ratios
Tv = -vaV/vbV and Ti = ivI/(1 - ivI): T = (Tv Ti - 1)/(Tv + Ti + 2).
"""

from __future__ import annotations

import math
from typing import Dict, Tuple

import numpy as np

from measure.rf import MeasureError, band_min

__all__ = ["tian_loop_gain", "margin", "phase_margin_deg", "crossover_frequency"]

# Allowed error of the probe conditions (vb - va = 1 in run V, va = vb in run I)
PROBE_TOLERANCE = 1e-6


def _run(run, what: str, count=None) -> Dict[str, np.ndarray]:
    """The va, vb, iv arrays of one run, checked."""
    if not hasattr(run, "__getitem__"):
        raise MeasureError(f"{what}: not a mapping of 'va', 'vb', 'iv'")
    arrays = {}
    for key in ("va", "vb", "iv"):
        try:
            array = np.asarray(run[key])
        except (KeyError, IndexError, TypeError):
            raise MeasureError(f"{what}: no {key!r}") from None
        # An AC vector read as real has lost one of its two columns
        if not np.iscomplexobj(array):
            raise MeasureError(f"{what}[{key!r}]: not complex (dtype {array.dtype}); AC vectors are")
        if array.ndim != 1 or array.size == 0:
            raise MeasureError(f"{what}[{key!r}]: shape {array.shape}, expected a non-empty vector")
        if not np.all(np.isfinite(array)):
            raise MeasureError(f"{what}[{key!r}]: holds nan or inf")
        arrays[key] = array.astype(complex)
    sizes = {a.size for a in arrays.values()}
    if len(sizes) != 1 or (count is not None and sizes != {count}):
        raise MeasureError(f"{what}: vectors of unequal length {sorted(sizes)}")
    return arrays


def tian_loop_gain(run_v, run_i) -> np.ndarray:
    """Complex loop gain T from the two probe runs (see the module text).

    run_v and run_i map 'va', 'vb', 'iv' to complex arrays on the same frequencies
    (a real array is refused: an AC vector read as real has lost a column).
    Run V must show vb - va = 1 and run I va = vb (so swapped runs raise); run I's
    current iac = 1 cannot be checked from these vectors and is taken as given.
    """
    voltage = _run(run_v, "run_v")
    current = _run(run_i, "run_i", voltage["vb"].size)
    # Check the probe conditions
    scale_v = np.maximum(1.0, np.maximum(abs(voltage["va"]), abs(voltage["vb"])))
    if np.any(abs(voltage["vb"] - voltage["va"] - 1.0) > PROBE_TOLERANCE * scale_v):
        raise MeasureError("run_v does not have vb - va = 1: not the vac = 1 run")
    scale_i = np.maximum(1.0, np.maximum(abs(current["va"]), abs(current["vb"])))
    if np.any(abs(current["vb"] - current["va"]) > PROBE_TOLERANCE * scale_i):
        raise MeasureError("run_i does not have va = vb: not the vac = 0 run")
    # Combine the runs
    cross = 2.0 * (voltage["iv"] * current["vb"] - voltage["vb"] * current["iv"])
    x = cross + voltage["vb"] + current["iv"]
    if np.any(x == 1.0):
        raise MeasureError("loop gain is infinite (X = 1) at some frequency")
    return x / (1.0 - x)


def _loop_vectors(freq, loop_gain) -> Tuple[np.ndarray, np.ndarray]:
    """freq (positive, increasing) and T (complex), checked."""
    gain = np.asarray(loop_gain)
    frequency = np.asarray(freq)
    for name, array in (("freq", frequency), ("T", gain)):
        if not np.issubdtype(array.dtype, np.number):
            raise MeasureError(f"{name}: not numeric (dtype {array.dtype})")
        if array.ndim != 1 or array.size == 0:
            raise MeasureError(f"{name}: shape {array.shape}, expected a non-empty vector")
        if not np.all(np.isfinite(array)):
            raise MeasureError(f"{name}: holds nan or inf")
    if np.iscomplexobj(frequency):
        raise MeasureError("freq is complex")
    if frequency.size != gain.size:
        raise MeasureError(f"freq has {frequency.size} points, T {gain.size}")
    frequency = frequency.astype(float)
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("freq does not increase strictly")
    return frequency, gain.astype(complex)


def margin(freq, loop_gain, f_low=None, f_high=None) -> Tuple[float, float]:
    """(smallest |1 + T|, its frequency) over the given points, or over [f_low, f_high].

    |1 + T| is the distance of the Nyquist curve from -1.  With a band, the data must
    cover it (see band_min).
    """
    frequency, gain = _loop_vectors(freq, loop_gain)
    distance = np.abs(1.0 + gain)
    if f_low is None and f_high is None:
        k = int(np.argmin(distance))
        return float(distance[k]), float(frequency[k])
    if f_low is None or f_high is None:
        raise MeasureError("give both band edges or neither")
    return band_min(frequency, distance, f_low, f_high)


def _unity_crossing(freq, loop_gain) -> Tuple[float, float]:
    """(frequency, unwrapped phase in degrees) where |T| first falls through 1."""
    frequency, gain = _loop_vectors(freq, loop_gain)
    if frequency[0] <= 0:
        raise MeasureError("freq must be above zero (the crossing is found on a log scale)")
    magnitude = np.abs(gain)
    if magnitude[0] < 1.0:
        raise MeasureError(f"|T| starts below 1 ({magnitude[0]:.4g} at {frequency[0]:.4g} Hz)")
    if np.any(magnitude == 0):
        raise MeasureError("T is zero at some frequency")
    falls = np.nonzero((magnitude[:-1] >= 1.0) & (magnitude[1:] < 1.0))[0]
    if falls.size == 0:
        raise MeasureError(f"|T| never falls through 1 up to {frequency[-1]:.4g} Hz")
    k = int(falls[0])
    # Interpolate log |T| against log f
    phase = np.degrees(np.unwrap(np.angle(gain)))
    log_f = np.log(frequency[k:k + 2])
    log_m = np.log(magnitude[k:k + 2])
    share = (0.0 - log_m[0]) / (log_m[1] - log_m[0])
    log_cross = log_f[0] + share * (log_f[1] - log_f[0])
    phase_cross = phase[k] + share * (phase[k + 1] - phase[k])
    return float(math.exp(log_cross)), float(phase_cross)


def phase_margin_deg(freq, loop_gain) -> float:
    """180 + arg T in degrees where |T| first falls through 1.

    arg T is unwrapped from the lowest frequency; the crossing and the phase there are
    interpolated linearly against log f between the two points around it.  Raises
    MeasureError if |T| starts below 1 or never falls through 1 in the data: the
    caller decides what that means.
    """
    _, phase = _unity_crossing(freq, loop_gain)
    return 180.0 + phase


def crossover_frequency(freq, loop_gain) -> float:
    """Frequency where |T| first falls through 1 (as phase_margin_deg)."""
    frequency, _ = _unity_crossing(freq, loop_gain)
    return frequency
