"""Tests of the output devices' and the trim switches' stress figures

Known-answer tests of the junction figures of benches/post_tran.py: synthetic waveforms
whose largest drain and source junction voltage, forward bias, device and time are set by
construction; the worst picked in both orders; a terminal that falls below the other
judged as the source; a missing, a garbled and a cut input, each with the error it must
raise. The trim switches (drain tpK, gate tgK, source tnK, bulk at ground): each unit in
turn carries known |Vds|, |Vgs|, |Vgd| and junction voltages, so a switch left out, two of
its terminals swapped or a swing counted twice or half reads otherwise; the code read on
the gates; a stress.dat without one of the switches' nodes.
"""

import importlib.util
import math

import numpy as np
import pytest

from conftest import ROOT
from measure.rf import MeasureError
from measure.wrdata import WrdataError

NS = 1e-9


def load_post_tran():
    """benches/post_tran.py as a module (benches is not a package)."""
    spec = importlib.util.spec_from_file_location("post_tran", ROOT / "benches" / "post_tran.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


post_tran = load_post_tran()

# 0.1 ns grid over 0 to 600 ns: the peaks fall on grid points
TIME = np.arange(0, 6001) * 0.1 * NS
WINDOWS = [("hi", 250, 300), ("lo", 300, 500)]


def bump(height, at_ns, base=0.0, width_ns=1.0):
    """A triangle of the given height above base, peaking on the grid point at at_ns."""
    return base + height * np.clip(1 - np.abs(TIME - at_ns * NS) / (width_ns * NS), 0, None)


def flat(level):
    return np.full_like(TIME, level)


# ---- known answers ----

def test_largest_drain_junction_with_device_and_time():
    """Two cascodes: the larger drain bump wins, with its device, terminal and time."""
    junctions = {
        "cas_ap": (bump(0.5, 283.0, base=1.85), flat(0.58)),
        "cas_bp": (bump(0.3, 410.0, base=1.85), flat(0.58)),
    }
    values, worst = post_tran.junction_figures(TIME, junctions, flat(0.0), WINDOWS)
    assert values["vdb_v"] == pytest.approx(2.35, abs=1e-12)
    assert values["vdb_t_ns"] == pytest.approx(283.0, abs=1e-9)
    assert worst["db"][:2] == ("cas_ap", "drain")
    assert values["vdb_hi_v"] == pytest.approx(2.35, abs=1e-12)
    assert values["vdb_lo_v"] == pytest.approx(2.15, abs=1e-12)
    assert values["vsb_v"] == pytest.approx(0.58, abs=1e-12)
    assert values["vsb_hi_v"] == pytest.approx(0.58, abs=1e-12)
    assert worst["sb"][1] == "source"
    assert values["vfwd_v"] == 0.0
    assert math.copysign(1.0, values["vfwd_v"]) == 1.0


@pytest.mark.parametrize("first, second", [(2.10, 2.25), (2.25, 2.10)])
def test_worst_follows_the_value_not_the_order(first, second):
    """Unequal drain peaks in both orders of the devices: the larger is picked either way."""
    junctions = {
        "cas_an": (bump(first - 1.8, 260.0, base=1.8), flat(0.5)),
        "cas_bn": (bump(second - 1.8, 350.0, base=1.8), flat(0.5)),
    }
    values, worst = post_tran.junction_figures(TIME, junctions, flat(0.0), WINDOWS)
    expected_device, expected_time = ("cas_bn", 350.0) if second > first else ("cas_an", 260.0)
    assert values["vdb_v"] == pytest.approx(max(first, second), abs=1e-12)
    assert worst["db"][0] == expected_device
    assert values["vdb_t_ns"] == pytest.approx(expected_time, abs=1e-9)
    # Reverse the dictionary's order: the same answer
    reversed_values, reversed_worst = post_tran.junction_figures(
        TIME, dict(reversed(list(junctions.items()))), flat(0.0), WINDOWS)
    assert reversed_values["vdb_v"] == values["vdb_v"]
    assert reversed_worst["db"][0] == expected_device


@pytest.mark.parametrize("first, second", [(0.9, 1.2), (1.2, 0.9)])
def test_source_worst_in_both_orders(first, second):
    """Two source bumps under a quiet drain: the larger is the source junction's figure."""
    junctions = {
        "cas_ap": (flat(1.9), bump(first - 0.5, 270.0, base=0.5)),
        "cas_an": (flat(1.9), bump(second - 0.5, 420.0, base=0.5)),
    }
    for order in (junctions, dict(reversed(list(junctions.items())))):
        values, worst = post_tran.junction_figures(TIME, order, flat(0.0), WINDOWS)
        assert values["vsb_v"] == pytest.approx(max(first, second), abs=1e-12)
        assert worst["sb"][0] == ("cas_an" if second > first else "cas_ap")
        assert values["vsb_t_ns"] == pytest.approx(420.0 if second > first else 270.0, abs=1e-9)
        assert values["vdb_v"] == pytest.approx(1.9, abs=1e-12)


def test_drain_and_source_are_judged_apart():
    """A source at 1.0 V and a drain at 2.3 V: the drain figure is not the source's."""
    junctions = {"cas_bp": (bump(0.4, 290.0, base=1.9), bump(0.5, 320.0, base=0.5))}
    values, worst = post_tran.junction_figures(TIME, junctions, flat(0.0), WINDOWS)
    assert values["vdb_v"] == pytest.approx(2.3, abs=1e-12)
    assert values["vsb_v"] == pytest.approx(1.0, abs=1e-12)
    assert values["vsb_t_ns"] == pytest.approx(320.0, abs=1e-9)
    assert worst["db"][1] == "drain" and worst["sb"][1] == "source"


def test_lower_terminal_is_the_source():
    """A drain that dips under its source is judged as the source for that instant."""
    # Source at 0.5 V; the drain dips from 1.0 to -0.2 V at 330 ns
    junctions = {"cs_ap": (flat(1.0) - bump(1.2, 330.0), flat(0.5))}
    values, worst = post_tran.junction_figures(TIME, junctions, flat(0.0), WINDOWS)
    assert values["vdb_v"] == pytest.approx(1.0, abs=1e-12)
    assert worst["db"][1] == "drain"
    # The source junction's largest reverse bias is the source's own 0.5 V
    assert values["vsb_v"] == pytest.approx(0.5, abs=1e-12)
    # The drain 0.2 V under the bulk is a forward-biased source junction
    assert values["vfwd_v"] == pytest.approx(0.2, abs=1e-12)
    assert worst["fwd"][1:3] == ("drain", pytest.approx(330.0 * NS, abs=1e-18))


def test_outside_the_windows_is_ignored():
    """A peak before the first window (the power-up) does not count."""
    junctions = {"cs_ap": (bump(1.5, 100.0, base=0.6) + bump(0.2, 400.0), flat(0.0))}
    values, _ = post_tran.junction_figures(TIME, junctions, flat(0.0), WINDOWS)
    assert values["vdb_v"] == pytest.approx(0.8, abs=1e-12)
    assert values["vdb_t_ns"] == pytest.approx(400.0, abs=1e-9)


def test_bulk_is_subtracted():
    """The bulk's own waveform is subtracted, and the bulk above a diffusion is forward."""
    bulk = flat(0.1) + bump(0.35, 300.0)
    junctions = {"cs_bp": (flat(1.2), flat(0.1))}
    values, worst = post_tran.junction_figures(TIME, junctions, bulk, WINDOWS)
    assert values["vdb_v"] == pytest.approx(1.1, abs=1e-12)
    assert values["vsb_v"] == pytest.approx(0.0, abs=1e-12)
    assert values["vfwd_v"] == pytest.approx(0.35, abs=1e-12)
    assert worst["fwd"][:2] == ("cs_bp", "source")


# ---- refused inputs ----

def test_nan_in_a_junction_raises():
    drain = bump(0.5, 283.0, base=1.85)
    drain[2900] = math.nan
    with pytest.raises(MeasureError, match="cas_ap drain is not a finite array"):
        post_tran.junction_figures(TIME, {"cas_ap": (drain, flat(0.5))}, flat(0.0), WINDOWS)


def test_short_junction_raises():
    with pytest.raises(MeasureError, match="cas_bn source is not a finite array as long as time"):
        post_tran.junction_figures(TIME, {"cas_bn": (flat(1.8), flat(0.5)[:-1])}, flat(0.0), WINDOWS)


def test_garbled_junction_raises():
    with pytest.raises(MeasureError, match="cas_bn drain: not a real array"):
        post_tran.junction_figures(TIME, {"cas_bn": (["1.8", "garbled"], flat(0.5))}, flat(0.0), WINDOWS)


def test_window_outside_the_data_raises():
    with pytest.raises(MeasureError, match="window lo .* leaves the data"):
        post_tran.junction_figures(TIME, {"cs_ap": (flat(0.6), flat(0.0))}, flat(0.0),
                                   [("hi", 250, 300), ("lo", 300, 700)])


def test_no_device_raises():
    with pytest.raises(MeasureError, match="no device given"):
        post_tran.junction_figures(TIME, {}, flat(0.0), WINDOWS)


def test_no_window_raises():
    with pytest.raises(MeasureError, match="no window given"):
        post_tran.junction_figures(TIME, {"cs_ap": (flat(0.6), flat(0.0))}, flat(0.0), [])


# ---- the bench's table ----

UNITS = (3, 2, 1, 0)
TRIM_NODES = tuple(f"tp{k}" for k in UNITS) + tuple(f"tn{k}" for k in UNITS) + tuple(f"tg{k}" for k in UNITS)
NODES = ("outp", "outn", "xap", "xan", "xbp", "xbn", "gap", "gan", "gbp", "gbn", "vca") + TRIM_NODES
QUIET = dict(zip(NODES, (1.89, 1.89, 0.58, 0.58, 0.58, 0.58, 0.9, 0.9, 0.9, 0.9, 1.45)))
# The switches quiet at code 0000 with their sides at 0.5 V: under the cascodes' sources
# (0.58 V) and every other output figure, so the output devices' answers below stand
QUIET.update({f"tp{k}": 0.5 for k in UNITS})
QUIET.update({f"tn{k}": 0.5 for k in UNITS})
QUIET.update({f"tg{k}": 0.0 for k in UNITS})


def stress_table(**waves):
    """Text of a stress.dat: quiet nodes, with the named ones as given."""
    columns = {name: flat(level) for name, level in QUIET.items()}
    columns.update(waves)
    lines = ["time " + " ".join(NODES)]
    for row in range(TIME.size):
        lines.append(" ".join(f"{value:.15e}" for value in
                              [TIME[row]] + [columns[name][row] for name in NODES]))
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("peaked, device", [("outp", "cas_ap"), ("outn", "cas_an")])
def test_bench_table_names_the_cascode_drain(tmp_path, capsys, peaked, device):
    """From a stress.dat: a drain's peak is its cascodes' drain junction, either side."""
    waves = {peaked: bump(0.46, 290.0, base=1.89),
             "xbn": bump(0.22, 350.0, base=0.58)}
    (tmp_path / "stress.dat").write_text(stress_table(**waves))
    values = post_tran.stress_figures(str(tmp_path), "stress")
    assert values["vdb_v"] == pytest.approx(2.35, abs=1e-12)
    assert values["vdb_t_ns"] == pytest.approx(290.0, abs=1e-9)
    assert values["vdb_hi_v"] == pytest.approx(2.35, abs=1e-12)
    assert values["vdb_lo_v"] == pytest.approx(1.89, abs=1e-12)
    # The source junction: cas_bn's source xbn, 0.80 V at 350 ns
    assert values["vsb_v"] == pytest.approx(0.80, abs=1e-12)
    assert values["vsb_t_ns"] == pytest.approx(350.0, abs=1e-9)
    # The CS sources sit on the bulk: no forward bias, and the figure is +0
    assert values["vfwd_v"] == 0.0
    # Keep the old figures: the cascode's Vds is the drain less its source
    assert values["vstress_v"] == pytest.approx(2.35 - 0.58, abs=1e-12)
    err = capsys.readouterr().err
    assert f"largest drain junction 2.35 V, {device}'s drain at 290 ns" in err
    assert "largest source junction 0.8 V, cas_bn's source at 350 ns" in err
    assert "no junction forward-biased" in err


def test_bench_table_forward_bias(tmp_path, capsys):
    """From a stress.dat: xap dipping 0.12 V under the bulk forward-biases cs_ap's drain."""
    (tmp_path / "stress.dat").write_text(stress_table(xap=flat(0.58) - bump(0.7, 330.0)))
    values = post_tran.stress_figures(str(tmp_path), "stress")
    assert values["vfwd_v"] == pytest.approx(0.12, abs=1e-12)
    # cs_ap and cas_ap share xap: the tie goes to the first device, cs_ap, whose drain it is
    assert "largest forward bias 0.12 V, cs_ap's drain at 330 ns" in capsys.readouterr().err


def test_bench_table_missing_raises(tmp_path):
    with pytest.raises(WrdataError, match="stress.dat: file not found"):
        post_tran.stress_figures(str(tmp_path), "stress")


def test_bench_table_garbled_raises(tmp_path):
    """A stress.dat with a word in place of a number."""
    text = stress_table().splitlines(keepends=True)
    fields = text[3000].split()
    fields[1] = "garbled"
    text[3000] = " ".join(fields) + "\n"
    (tmp_path / "stress.dat").write_text("".join(text))
    with pytest.raises(WrdataError, match=r"field 2 \('outp'\) is not a number: 'garbled'"):
        post_tran.stress_figures(str(tmp_path), "stress")


def test_bench_table_without_a_node_raises(tmp_path):
    """A stress.dat that lacks xbn, a cascode's source."""
    text = stress_table().splitlines()
    kept = [" ".join(field for index, field in enumerate(line.split()) if index != 6) for line in text]
    (tmp_path / "stress.dat").write_text("\n".join(kept) + "\n")
    with pytest.raises(WrdataError, match=r"vector\(s\) 'xbn' not in the file"):
        post_tran.stress_figures(str(tmp_path), "stress")


# ---- the trim switches ----

VDD = 1.89
VMID = 0.945
# 2 ns a cycle on the 0.1 ns grid: the crests at 0.5 + 2k ns and the troughs at 1.5 + 2k ns
# fall on grid points, and so do the zero crossings at every ns
SWING = np.sin(2 * np.pi * TIME / (2 * NS))


@pytest.mark.parametrize("unit", UNITS)
def test_switch_off_at_mid_rail(tmp_path, capsys, unit):
    """An off unit's sides swing 0.5 V peak each, in antiphase about vmid, gate at 0 V.

    |Vds| 1.0 V (the two sides' swings add), |Vgs| and |Vgd| 1.445 V (a side's crest under
    the gate), drain junction 1.445 V, source junction 0.945 V (where the two sides cross),
    no forward bias. The switch's figures are the whole table's |V| and Vsb.
    """
    waves = {f"tp{unit}": VMID + 0.5 * SWING, f"tn{unit}": VMID - 0.5 * SWING}
    (tmp_path / "stress.dat").write_text(stress_table(**waves))
    values = post_tran.stress_figures(str(tmp_path), "stress")
    assert values["vds_trim_v"] == pytest.approx(1.0, abs=1e-12)
    assert values["vgs_trim_v"] == pytest.approx(1.445, abs=1e-12)
    assert values["vgd_trim_v"] == pytest.approx(1.445, abs=1e-12)
    assert values["vstress_trim_v"] == pytest.approx(1.445, abs=1e-12)
    assert values["vstress_trim_hi_v"] == pytest.approx(1.445, abs=1e-12)
    assert values["vstress_trim_lo_v"] == pytest.approx(1.445, abs=1e-12)
    assert values["vdb_trim_v"] == pytest.approx(1.445, abs=1e-12)
    assert values["vsb_trim_v"] == pytest.approx(VMID, abs=1e-9)
    assert values["vfwd_trim_v"] == 0.0
    # The whole table: the switch's 1.445 V over the cascodes' 1.31 V, its 0.945 V of Vsb
    # over their 0.58 V; the drains' 1.89 V is still the largest Vdb
    assert values["vstress_v"] == pytest.approx(1.445, abs=1e-12)
    assert values["vsb_v"] == pytest.approx(VMID, abs=1e-9)
    assert values["vdb_v"] == pytest.approx(1.89, abs=1e-12)
    assert values["vfwd_v"] == 0.0
    assert values["trim_code"] == 0
    err = capsys.readouterr().err
    assert "trim code 0000 on the switches' gates" in err
    assert f"trim switches' largest drain junction 1.445 V, sw{unit}'s" in err
    assert "no trim switch junction forward-biased" in err


@pytest.mark.parametrize("unit", UNITS)
def test_switch_sides_on_ground(tmp_path, capsys, unit):
    """An off unit's sides swing 0.5 V peak about 0 V: each trough forward-biases a junction."""
    waves = {f"tp{unit}": 0.5 * SWING, f"tn{unit}": -0.5 * SWING}
    (tmp_path / "stress.dat").write_text(stress_table(**waves))
    values = post_tran.stress_figures(str(tmp_path), "stress")
    assert values["vfwd_trim_v"] == pytest.approx(0.5, abs=1e-12)
    assert values["vfwd_v"] == pytest.approx(0.5, abs=1e-12)
    assert values["vds_trim_v"] == pytest.approx(1.0, abs=1e-12)
    assert values["vgs_trim_v"] == pytest.approx(0.5, abs=1e-12)
    assert values["vgd_trim_v"] == pytest.approx(0.5, abs=1e-12)
    assert values["vdb_trim_v"] == pytest.approx(0.5, abs=1e-12)
    # The other units' sides at 0.5 V are the switches' largest Vsb
    assert values["vsb_trim_v"] == pytest.approx(0.5, abs=1e-12)
    # The first trough in the first window: tn's at 250.5 ns, the netlist's source (tp's
    # comes at 251.5 ns)
    err = capsys.readouterr().err
    assert f"largest forward bias 0.5 V, sw{unit}'s source at 250.5 ns" in err
    assert f"trim switches' largest forward bias 0.5 V, sw{unit}'s source at 250.5 ns" in err


@pytest.mark.parametrize("unit", UNITS)
def test_switch_on_gate_to_side(tmp_path, capsys, unit):
    """An on unit (gate at 1.89 V, sides on ground) whose source side dips 0.12 V at 333 ns.

    |Vgs| 2.01 V and |Vgd| 1.89 V, |Vds| 0.12 V; the source junction forward by 0.12 V.
    """
    waves = {f"tg{unit}": flat(VDD), f"tp{unit}": flat(0.0), f"tn{unit}": -bump(0.12, 333.0)}
    (tmp_path / "stress.dat").write_text(stress_table(**waves))
    values = post_tran.stress_figures(str(tmp_path), "stress")
    assert values["vgs_trim_v"] == pytest.approx(2.01, abs=1e-12)
    assert values["vgd_trim_v"] == pytest.approx(1.89, abs=1e-12)
    assert values["vds_trim_v"] == pytest.approx(0.12, abs=1e-12)
    assert values["vstress_trim_v"] == pytest.approx(2.01, abs=1e-12)
    assert values["vstress_trim_t_ns"] == pytest.approx(333.0, abs=1e-9)
    assert values["vstress_trim_hi_v"] == pytest.approx(1.89, abs=1e-12)
    assert values["vstress_trim_lo_v"] == pytest.approx(2.01, abs=1e-12)
    assert values["vstress_v"] == pytest.approx(2.01, abs=1e-12)
    assert values["vfwd_trim_v"] == pytest.approx(0.12, abs=1e-12)
    assert values["trim_code"] == int("".join("1" if k == unit else "0" for k in UNITS))
    err = capsys.readouterr().err
    assert f"trim switches' largest |Vgs| 2.01 V, sw{unit} at 333 ns" in err
    assert f"trim switches' largest forward bias 0.12 V, sw{unit}'s source at 333 ns" in err


def test_switch_worst_is_the_largest_unit(tmp_path, capsys):
    """Every unit swings, unit 1 the most: its figures, not the first or the last unit's."""
    waves = {}
    for unit, peak in zip(UNITS, (0.30, 0.40, 0.55, 0.35)):
        waves[f"tp{unit}"] = VMID + peak * SWING
        waves[f"tn{unit}"] = VMID - peak * SWING
    (tmp_path / "stress.dat").write_text(stress_table(**waves))
    values = post_tran.stress_figures(str(tmp_path), "stress")
    assert values["vds_trim_v"] == pytest.approx(1.1, abs=1e-12)
    assert values["vgs_trim_v"] == pytest.approx(VMID + 0.55, abs=1e-12)
    assert values["vdb_trim_v"] == pytest.approx(VMID + 0.55, abs=1e-12)
    assert "sw1 at" in capsys.readouterr().err


@pytest.mark.parametrize("levels, code", [
    ((0.0, 0.0, 0.0, 0.0), 0),
    ((VDD, 0.0, 0.0, 0.0), 1000),
    ((0.0, 0.0, 1.71, 1.71), 11),
    ((1.71, 1.71, 1.71, 1.71), 1111),
])
def test_trim_code_from_the_gates(tmp_path, levels, code):
    waves = {f"tg{unit}": flat(level) + 0.05 * SWING for unit, level in zip(UNITS, levels)}
    (tmp_path / "stress.dat").write_text(stress_table(**waves))
    assert post_tran.stress_figures(str(tmp_path), "stress")["trim_code"] == code


def test_gate_between_the_rails_raises(tmp_path):
    (tmp_path / "stress.dat").write_text(stress_table(tg2=flat(0.9)))
    with pytest.raises(MeasureError, match="tg2: mean 0.9 V from 250 to 500 ns, neither under 0.3 V nor over "
                                           "1.4 V: unit 2's state is undefined"):
        post_tran.stress_figures(str(tmp_path), "stress")


@pytest.mark.parametrize("name", TRIM_NODES)
def test_bench_table_without_a_switch_node_raises(tmp_path, name):
    """A stress.dat that lacks one of the switches' sides or gates."""
    text = stress_table().splitlines()
    column = text[0].split().index(name)
    kept = [" ".join(field for index, field in enumerate(line.split()) if index != column) for line in text]
    (tmp_path / "stress.dat").write_text("\n".join(kept) + "\n")
    with pytest.raises(WrdataError, match=rf"vector\(s\) '{name}' not in the file"):
        post_tran.stress_figures(str(tmp_path), "stress")


def test_nan_on_a_switch_raises(tmp_path):
    wave = flat(VMID)
    wave[3000] = math.nan
    (tmp_path / "stress.dat").write_text(stress_table(tn2=wave))
    with pytest.raises(WrdataError, match=r"stress.dat:3002: field 18 \('tn2'\) is 'nan' \(not finite\)"):
        post_tran.stress_figures(str(tmp_path), "stress")
