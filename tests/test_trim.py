"""Tests of the tuning trim's figures (measure/trim.py) and of bench trim's readers and
netlist edit (benches/trim.py)

The channel figures are checked on curves whose worst points are known in closed form,
placed once at each channel edge (the curves mirrored about the centre), with points just
outside the channel that would win if they were counted. The pick is checked on tables
whose answer changes when the tie, the S22 budgets or the fallback is read wrongly.
tests/cases/trim_pins_13.txt and trim_f0_8.dat are files of bench trim's run at ss_hot on
the schematic (code 13's pins at 1.71 V, code 8's S-parameters at 4.5 GHz); trim_f0_cut.dat
is the latter with its last 60 characters cut off.
"""

import numpy as np
import pytest

from benches import trim
from benches.model import BenchError
from benches.silicon import SiliconError
from conftest import CASES, ROOT
from measure.rf import MeasureError
from measure.trim import (CHANNEL_CENTRE, CHANNEL_HIGH, CHANNEL_LOW, TrimError, meets_all, room_db,
                          channel_figures, pick, trim_steps)
from measure.wrdata import WrdataError

# the deck's channel grid with three more points beyond each edge
GRID = CHANNEL_LOW + 4.8e6 * np.arange(-3, 108)
INSIDE = (GRID > CHANNEL_LOW - 1e3) & (GRID < CHANNEL_HIGH + 1e3)


def curves(freq):
    """S21 and S22 of known worst points: gain 14 - 3 x^2 dB, x = (f - 4387.2 MHz) / 250 MHz,
    peaking on the grid; |S22| -20 dB at the centre, rising 0.06 dB a MHz below it and
    0.04 dB a MHz above; far outside values beyond the edges; phases that turn with f"""
    x = (freq - 4387.2e6) / 250e6
    gain_db = np.where(INSIDE, 14 - 3 * x ** 2, 30.0)
    offset = (freq - CHANNEL_CENTRE) / 1e6
    s22_db = np.where(INSIDE, -20 + np.where(offset < 0, -0.06 * offset, 0.04 * offset), 0.0)
    phase = np.exp(-2j * np.pi * freq * 0.3e-9)
    return 10 ** (gain_db / 20) * phase, 10 ** (s22_db / 20) * phase.conj()


def test_channel_figures_known_answer():
    s21, s22 = curves(GRID)
    values = channel_figures(GRID, s21, s22)
    print(values)
    # least gain at the high edge, x = 1.4208; greatest at the peak, 14 dB
    assert values["gain_min_db"] == pytest.approx(14 - 3 * 1.4208 ** 2, abs=1e-9)
    assert values["ripple_db"] == pytest.approx(3 * 1.4208 ** 2, abs=1e-9)
    # worst S22 at the low edge, 249.6 MHz under the centre
    assert values["s22_channel_db"] == pytest.approx(-20 + 0.06 * 249.6, abs=1e-9)
    assert values["s22_centre_db"] == pytest.approx(-20, abs=1e-9)


def test_channel_figures_mirrored_curves_move_the_worst_to_the_other_edge():
    # the same curves reflected about the centre: the least gain now at the low edge,
    # the worst S22 at the high edge
    s21, s22 = curves(GRID)
    values = channel_figures(GRID, s21[::-1], s22[::-1])
    assert values["gain_min_db"] == pytest.approx(14 - 3 * 1.4208 ** 2, abs=1e-9)
    assert values["s22_channel_db"] == pytest.approx(-20 + 0.06 * 249.6, abs=1e-9)
    assert values["ripple_db"] == pytest.approx(3 * 1.4208 ** 2, abs=1e-9)


def test_channel_figures_grid_without_the_high_edge_fails():
    s21, s22 = curves(GRID)
    cut = GRID < CHANNEL_HIGH - 1e3
    with pytest.raises(MeasureError, match="below the band edge"):
        channel_figures(GRID[cut], s21[cut], s22[cut])


def test_channel_figures_coarse_grid_fails():
    # every other point: edges and centre still on it, 9.6 MHz apart
    s21, s22 = curves(GRID)
    with pytest.raises(TrimError, match="9.6 MHz apart"):
        channel_figures(GRID[1::2], s21[1::2], s22[1::2])


def test_channel_figures_garbled_values_fail():
    s21, s22 = curves(GRID)
    s21[50] = np.nan
    with pytest.raises(MeasureError, match="nan or inf"):
        channel_figures(GRID, s21, s22)
    with pytest.raises(MeasureError):
        channel_figures(GRID, curves(GRID)[0], s22[:-1])


def row(ripple, gain, centre=-12.0, channel=-6.0):
    return {"ripple_db": ripple, "gain_min_db": gain, "s22_centre_db": centre,
            "s22_channel_db": channel}


