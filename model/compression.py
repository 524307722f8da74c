"""Compression of Nitrel: the output stack's I_D(V_GS, V_D) under a sine drive, the input
pair's simulated large-signal transfer, and the 1 dB compression point

Output stack.  I(v_gs, v_d) is one side's simulated DC drain current against the offset
of its gates from their bias and its drain voltage.  With the gate at v_gs = V cos(theta)
and the drain swinging in the tank, v_d = V_DD - |V_sw| cos(theta + phi), the side's
fundamental is

    I_1 = (1 / pi) integral over one cycle of I(V cos(theta), v_d(theta)) exp(-j theta)

and the drain swing is the fundamental through the tank as each side sees it:
V_sw = I_1 Z_side, Z_side = Z_p / 2 (Z_p across both drains; the device's own output
conductance is in I).  The two are solved together.  When the drain falls to the
cascode's knee the current, and so I_1, falls: that is the drain-swing limit.  The output
compression is |I_1| over its small-signal value at the same drive.

Input pair.  Its compression is the simulated fundamental at the output gates over the
source EMF at each available power, over the same ratio at the smallest power.  The tone
is stepped every 7 cycles, shorter than the gates' bias networks (15 to 22 ns): a step's
gate bias has not returned to its line.  In a scratch run at ss_hot (2026-12-25) the pair
read 0.08 dB more compressed at -9 dBm and 0.15 dB more at -7 dBm than after 60 cycles a
step; the model is the more pessimistic for it.  The output stack's table is DC, so its gates sit on their lines as they do in a
settled tone.

Output power.  P_out = G_T P_av (compression of the input)^2 (compression of the
output)^2, and P1dB is P_out where the gain has fallen 1 dB from G_T.
"""

from __future__ import annotations

import math

import numpy as np
from scipy.interpolate import RectBivariateSpline

from model.balun import ModelError

__all__ = ["OutputStack", "p_av_dbm", "v_emf_peak", "compression_curve", "p1db"]

THETA_POINTS = 64
ITERATIONS = 60
SMALL = 1e-4   # volt of gate drive taken as small signal


def p_av_dbm(v_emf_peak: float, R_S: float = 100.0) -> float:
    """Available power of a differential EMF of peak v behind R_S, dBm"""
    if not v_emf_peak > 0:
        raise ModelError(f"EMF {v_emf_peak!r} is not above zero")
    return 10.0 * math.log10(v_emf_peak ** 2 / (8.0 * R_S) / 1e-3)


def v_emf_peak(p_dbm: float, R_S: float = 100.0) -> float:
    """Peak differential EMF behind R_S that makes p_dbm available"""
    return math.sqrt(8.0 * R_S * 1e-3 * 10.0 ** (p_dbm / 10.0))


class OutputStack:
    """One side's I(v_gs offset, v_d) table and its fundamental under drive"""

    def __init__(self, v_gs, v_d, current, V_DD: float):
        v_gs = np.asarray(v_gs, dtype=float)
        v_d = np.asarray(v_d, dtype=float)
        current = np.asarray(current, dtype=float)
        if v_gs.ndim != 1 or v_d.ndim != 1 or current.shape != (v_gs.size, v_d.size):
            raise ModelError(f"table shape {current.shape}, axes {v_gs.size} x {v_d.size}")
        if v_gs.size < 4 or v_d.size < 4:
            raise ModelError("table needs at least 4 points on each axis")
        if np.any(np.diff(v_gs) <= 0) or np.any(np.diff(v_d) <= 0):
            raise ModelError("table axes do not increase strictly")
        if not np.all(np.isfinite(current)):
            raise ModelError("table holds nan or inf")
        if not v_gs[0] < 0 < v_gs[-1]:
            raise ModelError("the gate offsets do not span the bias point (0)")
        if not v_d[0] < V_DD < v_d[-1]:
            raise ModelError(f"the drain voltages do not span V_DD = {V_DD}")
        self.v_gs, self.v_d, self.V_DD = v_gs, v_d, float(V_DD)
        self._spline = RectBivariateSpline(v_gs, v_d, current, kx=3, ky=3)
        theta = 2.0 * np.pi * np.arange(THETA_POINTS) / THETA_POINTS
        self._cos, self._exp = np.cos(theta), np.exp(-1j * theta)
        self._theta = theta

    def I_D(self, v_gs, v_d):
        """Interpolated current at points inside the table"""
        v_gs, v_d = np.asarray(v_gs, float), np.asarray(v_d, float)
        if np.any(v_gs < self.v_gs[0]) or np.any(v_gs > self.v_gs[-1]):
            raise ModelError(f"gate swing beyond the table ({self.v_gs[0]:.3g} to {self.v_gs[-1]:.3g} V)")
        if np.any(v_d < self.v_d[0]) or np.any(v_d > self.v_d[-1]):
            raise ModelError(f"drain swing beyond the table ({self.v_d[0]:.3g} to {self.v_d[-1]:.3g} V)")
        return self._spline.ev(v_gs, v_d)

    def fundamental(self, V: float, Z_side: complex):
        """(I_1, V_sw): the side's fundamental current (complex, peak) and drain swing"""
        z = complex(Z_side)
        v_sw = 0j
        i_1 = 0j
        for _ in range(ITERATIONS):
            v_d = self.V_DD - np.real(v_sw * np.exp(1j * self._theta))
            current = self.I_D(V * self._cos, v_d)
            new = 2.0 * np.mean(current * self._exp)
            if abs(new - i_1) <= 1e-9 * max(abs(new), 1e-12):
                i_1 = new
                break
            i_1 = new if i_1 == 0 else 0.5 * (i_1 + new)
            v_sw = i_1 * z
        else:
            raise ModelError(f"drain swing did not settle at a gate drive of {V:.4g} V")
        return i_1, abs(i_1 * z)

    def compression(self, V: float, Z_side: complex) -> float:
        """|I_1(V)| over its small-signal value at V (1 = linear)"""
        small, _ = self.fundamental(SMALL, Z_side)
        large, _ = self.fundamental(V, Z_side)
        return abs(large) / (abs(small) * V / SMALL)


