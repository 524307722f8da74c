"""Tests of the Touchstone writer of make touchstone

The attenuator of tests/cases/sp_atten.cir (see test_rf.py): the differential two-port
has Sdd11 = -1/11 at 100 ohm (Zin = 250/3 ohm), S21 = S12 = 4 sqrt(2)/11, S22 = 1/11.
"""

import math
import shutil

import numpy as np
import pytest
import skrf

from conftest import CASES
from measure.rf import MeasureError, s_from_columns
from measure.touchstone import load_range, merge, write_mixed_mode, write_three_port
from measure.wrdata import read_wrdata


def attenuator(spice):
    directory = spice("sp_atten.cir", ["sp_atten.dat"])
    table = read_wrdata(directory / "sp_atten.dat")
    return directory, table.scale, s_from_columns(table)


def test_three_port_file(spice, tmp_path):
    _, freq, s3 = attenuator(spice)
    path = write_three_port(freq, s3, str(tmp_path), "atten", ["attenuator, three ports"])
    print(f"wrote {path}; reading it back")
    network = skrf.Network(path)
    assert path.endswith("atten.s3p")
    assert open(path).readline() == "!attenuator, three ports\n"
    np.testing.assert_allclose(network.f, freq, rtol=1e-12)
    np.testing.assert_allclose(network.z0, 50.0)
    np.testing.assert_allclose(network.s, s3, atol=1e-11)


def test_mixed_mode_file(spice, tmp_path):
    _, freq, s3 = attenuator(spice)
    path = write_mixed_mode(freq, s3, str(tmp_path), "atten_diff", ["attenuator, differential input"])
    print(f"wrote {path}; reading it back")
    network = skrf.Network(path)
    np.testing.assert_allclose(network.z0, [[100.0, 50.0]] * freq.size)
    s = network.s
    np.testing.assert_allclose(s[:, 0, 0], -1 / 11, atol=1e-11)
    np.testing.assert_allclose(s[:, 1, 0], 4 * math.sqrt(2) / 11, atol=1e-11)
    np.testing.assert_allclose(s[:, 0, 1], 4 * math.sqrt(2) / 11, atol=1e-11)
    np.testing.assert_allclose(s[:, 1, 1], 1 / 11, atol=1e-11)
    # the input impedance at the file's own reference, against the closed form
    z_in = network.z0[:, 0] * (1 + s[:, 0, 0]) / (1 - s[:, 0, 0])
    print(f"input impedance {z_in[0]:.6f} ohm, expected {250 / 3:.6f}")
    np.testing.assert_allclose(z_in, 250 / 3, rtol=1e-10)


def test_sweep_and_points_merged(spice, tmp_path):
    """A spot point inside the sweep is placed in order; one already in the sweep is kept once."""
    directory, freq, s3 = attenuator(spice)
    shutil.copy(directory / "sp_atten.dat", tmp_path / "sp_hi_sweep.dat")
    lines = (directory / "sp_atten.dat").read_text().splitlines(keepends=True)
    (tmp_path / "sp_hi_points.dat").write_text(lines[0] + lines[2] + lines[2].replace("3.000000000000000e+09", "3.500000000000000e+09", 1))
    merged_freq, merged = load_range(str(tmp_path), "hi")
    print(f"merged frequencies {merged_freq}")
    np.testing.assert_array_equal(merged_freq, [1e9, 3e9, 3.5e9, 5e9])
    assert merged.shape == (4, 3, 3)


@pytest.mark.parametrize("order", ["sweep first", "points first"])
def test_merge_refuses_disagreeing_repeats(order):
    """A frequency in both with unequal S is refused, whichever comes first."""
    s_a = np.zeros((2, 3, 3), dtype=complex)
    s_b = np.full((1, 3, 3), 0.25, dtype=complex)
    pieces = [([1e9, 2e9], s_a), ([2e9], s_b)]
    if order == "points first":
        pieces.reverse()
    print(f"merging with the {order}")
    with pytest.raises(MeasureError, match="different S"):
        merge(pieces[0][0], pieces[0][1], pieces[1][0], pieces[1][1])


@pytest.mark.parametrize("name", ["sp_short_row.dat", "sp_nan_field.dat", "sp_text_field.dat"])
def test_garbled_sweep_refused(tmp_path, name):
    shutil.copy(CASES / name, tmp_path / "sp_hi_sweep.dat")
    shutil.copy(CASES / name, tmp_path / "sp_hi_points.dat")
    print(f"converting tests/cases/{name}: must be refused")
    with pytest.raises(MeasureError):
        load_range(str(tmp_path), "hi")


def test_missing_points_refused(spice, tmp_path):
    directory, _, _ = attenuator(spice)
    shutil.copy(directory / "sp_atten.dat", tmp_path / "sp_hi_sweep.dat")
    print(f"converting {tmp_path} with no sp_hi_points.dat: must be refused")
    with pytest.raises(MeasureError, match="not found"):
        load_range(str(tmp_path), "hi")


@pytest.mark.parametrize("freq, s3", [
    ([1e9, 2e9], np.zeros((2, 2, 2))),
    ([2e9, 1e9], np.zeros((2, 3, 3))),
    ([1e9, 2e9], np.full((2, 3, 3), np.nan)),
    ([1e9], np.zeros((2, 3, 3))),
])
def test_writer_refuses_bad_input(tmp_path, freq, s3):
    print(f"writing S of shape {np.shape(s3)} at {freq} Hz: must be refused")
    with pytest.raises(MeasureError):
        write_three_port(freq, s3, str(tmp_path), "bad", ["bad"])
    with pytest.raises(MeasureError):
        write_mixed_mode(freq, s3, str(tmp_path), "bad_diff", ["bad"])


def test_three_port_row_order(spice, tmp_path):
    """Touchstone 1 lists a three-port row by row (S11 S12 S13 / S21 ... ): on the one-way
    network of sp_nonrecip.cir S31 = 0.6333 and S13 = 0 pin the order in the text itself."""
    directory = spice("sp_nonrecip.cir", ["sp_nonrecip.dat"])
    table = read_wrdata(directory / "sp_nonrecip.dat")
    path = write_three_port(table.scale, s_from_columns(table), str(tmp_path), "nonrecip", ["one-way network"])
    rows = [line.split() for line in open(path) if line.strip() and not line.lstrip().startswith(("!", "#"))]
    first = [float(word) for word in rows[0][1:]] + [float(word) for word in rows[1] + rows[2]]
    s = np.array(first[0::2]) + 1j * np.array(first[1::2])
    print(f"first frequency of {path}: {np.round(s, 6)}")
    assert abs(s[2]) < 1e-12 and abs(s[6] - 0.6333333333333) < 1e-9
