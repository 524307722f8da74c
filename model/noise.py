"""Output noise floor of Nitrel, an estimate from ngspice's .noise

ngspice's devices are silent in a transient and it has no periodic noise analysis; this is
the small-signal noise at 4.5 GHz about the operating point, an estimate.  The output
density S (V/sqrt(Hz)) across the noiseless load R_L gives the floor delivered to it,
10 log10(S^2 / R_L / 1 mW) dBm/Hz.  The generators' densities add in power.
"""

from __future__ import annotations

import math
import re

from model.balun import ModelError

__all__ = ["read_print", "floor_dbm_hz", "share", "is_res_high_po"]

_LINE = re.compile(r"^(\S+)\s*=\s*([-+0-9.eE]+)\s*$")


def read_print(path: str):
    """{name: value} of the 'name = value' lines that ngspice's print all wrote"""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ModelError(f"{path}: {error}") from None
    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = _LINE.match(line.strip())
        if match is None:
            raise ModelError(f"{path}: unreadable line {line.strip()!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise ModelError(f"{path}: {match.group(1)} = {match.group(2)!r} is not a number") from None
        if not math.isfinite(value) or value < 0:
            raise ModelError(f"{path}: {match.group(1)} = {value!r}")
        values[match.group(1)] = value
    if "onoise_spectrum" not in values:
        raise ModelError(f"{path}: no onoise_spectrum")
    return values


def floor_dbm_hz(density: float, r_load: float = 50.0) -> float:
    """Noise power per hertz delivered to r_load by a density across it, dBm/Hz"""
    if not density > 0 or not r_load > 0:
        raise ModelError(f"density {density!r} or load {r_load!r} is not above zero")
    return 10.0 * math.log10(density ** 2 / r_load / 1e-3)


def is_res_high_po(name: str) -> bool:
    """A generator of the kit's res_high_po: its body or head resistor, thermal part"""
    return bool(re.fullmatch(r"onoise_r\..*\.(rbody|rhead)", name))


def share(values, pick) -> float:
    """Share of the output noise power from the generators that pick chooses"""
    total = values["onoise_spectrum"] ** 2
    if not total > 0:
        raise ModelError("output noise is zero")
    chosen = [name for name in values if pick(name)]
    if not chosen:
        raise ModelError("no noise generator matches")
    return sum(values[name] ** 2 for name in chosen) / total
