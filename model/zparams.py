"""Coupled-winding figures from a two-port Touchstone file

L and Q of each winding and k at one frequency, from Z as in "On-Chip RF Transformer
Performance Improvement Technique", section "Transformer Figure of Merit" (equations 8
and 9, k taken as k_Im): Q = Im Z11 / Re Z11, k = Im Z21 / sqrt(Im Z11 Im Z22).
"""

import math
import os
import warnings
from dataclasses import dataclass

import numpy as np

__all__ = ["F0", "ZParamError", "Windings", "read_touchstone", "z_at", "inductance", "quality", "coupling",
           "windings", "extract"]

F0 = 4.5e9

# Relative tolerance on the spot frequency (a float equality, not a window)
FREQUENCY_TOLERANCE = 1e-9
# Relative tolerance on Z12 against Z21 (Touchstone from ngspice keeps 7 digits)
RECIPROCITY_TOLERANCE = 1e-4

UNITS = {"hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}
FIELDS = 9


class ZParamError(ValueError):
    """A Touchstone file, or a Z matrix, that gives no true winding figures."""


@dataclass(frozen=True)
class Windings:
    """L in henry, Q and k of a coupled pair at one frequency (port 1 is winding 1)"""

    l1: float
    l2: float
    q1: float
    q2: float
    k: float
    frequency: float


def _scan(path, text):
    """Frequencies in Hz of a two-port Touchstone 1 text, checked line by line."""
    unit = None
    frequencies = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.partition("!")[0].strip()
        if not line:
            continue
        where = f"{path}:{number}"

        # option line
        if line.startswith("#"):
            if unit is not None:
                raise ZParamError(f"{where}: a second option line")
            if frequencies:
                raise ZParamError(f"{where}: the option line comes after data")
            # the fields may come in any order; the unit defaults to GHz
            units = [UNITS[word] for word in line[1:].lower().split() if word in UNITS]
            if len(units) > 1:
                raise ZParamError(f"{where}: more than one frequency unit")
            unit = units[0] if units else 1e9
            continue
        if line.startswith("["):
            raise ZParamError(f"{where}: Touchstone 2 keyword {line.split()[0]!r}; only version 1 is read")
        if unit is None:
            try:
                float(line.split()[0])
            except ValueError:
                raise ZParamError(f"{where}: {line[:40]!r} is not a Touchstone line") from None
            raise ZParamError(f"{where}: data before the option line (# Hz S RI R 50): "
                              "its unit and format would be guessed")

        # data row: frequency and four complex pairs
        fields = line.split()
        if len(fields) != FIELDS:
            raise ZParamError(f"{where}: {len(fields)} fields; a two-port row has {FIELDS}")
        values = []
        for field in fields:
            try:
                value = float(field)
            except ValueError:
                raise ZParamError(f"{where}: {field!r} is not a number") from None
            if not math.isfinite(value):
                raise ZParamError(f"{where}: {field!r} is not finite")
            values.append(value)
        frequency = values[0] * unit
        if frequencies and frequency <= frequencies[-1]:
            raise ZParamError(f"{where}: frequency {frequency:.9g} Hz does not increase "
                              f"(previous {frequencies[-1]:.9g} Hz)")
        frequencies.append(frequency)
    if unit is None:
        raise ZParamError(f"{path}: no option line; not a Touchstone file")
    if not frequencies:
        raise ZParamError(f"{path}: no data rows")
    return np.array(frequencies)


def read_touchstone(path):
    """(frequency in Hz, Z as an (N, 2, 2) complex array) of a two-port Touchstone file"""
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise ZParamError(f"{path}: no such file")
    if not path.lower().endswith(".s2p"):
        raise ZParamError(f"{path}: a two-port Touchstone file must be named .s2p")
    try:
        with open(path, encoding="ascii") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise ZParamError(f"{path}: cannot be read as text ({error})") from None
    frequencies = _scan(path, text)

    # Convert with scikit-rf once the text has passed the scan
    import skrf

    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            network = skrf.Network(path)
            z = network.z
    except Exception as error:
        raise ZParamError(f"{path}: scikit-rf cannot read it ({type(error).__name__}: {error})") from None
    if z.shape != (frequencies.size, 2, 2) or not np.allclose(network.f, frequencies, rtol=1e-12, atol=0):
        raise ZParamError(f"{path}: scikit-rf read {network.f.size} frequencies, the file has {frequencies.size}")
    if not np.all(np.isfinite(z)):
        raise ZParamError(f"{path}: Z is not finite (S at 1, an open port)")
    return np.asarray(network.f, dtype=float), z


def z_at(frequency, z, f0=F0):
    """The 2 x 2 Z at exactly f0 (within 1e-9 relative); no interpolation"""
    hits = np.nonzero(np.abs(np.asarray(frequency) - f0) <= FREQUENCY_TOLERANCE * f0)[0]
    if hits.size != 1:
        listed = ", ".join(f"{f:.9g}" for f in frequency[:6])
        more = " ..." if len(frequency) > 6 else ""
        raise ZParamError(f"no point at exactly {f0:.9g} Hz (the file has {listed}{more} Hz)")
    return z[int(hits[0])]


def inductance(z_self, frequency):
    """L = Im Z / (2 pi f)"""
    return z_self.imag / (2.0 * math.pi * frequency)


def quality(z_self):
    """Q = Im Z / Re Z, equation (8)"""
    return z_self.imag / z_self.real


def coupling(z):
    """k_Im = Im Z21 / sqrt(Im Z11 Im Z22), equation (9) for a reciprocal pair"""
    return z[1, 0].imag / math.sqrt(z[0, 0].imag * z[1, 1].imag)


def windings(z, frequency=F0):
    """Windings of a 2 x 2 Z at frequency, refusing what no lossy coupled pair gives"""
    z = np.asarray(z, dtype=complex)
    if z.shape != (2, 2):
        raise ZParamError(f"Z has shape {z.shape}, expected (2, 2)")
    if not np.all(np.isfinite(z)):
        raise ZParamError("Z holds nan or inf")

    # each winding inductive and lossy
    for port in (0, 1):
        z_self = z[port, port]
        if not z_self.imag > 0:
            raise ZParamError(f"Im Z{port + 1}{port + 1} = {z_self.imag:.6g} ohm: winding {port + 1} is not inductive")
        if not z_self.real > 0:
            raise ZParamError(f"Re Z{port + 1}{port + 1} = {z_self.real:.6g} ohm: winding {port + 1} has no "
                              "loss, so its Q is not finite")

    # reciprocal, and coupled with 0 < k < 1
    if abs(z[0, 1] - z[1, 0]) > RECIPROCITY_TOLERANCE * abs(z[1, 0]):
        raise ZParamError(f"Z12 = {z[0, 1]:.6g} and Z21 = {z[1, 0]:.6g} differ: not a reciprocal winding pair")
    k = coupling(z)
    if not 0 < k < 1:
        raise ZParamError(f"k = {k:.6g} from Im Z21 = {z[1, 0].imag:.6g} ohm: a coupled pair has 0 < k < 1 "
                          "(a negative k is a reversed winding)")

    return Windings(
        l1=float(inductance(z[0, 0], frequency)),
        l2=float(inductance(z[1, 1], frequency)),
        q1=float(quality(z[0, 0])),
        q2=float(quality(z[1, 1])),
        k=float(k),
        frequency=float(frequency),
    )


def extract(path, f0=F0):
    """Windings of a two-port Touchstone file at exactly f0"""
    frequency, z = read_touchstone(path)
    try:
        spot = z_at(frequency, z, f0)
        return windings(spot, f0)
    except ZParamError as error:
        raise ZParamError(f"{os.fspath(path)}: {error}") from None
