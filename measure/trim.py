"""Tuning trim figures: UWB channel 3 at one code, the pick of the code, the trim's steps

The channel figures of one code come from the high range's differential transducer gain
(S21 of measure.rf.mixed_mode_3port) and the output reflection S22 (rfout, inputs
terminated) on a grid that holds both channel edges and its centre:

    ripple_db       greatest minus least gain over the channel, edges included
    gain_min_db     least gain over the channel
    s22_centre_db   |S22| at the centre, 4492.8 MHz
    s22_channel_db  greatest |S22| over the channel

The code is picked by the room that it leaves to the budgets (S22 at most -10 dB at the
centre and -5 dB over the channel, ripple at most 1.5 dB, least gain at least 9 dB), S22
first. Among the codes that meet every budget, the one whose least room, in dB, is the
greatest: S22 over the channel and the ripple pull opposite ways as the tank moves, and
this keeps both clear of their budgets. Rooms within ROOM_TIE_DB count as a tie, which
goes to the least worst in-channel S22, then to the lower code. If no code meets every
budget, among the codes whose S22 meets both S22 budgets the least ripple (ripples within
RIPPLE_TIE_DB tied, to the higher least gain); if none does, the code with the least worst
in-channel S22. Every function raises TrimError (a MeasureError) rather than return a
figure that its input cannot give.
"""

from __future__ import annotations

import math
from typing import Dict, Mapping, Sequence, Tuple

import numpy as np

from measure.rf import FREQUENCY_TOLERANCE, MeasureError, at_frequency, band_min, db20

__all__ = ["TrimError", "channel_figures", "meets_s22", "meets_all", "room_db", "pick",
           "trim_steps",
           "CHANNEL_LOW", "CHANNEL_HIGH", "CHANNEL_CENTRE", "CHANNEL_STEP", "FIGURES"]

# UWB channel 3 and the coarsest grid that its figures are read on
CHANNEL_LOW = 4243.2e6
CHANNEL_HIGH = 4742.4e6
CHANNEL_CENTRE = 4492.8e6
CHANNEL_STEP = 4.8e6
# the S22 budgets at the picked code
S22_CENTRE_MAX_DB = -10.0
S22_CHANNEL_MAX_DB = -5.0
# the gain budgets at the picked code
RIPPLE_MAX_DB = 1.5
GAIN_MIN_DB = 9.0
# ripples this close to the least, and rooms this close to the greatest, count as tied
RIPPLE_TIE_DB = 0.01
ROOM_TIE_DB = 0.01
# the figures of one code
FIGURES = ("ripple_db", "gain_min_db", "s22_centre_db", "s22_channel_db")


class TrimError(MeasureError):
    """Input that cannot give a true trim figure."""


def channel_figures(freq, s21, s22) -> Dict[str, float]:
    """The channel figures of one code from complex S21 and S22 on freq (Hz).

    freq must reach both channel edges and hold the centre (within 1e-9 relative), and
    its points inside the channel may be at most CHANNEL_STEP apart; points outside the
    channel are not counted.
    """
    try:
        gain = db20(s21)
        s22_db = db20(s22)
    except MeasureError as error:
        raise TrimError(f"channel figures: {error}") from None
    if np.ndim(gain) != 1 or np.shape(gain) != np.shape(s22_db):
        raise TrimError(f"channel figures: S21 {np.shape(gain)} and S22 {np.shape(s22_db)} "
                        "points, expected two vectors of one length")
    least, _ = band_min(freq, gain, CHANNEL_LOW, CHANNEL_HIGH)
    greatest = -band_min(freq, -gain, CHANNEL_LOW, CHANNEL_HIGH)[0]
    s22_worst = -band_min(freq, -s22_db, CHANNEL_LOW, CHANNEL_HIGH)[0]
    centre = at_frequency(freq, s22_db, CHANNEL_CENTRE)
    # the grid inside the channel must be fine enough for its worst points
    f = np.asarray(freq, dtype=float)
    slack = FREQUENCY_TOLERANCE * CHANNEL_HIGH
    inside = f[(f >= CHANNEL_LOW - slack) & (f <= CHANNEL_HIGH + slack)]
    widest = float(np.max(np.diff(inside))) if inside.size > 1 else math.inf
    if widest > CHANNEL_STEP * (1 + 1e-6):
        raise TrimError(f"channel figures: points {widest / 1e6:.4g} MHz apart in the channel, "
                        f"over {CHANNEL_STEP / 1e6:g} MHz")
    return {"ripple_db": greatest - least, "gain_min_db": least,
            "s22_centre_db": float(centre), "s22_channel_db": s22_worst}


