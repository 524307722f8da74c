"""benches/post_supply.py on one-point tables of a known two-port at each supply

Each supply_V.dat holds one 4.5 GHz point, as benches/supply.sp writes it, of a
three-port whose differential gain is the case's figure; the spread is max - min of the
three, with the highest and the lowest at each place in turn.
"""

import numpy as np
import pytest

from measure.rf import MeasureError
from measure.wrdata import WrdataError
from wrtable import F0, figures_of, garble, run_post, three_port, two_port, write_sp

import post_supply

SUPPLIES = ("1.71", "1.80", "1.89")


def write_supplies(folder, gains):
    for supply, gain in zip(SUPPLIES, gains):
        design = dict(gain_db=gain, s11_db=-12.0, s22_db=-7.0, rev_db=gain - 40)
        write_sp(folder / f"supply_{supply}.dat", [F0], three_port(*two_port([F0], **design)))
    return folder


@pytest.mark.parametrize("gains", [
    (11.00, 11.30, 11.45),   # rising with supply
    (11.40, 11.00, 11.20),   # highest first, lowest in the middle
    (11.10, 11.50, 11.35),   # highest in the middle
    (11.20, 11.35, 10.90),   # lowest last
])
def test_gain_at_each_supply_and_spread(tmp_path, gains):
    # read three gains, spread
    values = post_supply.supply_figures(write_supplies(tmp_path, gains))
    print(gains, values)
    for supply, gain in zip(SUPPLIES, gains):
        assert values["gain_" + supply.replace(".", "v") + "_db"] == pytest.approx(gain, abs=1e-9)
    assert values["dgain_db"] == pytest.approx(max(gains) - min(gains), abs=1e-9)


def test_main_prints_figures(tmp_path):
    # run script as signoff
    status, lines = run_post(write_supplies(tmp_path, (11.0, 11.3, 11.45)), "post_supply.py")
    print("\n".join(lines))
    assert status == 0
    assert figures_of(lines) == pytest.approx({"gain_1v71_db": 11.0, "gain_1v80_db": 11.3,
                                               "gain_1v89_db": 11.45, "dgain_db": 0.45}, abs=1e-5)


def test_main_missing_table_fails(tmp_path, capsys, monkeypatch):
    # remove 1.89 V table
    write_supplies(tmp_path, (11.0, 11.3, 11.45))
    (tmp_path / "supply_1.89.dat").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post_supply.main() == 1
    out = capsys.readouterr().out.splitlines()
    print(out)
    assert len(out) == 1 and out[0].startswith("ERROR: post_supply: ")
    assert out[0].endswith("supply_1.89.dat: file not found")


def test_table_off_4g5_fails(tmp_path):
    # move point to 4.6 GHz
    write_supplies(tmp_path, (11.0, 11.3, 11.45))
    design = dict(gain_db=11.3, s11_db=-12.0, s22_db=-7.0, rev_db=-28.7)
    write_sp(tmp_path / "supply_1.80.dat", [4.6e9], three_port(*two_port([4.6e9], **design)))
    with pytest.raises(MeasureError, match=r"no point at 4\.5e\+09 Hz"):
        post_supply.supply_figures(tmp_path)


@pytest.mark.parametrize("name, how, vector, error", [
    ("supply_1.71.dat", "cut_end", None, WrdataError),
    ("supply_1.80.dat", "text", "S_3_2", WrdataError),
    ("supply_1.89.dat", "drop", "S_3_1", MeasureError),
])
def test_garbled_table_fails(tmp_path, name, how, vector, error):
    # garble one table
    write_supplies(tmp_path, (11.0, 11.3, 11.45))
    message = garble(tmp_path / name, how, vector)
    assert (tmp_path / name).is_file()
    print(f"{name} {how}: expecting {message}")
    with pytest.raises(error, match=message):
        post_supply.supply_figures(tmp_path)


def test_cut_row_fails(tmp_path):
    # add a cut row
    write_supplies(tmp_path, (11.0, 11.3, 11.45))
    path = tmp_path / "supply_1.80.dat"
    lines = path.read_text().splitlines()
    lines.append(" ".join(lines[1].split()[:-3]))
    path.write_text("\n".join(lines) + "\n")
    assert np.size(lines) == 3
    with pytest.raises(WrdataError, match=r"supply_1\.80\.dat:3: 16 fields, the header has 19"):
        post_supply.supply_figures(tmp_path)
