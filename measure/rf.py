"""S-parameter figures

Mixed-mode reduction of the three-port (inp, inn, rfout), Rollett stability factors,
decibels, and the worst value over a band.  Every function raises MeasureError rather
than return a number that the data cannot support.
"""

from __future__ import annotations

import math
from typing import Sequence, Tuple, Union

import numpy as np

from measure.wrdata import WrData, WrdataError

__all__ = [
    "MeasureError",
    "mixed_mode_3port",
    "common_mode_3port",
    "s_from_columns",
    "rollett",
    "db20",
    "db10",
    "band_min",
    "at_frequency",
    "group_delay",
]

# Relative tolerance on frequencies (band edges, spot frequencies)
FREQUENCY_TOLERANCE = 1e-9


class MeasureError(ValueError):
    """Input that cannot give a true figure."""


# ---- input checks ----

def _finite_array(x, what: str, complex_ok: bool = True) -> np.ndarray:
    """x as a non-empty numpy array with only finite values."""
    try:
        array = np.asarray(x)
    except Exception as exc:  # ragged lists and the like
        raise MeasureError(f"{what}: not an array ({exc})") from None
    if not np.issubdtype(array.dtype, np.number):
        raise MeasureError(f"{what}: not numeric (dtype {array.dtype})")
    if array.size == 0:
        raise MeasureError(f"{what}: empty")
    if np.iscomplexobj(array) and not complex_ok:
        raise MeasureError(f"{what}: complex where a real value is needed")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{what}: holds nan or inf")
    return array


def _s_stack(s, ports: int, what: str = "s") -> np.ndarray:
    """s as a complex (N, ports, ports) array."""
    array = _finite_array(s, what)
    if array.ndim != 3 or array.shape[1:] != (ports, ports):
        raise MeasureError(f"{what}: shape {array.shape}, expected (N, {ports}, {ports})")
    return array.astype(complex)


def _frequency_axis(freq, count: int) -> np.ndarray:
    """freq as a strictly increasing real 1-D array of length count."""
    f = _finite_array(freq, "freq", complex_ok=False).astype(float)
    if f.ndim != 1:
        raise MeasureError(f"freq: shape {f.shape}, expected one dimension")
    if f.shape[0] != count:
        raise MeasureError(f"freq has {f.shape[0]} points, the values {count}")
    if f.size > 1 and np.any(np.diff(f) <= 0):
        raise MeasureError("freq does not increase strictly")
    return f


# ---- mixed-mode reduction ----

def mixed_mode_3port(s) -> np.ndarray:
    """Differential-input two-port of the (inp, inn, rfout) three-port.

    s is (N, 3, 3) complex, s[:, i-1, j-1] = S(i, j), all ports 50 ohm: port 1 inp,
    port 2 inn, port 3 rfout.  Returns (N, 2, 2): port 1 the pure differential mode of
    ports 1 and 2 (100 ohm), port 2 the single-ended output (50 ohm):
    Sdd11 = (S11 - S12 - S21 + S22)/2, S21 = (S31 - S32)/sqrt(2),
    S12 = (S13 - S23)/sqrt(2), S22 = S33.
    """
    s = _s_stack(s, 3)
    out = np.empty((s.shape[0], 2, 2), dtype=complex)
    root2 = math.sqrt(2.0)
    out[:, 0, 0] = (s[:, 0, 0] - s[:, 0, 1] - s[:, 1, 0] + s[:, 1, 1]) / 2.0
    out[:, 1, 0] = (s[:, 2, 0] - s[:, 2, 1]) / root2
    out[:, 0, 1] = (s[:, 0, 2] - s[:, 1, 2]) / root2
    out[:, 1, 1] = s[:, 2, 2]
    return out


def common_mode_3port(s) -> np.ndarray:
    """Common-mode-input two-port of the (inp, inn, rfout) three-port.

    As mixed_mode_3port, with port 1 the common mode of ports 1 and 2 (25 ohm):
    Scc11 = (S11 + S12 + S21 + S22)/2, S21 = (S31 + S32)/sqrt(2),
    S12 = (S13 + S23)/sqrt(2), S22 = S33.
    """
    s = _s_stack(s, 3)
    out = np.empty((s.shape[0], 2, 2), dtype=complex)
    root2 = math.sqrt(2.0)
    out[:, 0, 0] = (s[:, 0, 0] + s[:, 0, 1] + s[:, 1, 0] + s[:, 1, 1]) / 2.0
    out[:, 1, 0] = (s[:, 2, 0] + s[:, 2, 1]) / root2
    out[:, 0, 1] = (s[:, 0, 2] + s[:, 1, 2]) / root2
    out[:, 1, 1] = s[:, 2, 2]
    return out


# ---- matrix from wrdata columns ----

