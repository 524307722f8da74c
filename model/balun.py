"""The balun in closed form: primary impedance into the load, efficiency, tank

The balun is the specification's lumped coupled pair: primary Lp with its series loss
Rp = w Lp / Qp, secondary Ls with Rs = w Ls / Qs, mutual inductance M = k sqrt(Lp Ls),
the secondary loaded by R_L.  With I1 into the primary,

    Z_bal = Rp + j w Lp + (w M)^2 / (Rs + j w Ls + R_L)       primary impedance into R_L
    eta   = (w M)^2 R_L / |Rs + j w Ls + R_L|^2 / Re(Z_bal)   P_load / P_primary

The tank is the total capacitance C across the primary:

    Z_p = 1 / (j w C + 1 / Z_bal),   R_P = 1 / Re(1 / Z_p) = 1 / Re(1 / Z_bal)

and C_res = -Im(1 / Z_bal) / w is the capacitance that resonates the loaded primary.
"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass

__all__ = ["ModelError", "Balun", "read_balun", "Z_bal", "eta", "Z_p", "R_P", "C_res"]


class ModelError(ValueError):
    """Input that cannot give a true figure."""


@dataclass(frozen=True)
class Balun:
    """The specification's values of one winding: henry, quality factors, k, hertz"""
    Lp: float
    Ls: float
    Qp: float
    Qs: float
    k: float
    f0: float


# .param names in balun/*.sp
_NAMES = {"lp": "Lp", "ls": "Ls", "qp": "Qp", "qs": "Qs", "kps": "k", "f0": "f0"}
_NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def read_balun(path: str) -> Balun:
    """Lp, Ls, Qp, Qs, k and f0 from the plain-number .param lines of a balun netlist.

    Each must appear exactly once, as a plain number (no suffix, no expression).
    """
    found = {}
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ModelError(f"{path}: {error}") from None
    for line in text.splitlines():
        words = line.split("*", 1)[0].strip()
        if not words.lower().startswith(".param"):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", words[len(".param"):]):
            key = name.lower()
            if key not in _NAMES:
                continue
            if key in found:
                raise ModelError(f"{path}: .param {name} given twice")
            if not _NUMBER.match(value):
                raise ModelError(f"{path}: .param {name} = {value!r} is not a plain number")
            found[key] = float(value)
    missing = sorted(set(_NAMES) - set(found))
    if missing:
        raise ModelError(f"{path}: no .param for {', '.join(missing)}")
    balun = Balun(**{_NAMES[key]: value for key, value in found.items()})
    for name in ("Lp", "Ls", "Qp", "Qs", "f0"):
        if not getattr(balun, name) > 0:
            raise ModelError(f"{path}: {name} = {getattr(balun, name)!r} is not above zero")
    if not 0 < balun.k < 1:
        raise ModelError(f"{path}: k = {balun.k!r} is not between 0 and 1")
    return balun


def _w(f: float) -> float:
    if not (math.isfinite(f) and f > 0):
        raise ModelError(f"frequency {f!r} is not above zero")
    return 2.0 * math.pi * f


def _secondary(b: Balun, f: float, r_load: float):
    w = _w(f)
    if not r_load > 0:
        raise ModelError(f"load {r_load!r} ohm is not above zero")
    wm = w * b.k * math.sqrt(b.Lp * b.Ls)
    z22 = w * b.Ls / b.Qs + 1j * w * b.Ls + r_load
    return w, wm, z22


def Z_bal(b: Balun, f: float, r_load: float = 50.0) -> complex:
    """Primary impedance of the balun with r_load on its secondary, ohm"""
    w, wm, z22 = _secondary(b, f, r_load)
    return w * b.Lp / b.Qp + 1j * w * b.Lp + wm ** 2 / z22


def eta(b: Balun, f: float, r_load: float = 50.0) -> float:
    """Power into r_load over power into the primary"""
    _, wm, z22 = _secondary(b, f, r_load)
    return wm ** 2 * r_load / abs(z22) ** 2 / Z_bal(b, f, r_load).real


def Z_p(b: Balun, f: float, C: float, r_load: float = 50.0) -> complex:
    """The tank: the primary into r_load with C across it, ohm"""
    return 1.0 / (1j * _w(f) * C + 1.0 / Z_bal(b, f, r_load))


def R_P(b: Balun, f: float, r_load: float = 50.0) -> float:
    """Parallel resistance of the loaded primary (the tank's at resonance), ohm"""
    return 1.0 / (1.0 / Z_bal(b, f, r_load)).real


def C_res(b: Balun, f: float, r_load: float = 50.0) -> float:
    """Capacitance across the primary that resonates it at f, farad"""
    return -(1.0 / Z_bal(b, f, r_load)).imag / _w(f)
