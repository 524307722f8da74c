"""Small-signal gain of Nitrel at one frequency, from its blocks' simulated parameters

Differential quantities throughout: a differential voltage is v_p - v_n, a differential
current the current that enters the p terminal and leaves the n one.

    source:        EMF V_s behind R_S (100 ohm differential), P_av = |V_s|^2 / (8 R_S)
    input stage:   V_in = V_s Z_in / (Z_in + R_S)         (the source divides through Z_in)
                   V_g  = A_v1 V_in                        (at the output gates, real load)
    output stack:  I_d  = y21 V_g                          (drains held at AC ground)
    tank:          Y    = g_22 + j w C_tank + 1 / Z_bal    (g_22 = Re y22; C_tank the
                                                            device, wiring and MIM C)
                   V_d  = I_d / Y
    balun:         P_L  = eta |V_d|^2 Re(1 / Z_bal) / 2
    gain:          G_T  = P_L / P_av
                        = 4 R_S eta Re(1/Z_bal) |A_v1 y21 Z_in / (Z_in + R_S)|^2 / |Y|^2

With a matched input (Z_in = R_S), a tank at resonance and g_22 = 0, this is the plan's
G_T = (R_S / 4) eta R_P g_m2^2 A_v1^2, with g_m2 = 2 y21 the transconductance of one side.
"""

from __future__ import annotations

import cmath
import math

from model.balun import ModelError

__all__ = ["source_division", "tank_admittance", "G_T", "G_T_db", "C_tank", "gain_error"]


def _finite(x, what):
    try:
        value = complex(x)
    except (TypeError, ValueError):
        raise ModelError(f"{what} {x!r} is not a number") from None
    if not cmath.isfinite(value):
        raise ModelError(f"{what} is {value!r}")
    return value


def source_division(Z_in, R_S: float = 100.0) -> complex:
    """V_in / V_s for a source of R_S into Z_in"""
    z = _finite(Z_in, "Z_in")
    r = _finite(R_S, "R_S").real
    if not r > 0:
        raise ModelError(f"R_S {R_S!r} is not above zero")
    if z.real < 0:
        raise ModelError(f"Z_in {z!r} has a negative real part")
    return z / (z + r)


def C_tank(y22, f: float) -> float:
    """Total capacitance across the drains: Im(y22) / w, y22 taken with the top's drain loads"""
    y = _finite(y22, "y22")
    if not f > 0:
        raise ModelError(f"frequency {f!r} is not above zero")
    return y.imag / (2.0 * math.pi * f)


def tank_admittance(g_22: float, C: float, Z_bal, f: float) -> complex:
    """Y = g_22 + j w C + 1 / Z_bal across the drains"""
    z = _finite(Z_bal, "Z_bal")
    if z == 0:
        raise ModelError("Z_bal is zero")
    return _finite(g_22, "g_22").real + 1j * 2.0 * math.pi * f * C + 1.0 / z


def G_T(Z_in, A_v1, y21, g_22: float, C: float, Z_bal, eta: float, f: float,
        R_S: float = 100.0) -> float:
    """Transducer gain P_L / P_av (a power ratio)"""
    Y = tank_admittance(g_22, C, Z_bal, f)
    if Y == 0:
        raise ModelError("the tank's admittance is zero")
    if not 0 < eta <= 1:
        raise ModelError(f"eta {eta!r} is not in (0, 1]")
    r_s = _finite(R_S, "R_S").real
    V_d = _finite(A_v1, "A_v1") * _finite(y21, "y21") * source_division(Z_in, r_s) / Y
    P_L = eta * abs(V_d) ** 2 * (1.0 / _finite(Z_bal, "Z_bal")).real / 2.0
    P_av = 1.0 / (8.0 * r_s)
    return P_L / P_av


def G_T_db(*args, **kwargs) -> float:
    """G_T in dB"""
    g = G_T(*args, **kwargs)
    if not g > 0:
        raise ModelError(f"gain {g!r} is not above zero")
    return 10.0 * math.log10(g)


def gain_error(model_db: float, transistors_db: float) -> float:
    """|model - transistors|, dB: the model's error, above or below"""
    for value in (model_db, transistors_db):
        if not math.isfinite(value):
            raise ModelError(f"gain {value!r} is not finite")
    return abs(model_db - transistors_db)
