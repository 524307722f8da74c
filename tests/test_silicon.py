"""Tests of bench silicon's netlist edit (benches/silicon.py) on tests/cases/silicon_core.spice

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
    assert found == sorted([(("outn", "outp"), 23.3)] * 2 + [(("gap", "gp"), 28.0),
                           (("gan", "gn"), 28.0)] + [(("gbp", "gp"), 23.0)] * 4
                           + [(("gbn", "gn"), 23.0)] * 4)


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
