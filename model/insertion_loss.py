"""Minimum insertion loss of a coupled winding pair

The equations are those of "On-Chip RF Transformer Performance Improvement Technique",
section "Transformer Figure of Merit": IL_min = 1/G_max (5), G_max = eta_max =
1/(1 + 2(x + sqrt(x^2 + x))) (6), with x = 1/(k^2 Qp Qs) (10), which is (11) in dB.
"""

import math

__all__ = ["InsertionLossError", "loss_factor", "eta_max", "g_max", "il_min", "il_min_db"]


class InsertionLossError(ValueError):
    """k or Q that give no physical insertion loss."""


def _positive(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise InsertionLossError(f"{what} = {value!r} is not a number") from None
    if not math.isfinite(number) or number <= 0:
        raise InsertionLossError(f"{what} = {number!r} must be finite and above zero")
    return number


def loss_factor(k, qp, qs):
    """x = 1/(k^2 Qp Qs), equation (10)"""
    coupling = _positive(k, "k")
    if coupling > 1:
        raise InsertionLossError(f"k = {coupling!r} is above 1")
    return 1.0 / (coupling ** 2 * _positive(qp, "Qp") * _positive(qs, "Qs"))


def eta_max(x):
    """Maximum efficiency 1/(1 + 2(x + sqrt(x^2 + x))), equation (6)"""
    x = _positive(x, "x")
    return 1.0 / (1.0 + 2.0 * (x + math.sqrt(x * x + x)))


def g_max(x):
    """Maximum available gain, equal to eta_max for the transformer, equation (6)"""
    return eta_max(x)


def il_min(k, qp, qs):
    """IL_min = 1/G_max as a power ratio, equation (5)"""
    return 1.0 / g_max(loss_factor(k, qp, qs))


def il_min_db(k, qp, qs):
    """IL_min in dB, equation (11)"""
    return 10.0 * math.log10(il_min(k, qp, qs))
