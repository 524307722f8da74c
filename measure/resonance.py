"""Damping of parallel resonances from a driving-point admittance

At a parallel resonance the imaginary part of the admittance Y(f) seen at a node rises
through zero.  Near it Y = G + j B(w) with dB/dw = 2 C for a parallel RLC, and the damping
ratio of the node's natural frequency is

    zeta = G / (w0 dB/dw)  (= 1 / (2 Q))

A negative G there means a negative damping: the node oscillates.  A series resonance
(B falling through zero) is not a natural frequency of the open node and is not listed.
"""

from __future__ import annotations

import math
from typing import List, Tuple

import numpy as np

from measure.rf import MeasureError

__all__ = ["parallel_resonances", "least_damping"]


def _vectors(freq, admittance) -> Tuple[np.ndarray, np.ndarray]:
    frequency = np.asarray(freq)
    value = np.asarray(admittance)
    if np.iscomplexobj(frequency):
        raise MeasureError("freq is complex")
    if not np.iscomplexobj(value):
        raise MeasureError("admittance is not complex")
    if frequency.ndim != 1 or value.shape != frequency.shape or frequency.size < 3:
        raise MeasureError(f"freq {frequency.shape} and admittance {value.shape}: need equal vectors of 3 or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(value))):
        raise MeasureError("freq or admittance holds nan or inf")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("freq must be positive and increase strictly")
    return frequency.astype(float), value.astype(complex)


def parallel_resonances(freq, admittance) -> List[Tuple[float, float, float]]:
    """(f0, G, zeta) of every rise of Im Y through zero, in frequency order.

    f0 and G are interpolated linearly between the two points around the crossing, and
    dB/dw is the slope between them.
    """
    frequency, value = _vectors(freq, admittance)
    susceptance = value.imag
    found = []
    for k in range(frequency.size - 1):
        b0, b1 = susceptance[k], susceptance[k + 1]
        if not (b0 < 0.0 <= b1):
            continue
        share = -b0 / (b1 - b0)
        f0 = frequency[k] + share * (frequency[k + 1] - frequency[k])
        conductance = value.real[k] + share * (value.real[k + 1] - value.real[k])
        slope = (b1 - b0) / (2.0 * math.pi * (frequency[k + 1] - frequency[k]))
        found.append((float(f0), float(conductance), float(conductance / (2.0 * math.pi * f0 * slope))))
    return found


def least_damping(freq, admittance, f_low: float, f_high: float) -> Tuple[float, float]:
    """(least zeta, its f0) over the parallel resonances with f0 in [f_low, f_high].

    The data must cover the band, and a band with no resonance is an error: a node that
    shows none cannot be judged.
    """
    frequency, value = _vectors(freq, admittance)
    if not f_low < f_high:
        raise MeasureError(f"band [{f_low}, {f_high}] is empty")
    if frequency[0] > f_low or frequency[-1] < f_high:
        raise MeasureError(f"data cover {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, not the band "
                           f"{f_low:.4g} to {f_high:.4g} Hz")
    inside = [(zeta, f0) for f0, _, zeta in parallel_resonances(frequency, value) if f_low <= f0 <= f_high]
    if not inside:
        raise MeasureError(f"no parallel resonance between {f_low:.4g} and {f_high:.4g} Hz")
    zeta, f0 = min(inside)
    return zeta, f0