def s_from_columns(data: WrData, names: Union[str, Sequence[Sequence[str]]] = "S_{i}_{j}",
                   ports: int = 3) -> np.ndarray:
    """(N, ports, ports) complex S matrix from the complex vectors of a wrdata table.

    names is either a pattern with {i} (receiving port) and {j} (driven port), the
    default "S_{i}_{j}" being ngspice's naming of its sp analysis (S_3_1 is S(3, 1),
    port 3 receiving, port 1 driven), or a ports x ports table of vector names with
    names[i-1][j-1] naming S(i, j).  The table's scale must be frequency.  A missing
    vector, or one read as real (a column of its pair missing), raises MeasureError.
    """
    if not isinstance(data, WrData):
        raise MeasureError(f"s_from_columns needs a WrData, got {type(data).__name__}")
    if not isinstance(ports, int) or ports < 1:
        raise MeasureError(f"ports must be a positive integer, got {ports!r}")
    if data.scale_name.lower() != "frequency":
        raise MeasureError(f"{data.path}: scale is {data.scale_name!r}, not frequency")
    # Name each entry
    if isinstance(names, str):
        if "{i}" not in names or "{j}" not in names:
            raise MeasureError(f"name pattern {names!r} lacks {{i}} or {{j}}")
        table = [[names.format(i=i, j=j) for j in range(1, ports + 1)] for i in range(1, ports + 1)]
    else:
        table = [list(row) for row in names]
        if len(table) != ports or any(len(row) != ports for row in table):
            raise MeasureError(f"names must be a {ports} x {ports} table")
    # Collect the vectors
    count = data.scale.shape[0]
    s = np.empty((count, ports, ports), dtype=complex)
    for i in range(ports):
        for j in range(ports):
            name = table[i][j]
            try:
                vector = data.get(name)
            except WrdataError as exc:
                raise MeasureError(str(exc)) from None
            if not np.iscomplexobj(vector):
                raise MeasureError(
                    f"{data.path}: {name!r} has one column; an S-parameter has two (real, imaginary)"
                )
            if vector.shape != (count,):
                raise MeasureError(f"{data.path}: {name!r} has shape {vector.shape}, the scale ({count},)")
            s[:, i, j] = vector
    return _s_stack(s, ports, f"{data.path}")


# ---- stability ----

def rollett(s2) -> Tuple[np.ndarray, np.ndarray]:
    """Rollett K and the mu factor of an (N, 2, 2) S array.

    K = (1 - |S11|^2 - |S22|^2 + |D|^2) / (2 |S12 S21|), D = S11 S22 - S12 S21;
    mu = (1 - |S11|^2) / (|S22 - D conj(S11)| + |S12 S21|).
    Where S12 S21 = 0 (a unilateral network) K is +inf (or -inf if its numerator is
    negative); mu stays finite there unless its own denominator is zero too, when it
    is +-inf the same way.  A 0/0 raises MeasureError.  band_min refuses inf, so take
    the worst K of an ideal unilateral model from mu instead.
    """
    s = _s_stack(s2, 2, "s2")
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    k_top = 1.0 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2
    k_bottom = 2.0 * abs(s12 * s21)
    mu_top = 1.0 - abs(s11) ** 2
    mu_bottom = abs(s22 - delta * np.conj(s11)) + abs(s12 * s21)
    return _ratio(k_top, k_bottom, "K"), _ratio(mu_top, mu_bottom, "mu")


def _ratio(top: np.ndarray, bottom: np.ndarray, what: str) -> np.ndarray:
    """top / bottom with a signed inf for a zero bottom; 0/0 raises."""
    undefined = (bottom == 0) & (top == 0)
    if np.any(undefined):
        k = int(np.nonzero(undefined)[0][0])
        raise MeasureError(f"{what} is 0/0 at point {k}")
    with np.errstate(divide="ignore", invalid="ignore"):
        return np.where(bottom == 0, np.sign(top) * np.inf, top / np.where(bottom == 0, 1.0, bottom))


# ---- group delay ----

# Largest phase step between neighbouring points that unwrapping can tell from a wrap of 2 pi
PHASE_STEP_LIMIT = math.pi / 2


