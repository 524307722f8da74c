"""benches/post_pkgtone.py on tones of a known gain

tone_ref.dat and tone_bond.dat hold the decks' -25 dBm EMF from 0 ns and an output
sine whose amplitude gives the case's transducer gain, G = 8 B^2 / V^2, over the window
12 to 20 ns; before 11.9 ns the output is 3 dB higher, so a window that starts early
reads otherwise.  The cost of rfgnd's bond is the reference's gain less the bond's,
positive or negative.
"""

import numpy as np
import pytest

from measure.rf import MeasureError
from measure.wrdata import WrdataError
from wrtable import NS, VEMF, figures_of, garble, load_amplitude, run_post, tone, write_table

import post_pkgtone

# 5 ps steps, as the deck's 2 ps at most would, 44 points a cycle
TIME = np.arange(4001) * 5e-12


def write_tone(path, gain_db):
    amplitude = np.where(TIME < 11.9 * NS, load_amplitude(gain_db + 3), load_amplitude(gain_db))
    vemf = tone(TIME, VEMF, 0.0)
    vout = tone(TIME, amplitude, 0.0, phase=2.1, harmonics=((2, -30), (3, -25)))
    return write_table(path, "time", TIME, {"vout": vout, "vemf": vemf})


def write_both(folder, ref_db, bond_db):
    write_tone(folder / "tone_ref.dat", ref_db)
    write_tone(folder / "tone_bond.dat", bond_db)
    return folder


@pytest.mark.parametrize("ref_db, bond_db", [(11.30, 11.08), (12.50, 12.67)])
def test_cost_of_the_bond(tmp_path, ref_db, bond_db):
    # read both gains, cost
    values = post_pkgtone.tone_figures(write_both(tmp_path, ref_db, bond_db))
    print(f"ref {ref_db} dB, bond {bond_db} dB: {values}")
    assert values["gain_ref_db"] == pytest.approx(ref_db, abs=1e-3)
    assert values["gain_bond_db"] == pytest.approx(bond_db, abs=1e-3)
    assert values["rfgnd_cost_db"] == pytest.approx(ref_db - bond_db, abs=1e-3)


def test_main_prints_figures(tmp_path):
    # run script as signoff
    status, lines = run_post(write_both(tmp_path, 11.30, 11.08), "post_pkgtone.py")
    print("\n".join(lines))
    assert status == 0
    assert figures_of(lines) == pytest.approx({"gain_ref_db": 11.30, "gain_bond_db": 11.08,
                                               "rfgnd_cost_db": 0.22}, abs=1e-3)


def test_main_missing_table_fails(tmp_path):
    # omit the bond table
    write_tone(tmp_path / "tone_ref.dat", 11.3)
    status, lines = run_post(tmp_path, "post_pkgtone.py")
    print(lines)
    assert status == 1 and len(lines) == 1
    assert lines[0].startswith("ERROR: post_pkgtone: ")
    assert lines[0].endswith("tone_bond.dat: file not found")


@pytest.mark.parametrize("name, how, vector", [
    ("tone_ref.dat", "cut_row", None),
    ("tone_bond.dat", "cut_end", None),
    ("tone_bond.dat", "text", "vemf"),
    ("tone_ref.dat", "drop", "vemf"),
])
def test_garbled_table_fails(tmp_path, name, how, vector):
    # garble one table
    write_both(tmp_path, 11.30, 11.08)
    message = garble(tmp_path / name, how, vector)
    assert (tmp_path / name).is_file()
    print(f"{name} {how}: expecting {message}")
    with pytest.raises(WrdataError, match=message):
        post_pkgtone.tone_figures(tmp_path)


def test_short_run_fails(tmp_path):
    # refuse short run
    write_both(tmp_path, 11.30, 11.08)
    keep = TIME <= 18 * NS
    write_table(tmp_path / "tone_bond.dat", "time", TIME[keep],
                {"vout": tone(TIME[keep], 0.1, 0.0), "vemf": tone(TIME[keep], VEMF, 0.0)})
    with pytest.raises(MeasureError, match="window ends at 2e-08 s, after the data"):
        post_pkgtone.tone_figures(tmp_path)