def compression_curve(pin_dbm, comp_in_db, G_T_db: float, A_s: float, c_gate: float,
                      stack: OutputStack, Z_p: complex, R_S: float = 100.0):
    """(pin_dbm, pout_dbm, swing_v) at each available input power of pin_dbm.

    comp_in_db is the input pair's compression at each pin (0 when linear), A_s = |V_g /
    V_s| the small-signal gain from the source EMF to the output gates (differential),
    c_gate the share of a side's gate voltage that reaches its devices' gates.
    swing_v is each side's peak drain swing.  The curve ends where the gate or drain swing
    leaves the table (p1db then refuses a curve that has not fallen by 1 dB).
    """
    pin = np.asarray(pin_dbm, float)
    comp_in = np.asarray(comp_in_db, float)
    if pin.shape != comp_in.shape or pin.ndim != 1 or pin.size < 2:
        raise ModelError("pin_dbm and comp_in_db must be equal vectors of two points or more")
    if np.any(np.diff(pin) <= 0):
        raise ModelError("pin_dbm does not increase strictly")
    if not (A_s > 0 and 0 < c_gate <= 1.5):
        raise ModelError(f"A_s {A_s!r} or c_gate {c_gate!r} out of range")
    z_side = complex(Z_p) / 2.0
    pout, swing = [], []
    small, _ = stack.fundamental(SMALL, z_side)
    for p, c in zip(pin, comp_in):
        v_gate = c_gate * A_s * v_emf_peak(p, R_S) * 10.0 ** (c / 20.0) / 2.0
        try:
            large, v_sw = stack.fundamental(v_gate, z_side)
        except ModelError:
            # the drive has left the table: the curve ends at the last power inside it
            if len(pout) < 2:
                raise
            break
        comp_out = abs(large) / (abs(small) * v_gate / SMALL)
        pout.append(p + G_T_db + c + 20.0 * math.log10(comp_out))
        swing.append(v_sw)
    return pin[:len(pout)], np.array(pout), np.array(swing)


def p1db(pin_dbm, pout_dbm, G_T_db: float, swing=None):
    """(P1dB output power, dBm; the swing there) where P_out - P_in first falls to G_T - 1.

    Interpolated linearly between the two points around the crossing.  Raises when the
    curve never falls by 1 dB, or already has at its first point.
    """
    pin = np.asarray(pin_dbm, float)
    pout = np.asarray(pout_dbm, float)
    if pin.shape != pout.shape or pin.size < 2:
        raise ModelError("pin and pout must be equal vectors of two points or more")
    drop = G_T_db - (pout - pin)
    if drop[0] >= 1.0:
        raise ModelError(f"already {drop[0]:.3g} dB compressed at the first input power {pin[0]:.3g} dBm")
    above = np.nonzero(drop >= 1.0)[0]
    if above.size == 0:
        raise ModelError(f"the gain never falls by 1 dB up to {pin[-1]:.3g} dBm in "
                         f"(least {drop.max():.3g} dB)")
    k = int(above[0])
    t = (1.0 - drop[k - 1]) / (drop[k] - drop[k - 1])
    point = pout[k - 1] + t * (pout[k] - pout[k - 1])
    if swing is None:
        return float(point), None
    sw = np.asarray(swing, float)
    return float(point), float(sw[k - 1] + t * (sw[k] - sw[k - 1]))
