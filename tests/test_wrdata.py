"""wrdata reader tests

Tables written by ngspice from the decks of tests/cases, and garbled tables cut from
such output, which must raise.
"""

import numpy as np
import pytest

from conftest import CASES
from measure.wrdata import WrdataError, read_wrdata

SP_NAMES = ["S_1_1", "S_2_1", "S_3_1", "S_1_2", "S_2_2", "S_3_2", "S_1_3", "S_2_3", "S_3_3"]


# ---- tables from ngspice ----

def test_sp_table_complex_columns(spice):
    """An sp table: frequency scale once, each S vector complex with the deck's values."""
    directory = spice("sp_nonrecip.cir", ["sp_nonrecip.dat"])
    table = read_wrdata(directory / "sp_nonrecip.dat", SP_NAMES)
    assert table.scale_name == "frequency"
    np.testing.assert_allclose(table.scale, [1e9, 3e9, 5e9], rtol=1e-12)
    for name in SP_NAMES:
        assert table.is_complex(name), name
    # S11 = (100 - 50)/(100 + 50); S22 = (25 - 50)/(25 + 50)
    np.testing.assert_allclose(table.get("S_1_1"), 1 / 3, atol=1e-12)
    np.testing.assert_allclose(table.get("S_2_2"), -1 / 3, atol=1e-12)


def test_tran_table_real_columns(spice):
    """A transient table: time scale, let names as written, real vectors."""
    directory = spice("tran_atten.cir", ["tone.dat"])
    table = read_wrdata(directory / "tone.dat", ["vout", "vemf", "halfp", "halfn"])
    assert table.scale_name == "time"
    assert not table.is_complex("vout")
    assert np.all(np.diff(table.scale) > 0)
    # vemf is v(ep) - v(en) on every row
    np.testing.assert_allclose(table.get("vemf"), table.get("halfp") - table.get("halfn"), atol=1e-15)


def test_absent_vector_raises(spice):
    directory = spice("sp_nonrecip.cir", ["sp_nonrecip.dat"])
    with pytest.raises(WrdataError, match="S_4_1"):
        read_wrdata(directory / "sp_nonrecip.dat", ["S_1_1", "S_4_1"])


# ---- garbled tables ----

@pytest.mark.parametrize("name, message", [
    ("empty.dat", "empty"),
    ("tone_header_only.dat", "no data rows"),
    ("tone_no_header.dat", "no header"),
    ("tone_no_singlescale.dat", "wr_singlescale"),
    ("tone_not_increasing.dat", "does not increase"),
    ("sp_short_row.dat", "18 fields"),
    ("sp_text_field.dat", "not a number"),
    ("sp_nan_field.dat", "not finite"),
    ("tone_repeated_name.dat", "appears twice"),
])
def test_garbled_table_raises(name, message):
    assert (CASES / name).is_file()
    with pytest.raises(WrdataError, match=message):
        read_wrdata(CASES / name)


def test_missing_file_raises(tmp_path):
    with pytest.raises(WrdataError, match="not found"):
        read_wrdata(tmp_path / "absent.dat")


def test_directory_raises(tmp_path):
    with pytest.raises(WrdataError, match="not a regular file"):
        read_wrdata(tmp_path)


# ---- cut and odd tables ----

def test_cut_last_number_raises():
    """A table cut mid-number (no final newline) must not give a number."""
    path = CASES / "tone_cut_last_number.dat"
    assert path.is_file()
    with pytest.raises(WrdataError, match=r"tone_cut_last_number\.dat: the file does not end with a newline"):
        read_wrdata(path)


def test_underscore_field_raises():
    """A field with an underscore is not a number that ngspice writes."""
    path = CASES / "tone_underscore_number.dat"
    assert path.is_file()
    with pytest.raises(WrdataError, match=r"tone_underscore_number\.dat:4: field 2 \('vout'\) is not a number: '1_5'"):
        read_wrdata(path)
