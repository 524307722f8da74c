"""benches/post_sp.py on tables of a known two-port

Each range's tables hold a three-port whose differential two-port has, at 4.5 GHz
exactly, the dB figures of its design (tests/wrtable.py two_port), with a common mode and
mode conversions of its own.  Off 4.5 GHz every magnitude drifts, and one point of each
range (0.1 GHz high, 20 GHz low: the band's edges) has a raised |S12|, so the least K and
mu of the band are there, computed by hand from the definitions.
"""

import numpy as np
import pytest

from measure.rf import MeasureError
from measure.wrdata import WrdataError
from wrtable import (POINTS, SWEEP, figures_of, garble, rollett_by_hand, run_post, three_port, two_port,
                     write_sp, write_sp_range)

import post_sp

HI = dict(gain_db=12.0, s11_db=-14.0, s22_db=-8.0, rev_db=-30.0, bump=(0.1e9, 0.3))
LO = dict(gain_db=2.0, s11_db=-16.0, s22_db=-9.0, rev_db=-33.0, bump=(20e9, 0.2))


def write_ranges(folder, hi=HI, lo=LO):
    write_sp_range(folder, "hi", hi)
    write_sp_range(folder, "lo", lo)
    return folder


def least_by_hand(design):
    """K and mu at the design's bump point"""
    return rollett_by_hand(*[s[0] for s in two_port([design["bump"][0]], **design)])


def test_spot_figures_at_4g5(tmp_path):
    # read gain, S11, S22, reverse
    values = post_sp.all_figures(write_ranges(tmp_path))
    print({key: round(value, 6) for key, value in values.items()})
    for label, design in (("hi", HI), ("lo", LO)):
        assert values[f"gain_{label}_db"] == pytest.approx(design["gain_db"], abs=1e-9)
        assert values[f"s11_{label}_db"] == pytest.approx(design["s11_db"], abs=1e-9)
        assert values[f"s22_{label}_db"] == pytest.approx(design["s22_db"], abs=1e-9)
        assert values[f"rev_{label}_db"] == pytest.approx(design["rev_db"], abs=1e-9)
    assert values["step_db"] == pytest.approx(10.0, abs=1e-9)


def test_step_sign_follows_ranges(tmp_path):
    # swap ranges, step negative
    values = post_sp.all_figures(write_ranges(tmp_path, hi=LO, lo=HI))
    print("step with the ranges swapped:", values["step_db"])
    assert values["step_db"] == pytest.approx(-10.0, abs=1e-9)


def test_least_k_and_mu_at_band_edges(tmp_path):
    # find least K, mu
    values = post_sp.all_figures(write_ranges(tmp_path))
    for label, design in (("hi", HI), ("lo", LO)):
        k, mu = least_by_hand(design)
        print(f"{label}: K {values[f'kmin_{label}']:.6f} (by hand {k:.6f}), mu {values[f'mumin_{label}']:.6f} "
              f"(by hand {mu:.6f}) at {design['bump'][0] / 1e9:g} GHz")
        assert values[f"kmin_{label}"] == pytest.approx(k, rel=1e-9)
        assert values[f"mumin_{label}"] == pytest.approx(mu, rel=1e-9)
        assert values[f"fkmin_{label}_ghz"] == pytest.approx(design["bump"][0] / 1e9, rel=1e-9)
        assert values[f"fmumin_{label}_ghz"] == pytest.approx(design["bump"][0] / 1e9, rel=1e-9)


def test_least_k_follows_its_range(tmp_path):
    # move bumps between ranges
    hi = dict(HI, bump=(20e9, 0.2))
    lo = dict(LO, bump=(0.1e9, 0.3))
    values = post_sp.all_figures(write_ranges(tmp_path, hi=hi, lo=lo))
    for label, design in (("hi", hi), ("lo", lo)):
        k, mu = least_by_hand(design)
        assert values[f"kmin_{label}"] == pytest.approx(k, rel=1e-9)
        assert values[f"mumin_{label}"] == pytest.approx(mu, rel=1e-9)
        assert values[f"fkmin_{label}_ghz"] == pytest.approx(design["bump"][0] / 1e9, rel=1e-9)


def test_main_prints_figures(tmp_path):
    # run script as signoff
    status, lines = run_post(write_ranges(tmp_path), "post_sp.py")
    values = figures_of(lines)
    print("\n".join(lines))
    assert status == 0
    assert values["gain_hi_db"] == pytest.approx(12.0, abs=1e-4)
    assert values["s11_lo_db"] == pytest.approx(-16.0, abs=1e-4)
    assert len(values) == 17


def test_main_missing_table_fails(tmp_path, capsys, monkeypatch):
    # remove one table
    write_ranges(tmp_path)
    (tmp_path / "sp_lo_points.dat").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post_sp.main() == 1
    out = capsys.readouterr().out.splitlines()
    print(out)
    assert len(out) == 1 and out[0].startswith("ERROR: post_sp: ")
    assert out[0].endswith("sp_lo_points.dat: file not found")


@pytest.mark.parametrize("name, how, vector, error", [
    ("sp_hi_sweep.dat", "cut_row", None, WrdataError),
    ("sp_lo_points.dat", "cut_end", None, WrdataError),
    ("sp_lo_sweep.dat", "text", "S_2_1", WrdataError),
    ("sp_hi_points.dat", "drop", "S_3_1", MeasureError),
])
def test_garbled_table_fails(tmp_path, name, how, vector, error):
    # garble one table
    write_ranges(tmp_path)
    message = garble(tmp_path / name, how, vector)
    assert (tmp_path / name).is_file()
    print(f"{name} {how}: expecting {message}")
    with pytest.raises(error, match=message):
        post_sp.all_figures(tmp_path)


def test_table_without_4g5_fails(tmp_path):
    # drop the 4.5 GHz point
    write_ranges(tmp_path)
    freq = POINTS[1:]
    write_sp(tmp_path / "sp_hi_points.dat", freq, three_port(*two_port(freq, **HI)))
    with pytest.raises(MeasureError, match=r"no point at 4\.5e\+09 Hz"):
        post_sp.all_figures(tmp_path)


def test_band_not_reached_fails(tmp_path):
    # start sweep above band
    write_ranges(tmp_path)
    freq = SWEEP[1:]
    write_sp(tmp_path / "sp_lo_sweep.dat", freq, three_port(*two_port(freq, **LO)))
    with pytest.raises(MeasureError, match="above the band edge 1e"):
        post_sp.all_figures(tmp_path)
    assert np.isclose(freq[0], 1e8 * 10 ** 0.01)
