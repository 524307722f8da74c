"""benches/post_pkgsp.py on tables of a known two-port

The tables of tests/test_post_sp.py's kind (tests/wrtable.py two_port): the package's
least K and mu are the lesser of the two ranges', with either range the worse in turn.
"""

import pytest

from measure.rf import MeasureError
from measure.wrdata import WrdataError
from wrtable import figures_of, garble, rollett_by_hand, run_post, two_port, write_sp_range

import post_pkgsp

HI = dict(gain_db=11.0, s11_db=-11.5, s22_db=-9.0, rev_db=-31.0)
LO = dict(gain_db=0.8, s11_db=-13.5, s22_db=-9.5, rev_db=-34.0)
# a raised |S12| at one point of each range (the low range, with 10 dB less gain, needs more)
STRONG, WEAK = (0.1e9, 0.3), (20e9, 0.2)
CASES = {"hi_worse": ((0.1e9, 0.3), (20e9, 0.2)), "lo_worse": ((20e9, 0.1), (0.1e9, 0.6))}


def least_by_hand(design):
    return rollett_by_hand(*[s[0] for s in two_port([design["bump"][0]], **design)])


@pytest.mark.parametrize("case", CASES)
def test_least_k_and_mu_of_both_ranges(tmp_path, case):
    # take worse range's K
    hi_bump, lo_bump = CASES[case]
    hi, lo = dict(HI, bump=hi_bump), dict(LO, bump=lo_bump)
    write_sp_range(tmp_path, "hi", hi)
    write_sp_range(tmp_path, "lo", lo)
    values = post_pkgsp.package_figures(tmp_path)
    (k_hi, mu_hi), (k_lo, mu_lo) = least_by_hand(hi), least_by_hand(lo)
    print(f"K hi {k_hi:.6f} lo {k_lo:.6f} -> {values['kmin']:.6f}; mu hi {mu_hi:.6f} lo {mu_lo:.6f} "
          f"-> {values['mumin']:.6f}")
    # the case's range is the worse for both K and mu, by 10 % or more
    worse, better = ((k_hi, mu_hi), (k_lo, mu_lo)) if case == "hi_worse" else ((k_lo, mu_lo), (k_hi, mu_hi))
    assert worse[0] < 0.9 * better[0] and worse[1] < 0.9 * better[1]
    assert values["kmin"] == pytest.approx(min(k_hi, k_lo), rel=1e-9)
    assert values["mumin"] == pytest.approx(min(mu_hi, mu_lo), rel=1e-9)
    assert values["gain_hi_db"] == pytest.approx(11.0, abs=1e-9)
    assert values["s11_hi_db"] == pytest.approx(-11.5, abs=1e-9)
    assert values["s11_lo_db"] == pytest.approx(-13.5, abs=1e-9)


def test_main_prints_figures(tmp_path):
    # run script as signoff
    write_sp_range(tmp_path, "hi", dict(HI, bump=STRONG))
    write_sp_range(tmp_path, "lo", dict(LO, bump=WEAK))
    status, lines = run_post(tmp_path, "post_pkgsp.py")
    values = figures_of(lines)
    print("\n".join(lines))
    assert status == 0 and len(values) == 19
    assert values["kmin"] == pytest.approx(least_by_hand(dict(HI, bump=STRONG))[0], rel=1e-5)
    assert values["s11_lo_db"] == pytest.approx(-13.5, abs=1e-4)


def test_main_missing_table_fails(tmp_path):
    # remove one table
    write_sp_range(tmp_path, "hi", dict(HI, bump=STRONG))
    status, lines = run_post(tmp_path, "post_pkgsp.py")
    print(lines)
    assert status == 1 and len(lines) == 1
    assert lines[0].startswith("ERROR: post_pkgsp: ")
    assert lines[0].endswith("sp_lo_sweep.dat: file not found")


@pytest.mark.parametrize("name, how, vector, error", [
    ("sp_lo_sweep.dat", "cut_row", None, WrdataError),
    ("sp_hi_points.dat", "text", "S_1_3", WrdataError),
    ("sp_lo_points.dat", "drop", "S_2_3", MeasureError),
])
def test_garbled_table_fails(tmp_path, name, how, vector, error):
    # garble one table
    write_sp_range(tmp_path, "hi", dict(HI, bump=STRONG))
    write_sp_range(tmp_path, "lo", dict(LO, bump=WEAK))
    message = garble(tmp_path / name, how, vector)
    assert (tmp_path / name).is_file()
    print(f"{name} {how}: expecting {message}")
    with pytest.raises(error, match=message):
        post_pkgsp.package_figures(tmp_path)
