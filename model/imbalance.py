"""Pair imbalance at the balun from the output pair's mismatch spread of g_m2

Samples of one unit stack's y21 (one CS finger under its cascode finger) give the unit's
relative spread of magnitude, sigma_u, and of phase, sigma_phi.  A side is N independent
units in parallel, so its y21 spreads by sigma_u / sqrt(N); the difference between the two
sides by sqrt(2) times that.  The imbalance at the balun is three of those sigmas:

    amplitude:  20 log10(1 + 3 sqrt(2 / N) sigma_u)   dB
    phase:      3 sqrt(2 / N) sigma_phi               degrees
"""

from __future__ import annotations

import math

import numpy as np

from model.balun import ModelError

__all__ = ["three_sigma"]


def three_sigma(y_units, fingers: int):
    """(amplitude dB, phase degrees): 3-sigma imbalance of two sides of fingers units"""
    y = np.asarray(y_units, dtype=complex)
    if y.ndim != 1 or y.size < 3:
        raise ModelError(f"{y.size} unit samples; at least 3 are needed")
    if not np.all(np.isfinite(y)) or np.any(y == 0):
        raise ModelError("unit samples hold zero, nan or inf")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise ModelError(f"fingers {fingers!r} is not a whole number from 1 up")
    magnitude = np.abs(y)
    sigma_u = float(np.std(magnitude, ddof=1) / np.mean(magnitude))
    # phases about their mean, unwrapped against it
    mean = np.mean(y / magnitude)
    sigma_phi = float(np.degrees(np.std(np.angle(y / mean), ddof=1)))
    scale = 3.0 * math.sqrt(2.0 / fingers)
    return 20.0 * math.log10(1.0 + scale * sigma_u), scale * sigma_phi