def _checked(figures: Mapping[int, Mapping[str, float]]) -> Dict[int, Dict[str, float]]:
    """figures as {code: {name: float}}, every code an integer and every figure finite."""
    if not figures:
        raise TrimError("no code to pick from")
    out = {}
    for code, values in figures.items():
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)):
            raise TrimError(f"code {code!r} is not an integer")
        row = {}
        for name in FIGURES:
            if name not in values:
                raise TrimError(f"code {code}: no {name}")
            try:
                value = float(values[name])
            except (TypeError, ValueError):
                raise TrimError(f"code {code}: {name} is {values[name]!r}, not a number") from None
            if not math.isfinite(value):
                raise TrimError(f"code {code}: {name} is {value}")
            row[name] = value
        out[int(code)] = row
    return out


def meets_s22(values: Mapping[str, float]) -> bool:
    """Whether one code's S22 meets both budgets (centre and channel)."""
    return (values["s22_centre_db"] <= S22_CENTRE_MAX_DB
            and values["s22_channel_db"] <= S22_CHANNEL_MAX_DB)


def meets_all(values: Mapping[str, float]) -> bool:
    """Whether one code meets every budget: both S22 budgets, the ripple and the least gain."""
    return (meets_s22(values) and values["ripple_db"] <= RIPPLE_MAX_DB
            and values["gain_min_db"] >= GAIN_MIN_DB)


def room_db(values: Mapping[str, float]) -> float:
    """The least room that one code leaves to its budgets, dB (negative where it misses one)."""
    return min(S22_CENTRE_MAX_DB - values["s22_centre_db"],
               S22_CHANNEL_MAX_DB - values["s22_channel_db"],
               RIPPLE_MAX_DB - values["ripple_db"],
               values["gain_min_db"] - GAIN_MIN_DB)


def _flattest(table: Mapping[int, Mapping[str, float]], codes) -> int:
    """Of codes (in order), the least ripple, ripples within RIPPLE_TIE_DB of it tied, a
    tie to the higher least gain, then to the first code."""
    least = min(table[code]["ripple_db"] for code in codes)
    tied = [code for code in codes if table[code]["ripple_db"] <= least + RIPPLE_TIE_DB]
    best = max(table[code]["gain_min_db"] for code in tied)
    return next(code for code in tied if table[code]["gain_min_db"] == best)


def pick(figures: Mapping[int, Mapping[str, float]]) -> Tuple[int, int]:
    """(picked code, how many codes met both S22 budgets) of {code: channel figures}.

    Among the codes that meet every budget: the greatest least room (room_db), rooms
    within ROOM_TIE_DB of it tied, a tie to the least worst in-channel S22, then to the
    lower code. With none: among the codes that meet both S22 budgets, the flattest (least
    ripple, ripples within RIPPLE_TIE_DB tied, to the higher least gain, then the lower
    code). With none of those: the least worst in-channel S22 (a tie to the lower code).
    """
    table = _checked(figures)
    codes = sorted(table)
    met_s22 = [code for code in codes if meets_s22(table[code])]
    met_all = [code for code in met_s22 if meets_all(table[code])]
    if met_all:
        most = max(room_db(table[code]) for code in met_all)
        tied = [code for code in met_all if room_db(table[code]) >= most - ROOM_TIE_DB]
        best = min(table[code]["s22_channel_db"] for code in tied)
        return next(code for code in tied if table[code]["s22_channel_db"] == best), len(met_s22)
    if met_s22:
        return _flattest(table, met_s22), len(met_s22)
    worst = min(table[code]["s22_channel_db"] for code in table)
    return next(code for code in codes if table[code]["s22_channel_db"] == worst), 0


def trim_steps(capacitance: Sequence[float], default: int = 8) -> Dict[str, float]:
    """Reach and steps of the tank's capacitance, one value a code from code 0 up (F).

    reach_down = C(default) - C(0), reach_up = C(last) - C(default); step_min and
    step_max are the least and greatest C(c + 1) - C(c), so a trim that is not
    monotonic reads a negative step_min. Returned in fF.
    """
    try:
        c = np.asarray(capacitance, dtype=float)
    except (TypeError, ValueError):
        raise TrimError(f"capacitances {capacitance!r} are not numbers") from None
    if c.ndim != 1 or c.size < 2:
        raise TrimError(f"capacitances: shape {c.shape}, expected one value a code, two or more")
    if not np.all(np.isfinite(c)):
        raise TrimError("capacitances hold nan or inf")
    if not 0 <= default < c.size:
        raise TrimError(f"default code {default} outside 0 to {c.size - 1}")
    steps = np.diff(c) * 1e15
    return {"reach_down_ff": (c[default] - c[0]) * 1e15,
            "reach_up_ff": (c[-1] - c[default]) * 1e15,
            "step_min_ff": float(np.min(steps)), "step_max_ff": float(np.max(steps))}