def test_room_known_answer():
    # rooms: centre 2, channel 1, ripple 0.5, gain 3: the least is the ripple's
    assert room_db(row(1.0, 12, centre=-12.0, channel=-6.0)) == pytest.approx(0.5)
    # a miss reads negative: S22 over the channel 0.2 dB over its budget
    assert room_db(row(1.0, 12, channel=-4.8)) == pytest.approx(-0.2)
    # least gain 9.3: 0.3 dB of room, the least
    assert room_db(row(0.5, 9.3, channel=-7.0)) == pytest.approx(0.3)


def test_pick_greatest_room_among_codes_that_meet_every_budget():
    table = {0: row(1.4, 10, channel=-6.9),     # best S22, ripple 0.1 dB from its budget
             1: row(0.5, 12, channel=-5.1),     # flattest, S22 0.1 dB from its budget
             2: row(0.9, 11, channel=-5.7),     # room 0.6 dB (ripple), the most
             3: row(0.2, 12, centre=-9.9),      # S22 at the centre misses
             4: row(0.3, 8.5, channel=-6.5)}    # least gain misses
    assert pick(table) == (2, 4)
    # the other order: code 1 now has the most room
    table[1] = row(0.6, 12, channel=-5.8)
    assert pick(table) == (1, 4)


def test_pick_budgets_are_inclusive():
    # code 5 sits on every budget; code 6 misses one
    edge = row(1.5, 9.0, centre=-10.0, channel=-5.0)
    assert pick({5: edge, 6: row(0.5, 10, channel=-4.99)}) == (5, 1)
    assert pick({5: edge, 6: row(0.5, 10, centre=-9.99)}) == (5, 1)
    assert pick({5: edge, 6: row(1.51, 10, channel=-7.0)}) == (5, 2)
    assert pick({5: edge, 6: row(0.5, 8.99, channel=-7.0)}) == (5, 2)


def test_pick_room_tie_goes_to_the_better_s22():
    # rooms within 0.01 dB are tied (ripple 0.9 and 0.905): the better S22 wins, both orders
    assert pick({2: row(0.900, 10, channel=-6.0), 3: row(0.905, 10, channel=-6.5)}) == (3, 2)
    assert pick({2: row(0.905, 10, channel=-6.5), 3: row(0.900, 10, channel=-6.0)}) == (2, 2)
    # 0.02 dB apart is no tie
    assert pick({2: row(0.90, 10, channel=-6.0), 3: row(0.92, 10, channel=-6.5)}) == (2, 2)


def test_pick_with_no_code_meeting_every_budget_takes_the_flattest_that_meets_s22():
    table = {0: row(1.8, 10, channel=-6.0),
             1: row(1.6, 10, channel=-5.5),
             2: row(0.4, 8.0, channel=-5.2),
             3: row(0.2, 12, channel=-4.0)}      # flattest, S22 misses
    assert pick(table) == (2, 3)
    table[1] = row(0.3, 8.5, channel=-5.5)
    assert pick(table) == (1, 3)
    # ripples within 0.01 dB tie there: the higher least gain wins, in both orders
    assert pick({2: row(1.600, 8, channel=-6.0), 3: row(1.605, 8.5, channel=-6.0)}) == (3, 2)
    assert pick({2: row(1.605, 8.5, channel=-6.0), 3: row(1.600, 8, channel=-6.0)}) == (2, 2)


def test_pick_with_no_code_meeting_s22_takes_the_least_worst_s22():
    table = {0: row(0.1, 12, centre=-4, channel=-2.0),
             1: row(3.0, 9, centre=-11, channel=-4.5),
             2: row(1.0, 10, centre=-12, channel=-4.0)}
    assert pick(table) == (1, 0)
    table[2] = row(1.0, 10, centre=-12, channel=-4.6)
    assert pick(table) == (2, 0)


@pytest.mark.parametrize("table, message", [
    ({}, "no code"),
    ({0: {"ripple_db": 1.0, "gain_min_db": 10, "s22_centre_db": -12}}, "no s22_channel_db"),
    ({0: row(float("nan"), 10)}, "ripple_db is nan"),
    ({0: row("1.0 dB", 10)}, "not a number"),
    ({"8": row(1.0, 10)}, "not an integer"),
])
def test_pick_refuses_a_garbled_table(table, message):
    with pytest.raises(TrimError, match=message):
        pick(table)


def test_trim_steps_known_answer():
    # steps of 30 to 45 fF, unequal, so that a reach or a step read from the wrong end
    # or a wrong code shows
    steps = [30, 31, 32, 33, 34, 35, 36, 37, 38, 39, 40, 41, 42, 43, 45]
    c = 2e-12 + np.concatenate([[0], np.cumsum(steps)]) * 1e-15
    values = trim_steps(c)
    assert values["reach_down_ff"] == pytest.approx(sum(steps[:8]), abs=1e-6)
    assert values["reach_up_ff"] == pytest.approx(sum(steps[8:]), abs=1e-6)
    assert values["step_min_ff"] == pytest.approx(30, abs=1e-6)
    assert values["step_max_ff"] == pytest.approx(45, abs=1e-6)