def group_delay(freq, values) -> Tuple[np.ndarray, np.ndarray]:
    """(inner frequencies, group delay in s) of a complex response on freq.

    tau_g = -d(phi)/d(omega), omega = 2 pi f, with phi the phase unwrapped along freq.
    The derivative is numpy's second-order central difference (on an uneven grid too),
    so it is given at the inner points only: freq[1:-1].  A table whose phase moves by
    more than pi/2 between neighbours is too coarse to unwrap and raises MeasureError,
    as does a zero value (no phase) or fewer than three points.
    """
    response = _finite_array(values, "values")
    if response.ndim != 1:
        raise MeasureError(f"values: shape {response.shape}, expected one dimension")
    f = _frequency_axis(freq, response.shape[0])
    if f.size < 3:
        raise MeasureError(f"group delay needs three or more points, got {f.size}")
    if np.any(response == 0):
        k = int(np.nonzero(response == 0)[0][0])
        raise MeasureError(f"the response is zero at {f[k]:.9g} Hz: it has no phase there")
    phase = np.unwrap(np.angle(response.astype(complex)))
    # Check that neighbours are close enough to unwrap
    step = np.abs(np.diff(phase))
    if np.any(step > PHASE_STEP_LIMIT):
        k = int(np.argmax(step))
        raise MeasureError(
            f"the phase moves {step[k]:.3g} rad from {f[k]:.9g} to {f[k + 1]:.9g} Hz, over pi/2: "
            "the grid is too coarse for its group delay"
        )
    tau = -np.gradient(phase, 2.0 * math.pi * f)
    return f[1:-1].copy(), tau[1:-1]


# ---- decibels ----

def db20(x):
    """20 log10 |x| (amplitude ratio); zero, nan or inf raises."""
    array = _finite_array(x, "db20 input")
    magnitude = np.abs(array)
    if np.any(magnitude == 0):
        raise MeasureError("db20 of zero")
    result = 20.0 * np.log10(magnitude)
    return float(result) if result.ndim == 0 else result


def db10(x):
    """10 log10 x (power ratio); x must be real and above zero."""
    array = _finite_array(x, "db10 input", complex_ok=False)
    if np.any(array <= 0):
        raise MeasureError("db10 of a power that is zero or negative")
    result = 10.0 * np.log10(array.astype(float))
    return float(result) if result.ndim == 0 else result


# ---- band and spot values ----

def band_min(freq, values, f_low: float, f_high: float) -> Tuple[float, float]:
    """(smallest value, its frequency) over the closed band [f_low, f_high].

    The data must reach both band edges (within 1e-9 relative) and hold at least one
    point in the band; values must be real and finite.  A tie goes to the lowest
    frequency.
    """
    data_values = _finite_array(values, "values", complex_ok=False).astype(float)
    if data_values.ndim != 1:
        raise MeasureError(f"values: shape {data_values.shape}, expected one dimension")
    f = _frequency_axis(freq, data_values.shape[0])
    low, high = _band_edges(f_low, f_high)
    slack_low, slack_high = FREQUENCY_TOLERANCE * abs(low), FREQUENCY_TOLERANCE * abs(high)
    # Check coverage of both edges
    if f[0] > low + slack_low:
        raise MeasureError(f"data start at {f[0]:.6g} Hz, above the band edge {low:.6g} Hz")
    if f[-1] < high - slack_high:
        raise MeasureError(f"data end at {f[-1]:.6g} Hz, below the band edge {high:.6g} Hz")
    inside = (f >= low - slack_low) & (f <= high + slack_high)
    if not np.any(inside):
        raise MeasureError(f"no data point in the band {low:.6g} to {high:.6g} Hz")
    # Pick the worst
    index = np.nonzero(inside)[0]
    k = int(index[np.argmin(data_values[index])])
    return float(data_values[k]), float(f[k])


def _band_edges(f_low, f_high) -> Tuple[float, float]:
    """Band edges as floats, checked."""
    try:
        low, high = float(f_low), float(f_high)
    except (TypeError, ValueError):
        raise MeasureError(f"band edges {f_low!r}, {f_high!r} are not numbers") from None
    if not (math.isfinite(low) and math.isfinite(high)):
        raise MeasureError("band edge is nan or inf")
    if low > high:
        raise MeasureError(f"band edges reversed: {low:.6g} > {high:.6g}")
    return low, high


def at_frequency(freq, values, f0: float):
    """values at the one point of freq within 1e-9 relative of f0 (no interpolation).

    values has the frequency as its first axis (a vector, or an (N, 2, 2) S array,
    whose (2, 2) matrix is then returned).
    """
    data_values = _finite_array(values, "values")
    if data_values.ndim < 1:
        raise MeasureError("values: a scalar, expected one value per frequency")
    f = _frequency_axis(freq, data_values.shape[0])
    try:
        target = float(f0)
    except (TypeError, ValueError):
        raise MeasureError(f"f0 {f0!r} is not a number") from None
    if not math.isfinite(target) or target <= 0:
        raise MeasureError(f"f0 {target!r} is not a positive frequency")
    hits = np.nonzero(np.abs(f - target) <= FREQUENCY_TOLERANCE * target)[0]
    if hits.size == 0:
        raise MeasureError(
            f"no point at {target:.9g} Hz (data from {f[0]:.6g} to {f[-1]:.6g} Hz, {f.size} points)"
        )
    if hits.size > 1:
        raise MeasureError(f"{hits.size} points within 1e-9 of {target:.9g} Hz")
    value = data_values[int(hits[0])]
    if value.ndim == 0:
        return complex(value) if np.iscomplexobj(value) else float(value)
    return value.copy()
