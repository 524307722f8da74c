"""Tests of bench wires' netlist edit (benches/wires.py) on tests/cases/wires_core.spice"""

import pytest

from benches import wires

from conftest import CASES

OHMS = {"xctp_top": 0.01, "xctp_bottom": 0.02, "xctn_top": 0.03, "xctn_bottom": 0.04,
        "source_p": 0.05, "source_n": 0.06, "drain_p": 0.07, "drain_n": 0.08,
        "xt0p_bottom": 0.101, "xt0n_bottom": 0.102, "xt1p_bottom": 0.111, "xt1n_bottom": 0.112,
        "xt2p_bottom": 0.121, "xt2n_bottom": 0.122, "xt3p_bottom": 0.131, "xt3n_bottom": 0.132}


def core():
    return (CASES / "wires_core.spice").read_text().splitlines()


def device(lines, name):
    return next(line.split() for line in lines if line.split()[:1] == [name])


def resistor(lines, node):
    words = next(line.split() for line in lines if line.startswith(f"rw_{node} "))
    return words[1], words[2], float(words[3])


def test_each_resistance_lands_at_its_terminal():
    lines = wires.wire(core(), OHMS)
    # tuning MIMs: each plate behind its own resistor to its net
    assert device(lines, "X9")[1:3] == ["xctp_top", "xctp_bottom"]
    assert device(lines, "X10")[1:3] == ["xctn_top", "xctn_bottom"]
    assert resistor(lines, "xctp_top") == ("outp", "xctp_top", 0.01)
    assert resistor(lines, "xctp_bottom") == ("outn", "xctp_bottom", 0.02)
    assert resistor(lines, "xctn_top") == ("outn", "xctn_top", 0.03)
    assert resistor(lines, "xctn_bottom") == ("outp", "xctn_bottom", 0.04)
    # sources of the CS devices, whichever end the extraction lists first
    assert device(lines, "X1")[1:4] == ["xap", "gap", "src_p"]
    assert device(lines, "X4")[1:4] == ["xbp", "gbp", "src_p"]
    assert device(lines, "X3")[1:4] == ["src_n", "gbn", "xbn"]
    assert device(lines, "X6")[1:4] == ["xan", "gan", "src_n"]
    assert resistor(lines, "src_p") == ("vss", "src_p", 0.05)
    assert resistor(lines, "src_n") == ("vss", "src_n", 0.06)
    # drains of the cascodes
    assert device(lines, "X0")[1:4] == ["drn_p", "vca", "xap"]
    assert device(lines, "X2")[1:4] == ["xbn", "vca", "drn_n"]
    assert resistor(lines, "drn_p") == ("outp", "drn_p", 0.07)
    assert resistor(lines, "drn_n") == ("outn", "drn_n", 0.08)
    # trim units: the bottom plate of each MIM (on the drain strap) behind its resistor, the
    # top plate left on the side node; unit 3's two MIMs a side both on the one node
    for name, k, side in (("X12", 0, "p"), ("X13", 0, "n"), ("X14", 1, "p"), ("X15", 1, "n"),
                          ("X16", 2, "p"), ("X17", 2, "n"), ("X18", 3, "p"), ("X19", 3, "n"),
                          ("X22", 3, "p"), ("X23", 3, "n")):
        node = f"xt{k}{side}_bottom"
        assert device(lines, name)[1:3] == [f"t{side}{k}", node]
        assert resistor(lines, node) == (f"out{side}", node, OHMS[node])
    # bodies, the dummy, the coupling MIM, the switch, the bias resistor and the extracted
    # capacitors stay as they were
    assert device(lines, "X8")[1:5] == ["vss"] * 4
    assert device(lines, "X11")[1:3] == ["gp", "gap"]
    assert device(lines, "X20")[1:5] == ["tn0", "tg0", "tp0", "vss"]
    assert device(lines, "X21")[1:4] == ["tb0", "tp0", "vss"]
    assert "C0 outp outn 70f" in lines
    # one marked resistor for each terminal group, inside the subcircuit
    marks = [i for i, line in enumerate(lines) if line == wires.MARK]
    assert len(marks) == 16
    assert all(lines[i + 1].startswith("rw_") for i in marks)
    assert lines[-1] == ".ends"


def test_missing_device_fails():
    lines = [line for line in core() if not line.startswith("X10 ")]
    with pytest.raises(wires.WiresError, match="xctn_top"):
        wires.wire(lines, OHMS)


def test_unit_mim_with_its_plates_swapped_fails():
    # a unit MIM drawn with its top plate on the drain strap is not the unit that the
    # resistance was computed for
    lines = [line.replace("X14 tp1 outp", "X14 outp tp1") for line in core()]
    with pytest.raises(wires.WiresError, match="xt1p_bottom"):
        wires.wire(lines, OHMS)


def test_unit_with_one_of_two_mims_swapped_fails():
    # unit 3 has two MIMs a side: one drawn with its plates swapped would leave the other
    # alone behind the resistance computed for the two in parallel
    lines = [line.replace("X22 tp3 outp", "X22 outp tp3") for line in core()]
    with pytest.raises(wires.WiresError, match="xt3p_bottom: 1 of the 2"):
        wires.wire(lines, OHMS)


def test_missing_unit_resistance_fails():
    ohms = {key: value for key, value in OHMS.items() if key != "xt2n_bottom"}
    with pytest.raises(KeyError, match="xt2n_bottom"):
        wires.wire(core(), ohms)


def test_missing_resistance_file_fails(tmp_path):
    with pytest.raises(wires.WiresError, match="missing"):
        wires.read_wires(tmp_path / "wires.txt")


def test_resistance_file_is_read(tmp_path):
    path = tmp_path / "wires.txt"
    path.write_text("# comment\nsource_p = 0.039\n\ndrain_p = 3.2e-1\n")
    assert wires.read_wires(path) == {"source_p": 0.039, "drain_p": 0.32}
    path.write_text("source_p 0.039\n")
    with pytest.raises(wires.WiresError, match="unreadable"):
        wires.read_wires(path)