def test_trim_steps_of_swapped_bits_read_negative():
    # units of 40, 80, 160 and 320 fF with bits 3 and 0 swapped: code 1 switches 320 fF on,
    # and code 8 (40 fF) is 520 fF under code 7 (320 + 80 + 160 fF)
    unit = {0: 320, 1: 80, 2: 160, 3: 40}
    c = [2e-12 + sum(unit[k] for k in range(4) if code >> k & 1) * 1e-15 for code in range(16)]
    values = trim_steps(c)
    assert values["step_min_ff"] == pytest.approx(-520, abs=1e-6)
    assert values["step_max_ff"] == pytest.approx(320, abs=1e-6)
    assert values["reach_down_ff"] == pytest.approx(40, abs=1e-6)
    assert values["reach_up_ff"] == pytest.approx(560, abs=1e-6)


@pytest.mark.parametrize("c, default, message", [
    ([2e-12], 0, "two or more"),
    ([2e-12, float("nan"), 3e-12], 1, "nan or inf"),
    ([2e-12, 3e-12], 8, "outside"),
    (["2 pF", "3 pF"], 0, "not numbers"),
])
def test_trim_steps_refuses_garbled_input(c, default, message):
    with pytest.raises(TrimError, match=message):
        trim_steps(c, default)


def test_bits_most_significant_first():
    assert trim.bits(8) == [1, 0, 0, 0]
    assert trim.bits(1) == [0, 0, 0, 1]
    assert trim.bits(13) == [1, 1, 0, 1]


def test_pins_read_as_their_code():
    trim.read_pins(CASES / "trim_pins_13.txt", 13, 1.71)
    # bits 3 and 0 swapped (code 13 is symmetric in them, 11 is not), or another supply
    with pytest.raises(BenchError, match="trim2 at 1.71 V, code 11 asks 0 V"):
        trim.read_pins(CASES / "trim_pins_13.txt", 11, 1.71)
    with pytest.raises(BenchError, match="code 13 asks 1.8 V"):
        trim.read_pins(CASES / "trim_pins_13.txt", 13, 1.8)


@pytest.mark.parametrize("name, message", [
    ("trim_pins_no_trim1.txt", r"trim pins \[0, 2, 3\] printed"),
    ("trim_pins_garbled.txt", "unreadable line"),
])
def test_pins_garbled_fail(name, message):
    with pytest.raises(BenchError, match=message):
        trim.read_pins(CASES / name, 13, 1.71)


def test_one_point_table_reads_on_its_grid_only():
    s21, s22 = trim.read_s2(CASES / "trim_f0_8.dat", np.array([4.5e9]))
    assert s21.shape == s22.shape == (1,)
    with pytest.raises(BenchError, match="1 points, not the deck's 105"):
        trim.read_s2(CASES / "trim_f0_8.dat", trim.CHANNEL)
    with pytest.raises(WrdataError):
        trim.read_s2(CASES / "trim_f0_cut.dat", np.array([4.5e9]))


def test_channel_grid_holds_edges_and_centre():
    assert trim.CHANNEL.size == 105
    assert trim.CHANNEL[0] == pytest.approx(CHANNEL_LOW, rel=1e-12)
    assert trim.CHANNEL[-1] == pytest.approx(CHANNEL_HIGH, rel=1e-12)
    assert trim.CHANNEL[52] == pytest.approx(CHANNEL_CENTRE, rel=1e-12)


def test_join_goes_inside_nitrel_out_before_its_end():
    lines = (CASES / "trim_core.spice").read_text().splitlines()
    out = trim.joined(lines)
    end = lines.index(".ends")
    assert out[:end] == lines[:end]
    assert out[end:end + 2] == [trim.JOIN_MARK, "vtrimjoin tp3 tn3 0"]
    assert out[end + 2:] == lines[end:]


def test_join_on_the_schematic_core():
    lines = (ROOT / "cells" / "nitrel_out.sp").read_text().splitlines()
    out = trim.joined(lines)
    assert out[out.index(".ends nitrel_out") - 1] == "vtrimjoin tp3 tn3 0"


def test_join_without_unit_3_fails():
    lines = [line.replace("tn3", "tn2") for line in
             (CASES / "trim_core.spice").read_text().splitlines()]
    with pytest.raises(BenchError, match="no net tn3"):
        trim.joined(lines)


def test_join_without_the_cell_fails():
    lines = [line.replace("nitrel_out", "nitrel_in") for line in
             (CASES / "trim_core.spice").read_text().splitlines()]
    with pytest.raises(SiliconError, match="no .subckt nitrel_out"):
        trim.joined(lines)


def test_meets_all_holds_each_budget():
    assert meets_all(row(1.5, 9.0, centre=-10.0, channel=-5.0))
    for bad in (row(1.51, 10), row(1.0, 8.99), row(1.0, 10, centre=-9.99),
                row(1.0, 10, channel=-4.99)):
        assert not meets_all(bad)
