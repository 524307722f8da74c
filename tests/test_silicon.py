"""Tests of bench silicon's netlist edit (benches/silicon.py) on tests/cases/silicon_core.spice,
and of its figures on S-parameter tables of a known two-port

The excess of each MIM comes from layout/mim_excess.py with the figures of
tests/cases/mim_extract.tech (the kit's, typed); tests/test_mim_excess.py matches it
against Magic's extraction of lone MIMs. Removal is checked to the attofarad.
"""

import numpy as np
import pytest

from benches import silicon
from conftest import CASES
from layout.mim_excess import excess_ff, read_figures
from measure.rf import MeasureError

# The case's MIMs, as its schematic would list them
EXPECTED = [(("outp", "outn"), 23.5, 23.5), (("outn", "outp"), 23.5, 23.5),
            (("gp", "gap"), 28.0, 28.0), (("gp", "gbp"), 23.0, 23.0),
            (("gp", "gbp"), 23.0, 23.0)]


@pytest.fixture(scope="module")
def figures():
    return read_figures(CASES / "mim_extract.tech")


def core():
    return (CASES / "silicon_core.spice").read_text().splitlines()


def capacitor(lines, name):
    """(nodes, fF) of a capacitor line"""
    words = next(line.split() for line in lines if line.split()[:1] == [name])
    return tuple(words[1:3]), silicon.spice_number(words[3]) * 1e15


def test_excess_comes_off_each_pair_to_the_attofarad(figures):
    lines, removed = silicon.correct(core(), EXPECTED, figures)
    tank = 2 * excess_ff(23.5, 23.5, figures)
    gate_a = excess_ff(28, 28, figures)
    gate_b = 2 * excess_ff(23, 23, figures)
    print(f"excess: tank {tank:.4f} fF, A {gate_a:.4f} fF, B {gate_b:.4f} fF")
    # the excess of a 23.5 um MIM, as the lone extraction gives it
    assert tank / 2 == pytest.approx(47.902, abs=1e-3)
    assert removed == {frozenset(("outp", "outn")): pytest.approx(tank, abs=1e-9),
                       frozenset(("gp", "gap")): pytest.approx(gate_a, abs=1e-9),
                       frozenset(("gp", "gbp")): pytest.approx(gate_b, abs=1e-9)}
    # each node order kept, each value less its excess
    assert capacitor(lines, "C0") == (("outn", "outp"), pytest.approx(230 - tank, abs=1e-3))
    assert capacitor(lines, "C1") == (("gap", "gp"), pytest.approx(69.4656 - gate_a, abs=1e-3))
    # B's pair: two capacitors share the removal in proportion to their values
    keep = 1 - gate_b / 100
    assert capacitor(lines, "C2") == (("gp", "gbp"), pytest.approx(60 * keep, abs=1e-3))
    assert capacitor(lines, "C3") == (("gbp", "gp"), pytest.approx(40 * keep, abs=1e-3))
    # the capacitor to vss and the other cell's capacitor stay
    assert capacitor(lines, "C4") == (("outp", "vss"), pytest.approx(110, abs=1e-9))
    assert capacitor(lines, "C9") == (("outp", "outn"), pytest.approx(1000, abs=1e-9))


def test_each_edit_is_marked(figures):
    lines, _ = silicon.correct(core(), EXPECTED, figures)
    marks = [i for i, line in enumerate(lines) if line.startswith(silicon.MARK)]
    assert [lines[i + 1].split()[0] for i in marks] == ["C0", "C1", "C2", "C3"]
    assert "X9 23.5 x 23.5 um, X10 23.5 x 23.5 um" in lines[marks[0]]
    assert len(lines) == len(core()) + 4


def test_missing_mim_fails(figures):
    lines = [line for line in core() if not line.startswith("X10 ")]
    with pytest.raises(silicon.SiliconError, match=r"missing \[1 x outn-outp 23.5 x 23.5 um\]"):
        silicon.correct(lines, EXPECTED, figures)


def test_extra_mim_fails(figures):
    with pytest.raises(silicon.SiliconError, match=r"extra \[1 x gap-gp 28 x 28 um\]"):
        silicon.correct(core(), EXPECTED[:2] + EXPECTED[3:], figures)


def test_parasitic_under_the_excess_fails(figures):
    lines = [line.replace("6.94656e-14", "60f") for line in core()]
    with pytest.raises(silicon.SiliconError, match="parasitic 60.000 fF between gap and gp"):
        silicon.correct(lines, EXPECTED, figures)


def test_pair_without_parasitic_fails(figures):
    lines = [line for line in core() if not line.startswith("C1 ")]
    with pytest.raises(silicon.SiliconError, match="parasitic 0.000 fF between gap and gp"):
        silicon.correct(lines, EXPECTED, figures)


def test_missing_cell_fails(figures):
    lines = [line.replace("nitrel_out", "nitrel_outx") for line in core()]
    with pytest.raises(silicon.SiliconError, match="no .subckt nitrel_out"):
        silicon.correct(lines, EXPECTED, figures)


def test_schematic_lists_the_core_mims():
    found = sorted((tuple(sorted(nets)), w) for nets, w, l in silicon.schematic_mims())
    # unit 3 is two of unit 2's MIMs a side
    sides = (8.65, 12.3, 17.46, 17.46, 17.46)
    units = [(("outp", f"tp{min(k, 3)}"), w) for k, w in enumerate(sides)]
    units += [(("outn", f"tn{min(k, 3)}"), w) for k, w in enumerate(sides)]
    assert found == sorted([(("outn", "outp"), 18.55)] * 2 + [(("gap", "gp"), 28.0),
                           (("gan", "gn"), 28.0)] + [(("gbp", "gp"), 23.0)] * 4
                           + [(("gbn", "gn"), 23.0)] * 4 + units)


