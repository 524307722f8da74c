"""Settling and device-stress figures of transient waveforms"""

from __future__ import annotations

import numpy as np

from measure.rf import MeasureError

__all__ = ["settle_time", "value_at", "window_peak", "device_stress"]


def _series(t, v, what, least=2):
    try:
        time = np.asarray(t, dtype=float)
        value = np.asarray(v, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{what}: not a real array ({error})") from None
    if time.ndim != 1 or time.shape != value.shape or time.size < least:
        raise MeasureError(f"{what}: time and value must be equal one-dimensional arrays of {least} points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError(f"{what}: holds nan or inf")
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{what}: time does not increase strictly")
    return time, value


def _inside(time, t_start, t_stop, what):
    if not t_start < t_stop:
        raise MeasureError(f"{what}: window {t_start:.6g} to {t_stop:.6g} s is empty")
    if t_start < time[0] or t_stop > time[-1]:
        raise MeasureError(f"{what}: window {t_start:.6g} to {t_stop:.6g} s leaves the data "
                           f"({time[0]:.6g} to {time[-1]:.6g} s)")


def value_at(t, v, t_at, what="v"):
    """v at time t_at, interpolated linearly; t_at must lie within the data."""
    time, value = _series(t, v, what)
    _inside(time, t_at, np.nextafter(t_at, np.inf), what)
    return float(np.interp(t_at, time, value))


def settle_time(t, v, t_from, t_final, tolerance=0.01, what="v", final=None):
    """Time after t_from at which v last stood outside tolerance x |final| of its final value.

    The final value is given (for example the operating point), or else v at t_final; the
    search ends at t_final.  Returns 0 if v never leaves the band after t_from, and
    t_final - t_from if it is still outside at t_final.  The band is relative, so a final
    value of zero raises.
    """
    time, value = _series(t, v, what)
    _inside(time, t_from, t_final, what)
    if final is None:
        final = float(np.interp(t_final, time, value))
    elif not np.isfinite(final):
        raise MeasureError(f"{what}: final value {final!r} is not finite")
    final = float(final)
    if final == 0:
        raise MeasureError(f"{what}: final value is zero; a relative band has no width")
    band = tolerance * abs(final)
    # Look at t_from, the points between and t_final
    grid = np.concatenate([[t_from], time[(time > t_from) & (time < t_final)], [t_final]])
    error = np.abs(np.interp(grid, time, value) - final)
    outside = np.nonzero(error > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 < grid.size:
        # Interpolate the crossing back into the band
        t0, t1 = grid[last], grid[last + 1]
        e0, e1 = error[last], error[last + 1]
        crossing = t0 + (e0 - band) / (e0 - e1) * (t1 - t0) if e0 != e1 else t1
    else:
        crossing = t_final
    return float(crossing - t_from)


def window_peak(t, v, t_start, t_stop, what="v"):
    """Largest |v - mean(v)| over the window, the mean taken over the same points."""
    time, value = _series(t, v, what)
    _inside(time, t_start, t_stop, what)
    part = value[(time >= t_start) & (time <= t_stop)]
    if part.size < 2:
        raise MeasureError(f"{what}: fewer than two points in the window")
    return float(np.max(np.abs(part - np.mean(part))))


def device_stress(t, drain, gate, source, t_start, t_stop, what="device"):
    """Largest |Vds|, |Vgs| and |Vgd| of one device over the window, as a dict of floats."""
    time, vd = _series(t, drain, what + " drain")
    _, vg = _series(t, gate, what + " gate")
    _, vs = _series(t, source, what + " source")
    _inside(time, t_start, t_stop, what)
    keep = (time >= t_start) & (time <= t_stop)
    if not np.any(keep):
        raise MeasureError(f"{what}: no point in the window")
    vd, vg, vs = vd[keep], vg[keep], vs[keep]
    return {
        "vds": float(np.max(np.abs(vd - vs))),
        "vgs": float(np.max(np.abs(vg - vs))),
        "vgd": float(np.max(np.abs(vg - vd))),
    }