def test_excess_groups():
    removed = {frozenset(("outp", "outn")): 70.0, frozenset(("outp", "tp3")): 30.0,
               frozenset(("tn0", "outn")): 4.0, frozenset(("gap", "gp")): 60.0,
               frozenset(("gbn", "gn")): 50.0}
    assert silicon.excess_groups(removed) == pytest.approx({"tank": 70.0, "trim": 34.0,
                                                            "gate": 110.0})


@pytest.mark.parametrize("text, value", [("2.2863e-13", 2.2863e-13), ("70f", 70e-15),
                                         ("1.5p", 1.5e-12), ("2meg", 2e6), ("3m", 3e-3)])
def test_spice_numbers(text, value):
    assert silicon.spice_number(text) == pytest.approx(value, rel=1e-12)


def test_bad_spice_number_fails():
    with pytest.raises(silicon.SiliconError, match="not a SPICE number"):
        silicon.spice_number("C0")


def test_peak_of_a_resonance_between_grid_points():
    freq = np.linspace(3.5e9, 5.5e9, 201)
    f0 = 4.4567e9
    values = 1 / (1 + 1j * 5 * (freq / f0 - f0 / freq))
    assert silicon.peak_frequency(freq, values) == pytest.approx(f0, abs=0.2e6)


def test_peak_at_the_grid_edge_fails():
    freq = np.linspace(3.5e9, 5.5e9, 201)
    values = 1 / (1 + 1j * 5 * (freq / 3.3e9 - 3.3e9 / freq))
    with pytest.raises(MeasureError, match="grid's edge"):
        silicon.peak_frequency(freq, values)


# ---- bench silicon's figures, on tables of a known two-port ----
# Each range's table holds a three-port (tests/wrtable.py three_port) whose differential
# two-port has the range's dB figures at 4.5 GHz exactly and drifts elsewhere, so a figure
# read off 4.5 GHz or from another S entry reads otherwise; the high range's S21 peaks
# at 4.5234 GHz, between grid points.

# the deck's sweep: sp lin 201 3.5e9 5.5e9, 10 MHz steps, 4.5 GHz a point of it
SILICON_SWEEP = np.linspace(3.5e9, 5.5e9, 201)
# dB figures at 4.5 GHz of each range, and the high range's gain peak (GHz) and Q
SILICON_HI = dict(gain_db=11.2, s11_db=-12.5, s22_db=-7.5, rev_db=-30.0)
SILICON_LO = dict(gain_db=1.4, s11_db=-15.0, s22_db=-9.0, rev_db=-33.0)
PEAK_GHZ, PEAK_Q = 4.5234, 5.0


def write_silicon_range(folder, label, design, peak_ghz):
    """sp_LABEL.dat: a three-port whose differential two-port has the design's figures at
    4.5 GHz exactly, its S21 a resonance at peak_ghz scaled to the gain there"""
    from wrtable import F0, three_port, two_port, write_sp
    s11, s12, s21, s22 = two_port(SILICON_SWEEP, **design)
    fp = peak_ghz * 1e9
    shape = 1 / (1 + 1j * PEAK_Q * (SILICON_SWEEP / fp - fp / SILICON_SWEEP))
    at_f0 = abs(1 / (1 + 1j * PEAK_Q * (F0 / fp - fp / F0)))
    s21 = 10 ** (design["gain_db"] / 20) * shape / at_f0
    write_sp(folder / f"sp_{label}.dat", SILICON_SWEEP, three_port(s11, s12, s21, s22))


def test_figures_of_a_known_two_port(tmp_path):
    write_silicon_range(tmp_path, "hi", SILICON_HI, PEAK_GHZ)
    write_silicon_range(tmp_path, "lo", SILICON_LO, 4.0)
    values = silicon.figures_of(tmp_path)
    print(values)
    # the peak between grid points, by a parabola in dB: within 0.2 MHz of a 10 MHz grid
    assert values.pop("f_peak_ghz") == pytest.approx(PEAK_GHZ, abs=0.2e-3)
    assert values == pytest.approx({
        "gain_hi_db": 11.2, "s11_hi_db": -12.5, "s22_hi_db": -7.5, "gain_lo_db": 1.4,
        "s11_lo_db": -15.0, "step_db": 9.8}, abs=1e-6)


def test_figures_missing_range_fails(tmp_path):
    from measure.wrdata import WrdataError
    write_silicon_range(tmp_path, "hi", SILICON_HI, PEAK_GHZ)
    with pytest.raises(WrdataError, match=r"sp_lo\.dat: file not found"):
        silicon.figures_of(tmp_path)


def test_figures_garbled_table_fails(tmp_path):
    from measure.wrdata import WrdataError
    from wrtable import garble
    write_silicon_range(tmp_path, "hi", SILICON_HI, PEAK_GHZ)
    write_silicon_range(tmp_path, "lo", SILICON_LO, 4.0)
    message = garble(tmp_path / "sp_lo.dat", "text", "S_2_1")
    with pytest.raises(WrdataError, match=message):
        silicon.figures_of(tmp_path)
