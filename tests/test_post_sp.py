"""benches/post_sp.py on tables of a known two-port

Each range's tables hold a three-port whose differential two-port has, at 4.5 GHz
exactly, the dB figures of its design (tests/wrtable.py two_port), with a common mode and
mode conversions of its own.  Off 4.5 GHz every magnitude drifts, and one point of each
range (0.1 GHz high, 20 GHz low: the band's edges) has a raised |S12|, so the least K and
mu of the band are there, computed by hand from the definitions.

The high range's channel table (2.4 MHz steps over UWB channel 3) has an S21 of known group
delay: a pure delay exp(-j w tau), whose delay is tau at every point, or a single-tuned
resonance behind a delay, whose delay is, with x = Q (f/f0 - f0/f),
tau + Q (1/f0 + f0/f^2) / (2 pi (1 + x^2)).
"""

import math

import numpy as np
import pytest

from measure.rf import MeasureError, group_delay
from measure.wrdata import WrdataError, read_wrdata
from wrtable import (CHANNEL, POINTS, SWEEP, figures_of, garble, rollett_by_hand, run_post, three_port, two_port,
                     write_sp, write_sp_channel, write_sp_range)

import post_sp

HI = dict(gain_db=12.0, s11_db=-14.0, s22_db=-8.0, rev_db=-30.0, bump=(0.1e9, 0.3))
LO = dict(gain_db=2.0, s11_db=-16.0, s22_db=-9.0, rev_db=-33.0, bump=(20e9, 0.2))


# delay of the channel table that write_ranges writes
TAU = 0.3e-9
# UWB channel 3
CHANNEL_LOW, CHANNEL_HIGH = 4243.2e6, 4742.4e6


def pure_delay(freq, tau, gain_db=HI["gain_db"]):
    """S21 = |S21| exp(-j w tau)"""
    return 10 ** (gain_db / 20) * np.exp(-2j * math.pi * np.asarray(freq) * tau)


def tuned(freq, f0, q, tau):
    """S21 of a single-tuned resonance behind a delay, and its group delay by hand."""
    freq = np.asarray(freq)
    x = q * (freq / f0 - f0 / freq)
    s21 = 3.0 / (1 + 1j * x) * np.exp(-2j * math.pi * freq * tau)
    delay = tau + q * (1 / f0 + f0 / freq ** 2) / (2 * math.pi * (1 + x ** 2))
    return s21, delay


def write_ranges(folder, hi=HI, lo=LO):
    write_sp_range(folder, "hi", hi)
    write_sp_range(folder, "lo", lo)
    write_sp_channel(folder, hi, pure_delay(CHANNEL, TAU))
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
    for name in ("gd_hi_ns", "gd_min_hi_ns", "gd_max_hi_ns"):
        assert values[name] == pytest.approx(0.3, abs=1e-5)
    assert len(values) == 20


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


# ---- group delay of the high range ----

@pytest.mark.parametrize("tau", [0.3e-9, 2.5e-9])
def test_pure_delay(tmp_path, tau):
    # a delay of 2.5 ns turns the phase through 7.5 rad across the table: it wraps
    write_ranges(tmp_path)
    write_sp_channel(tmp_path, HI, pure_delay(CHANNEL, tau))
    values = post_sp.delay_figures(tmp_path)
    print(values)
    for name in ("gd_hi_ns", "gd_min_hi_ns", "gd_max_hi_ns"):
        assert values[name] == pytest.approx(tau * 1e9, rel=1e-9)


def test_tuned_delay_least_and_greatest(tmp_path):
    # a resonance at 4.62 GHz, Q 3: the greatest delay inside the channel, the least at its
    # lower edge, and 4.5 GHz on the slope between
    write_ranges(tmp_path)
    s21, delay = tuned(CHANNEL, 4.62e9, 3.0, 0.1e-9)
    write_sp_channel(tmp_path, HI, s21)
    values = post_sp.delay_figures(tmp_path)
    inside = (CHANNEL >= CHANNEL_LOW * (1 - 1e-9)) & (CHANNEL <= CHANNEL_HIGH * (1 + 1e-9))
    least, greatest = delay[inside].min(), delay[inside].max()
    print(values, "by hand:", delay[108] * 1e9, least * 1e9, greatest * 1e9)
    assert np.argmin(delay[inside]) == 0 and 0 < np.argmax(delay[inside]) < np.count_nonzero(inside) - 1
    assert CHANNEL[108] == pytest.approx(4.5e9, rel=1e-12)
    assert values["gd_hi_ns"] == pytest.approx(delay[108] * 1e9, rel=1e-5)
    assert values["gd_min_hi_ns"] == pytest.approx(least * 1e9, rel=1e-5)
    assert values["gd_max_hi_ns"] == pytest.approx(greatest * 1e9, rel=1e-5)
    # the three differ by more than the tolerance, so one read in place of another shows
    assert greatest - delay[108] > 1e-3 * greatest and delay[108] - least > 1e-3 * least


def test_delay_of_the_differential_s21(tmp_path):
    # a delay on S21 of the differential two-port alone: the common-mode path S_3_1 + S_3_2
    # of tests/wrtable.py three_port has none, so a single-ended S_3_1 reads otherwise
    write_ranges(tmp_path)
    write_sp_channel(tmp_path, HI, pure_delay(CHANNEL, 1e-9))
    values = post_sp.delay_figures(tmp_path)
    assert values["gd_hi_ns"] == pytest.approx(1.0, rel=1e-9)
    table = read_wrdata(tmp_path / "sp_hi_channel.dat")
    freq, single = group_delay(table.scale, table.get("S_3_1"))
    print("delay of S_3_1 alone at 4.5 GHz:", single[107] * 1e9, "ns")
    assert freq[107] == pytest.approx(4.5e9, rel=1e-12)
    assert abs(single[107] * 1e9 - 1.0) > 0.01


def test_main_missing_channel_table_fails(tmp_path, capsys, monkeypatch):
    write_ranges(tmp_path)
    (tmp_path / "sp_hi_channel.dat").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post_sp.main() == 1
    out = capsys.readouterr().out.splitlines()
    print(out)
    assert len(out) == 1 and out[0].startswith("ERROR: post_sp: ")
    assert out[0].endswith("sp_hi_channel.dat: file not found")


@pytest.mark.parametrize("how, vector, error", [
    ("cut_row", None, WrdataError),
    ("cut_end", None, WrdataError),
    ("text", "S_3_2", WrdataError),
    ("drop", "S_3_1", MeasureError),
    ("remove", "S_3_2", WrdataError),
])
def test_garbled_channel_table_fails(tmp_path, capsys, monkeypatch, how, vector, error):
    write_ranges(tmp_path)
    message = garble(tmp_path / "sp_hi_channel.dat", how, vector)
    print(f"sp_hi_channel.dat {how}: expecting {message}")
    with pytest.raises(error, match=message):
        post_sp.delay_figures(tmp_path)
    # and the bench prints one error line, no figure
    capsys.readouterr()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post_sp.main() == 1
    out = capsys.readouterr().out.splitlines()
    assert len(out) == 1 and out[0].startswith("ERROR: post_sp: ")


def test_coarse_channel_table_fails(tmp_path):
    # 200 ns turns the phase 3 rad a step: too far to unwrap
    write_ranges(tmp_path)
    write_sp_channel(tmp_path, HI, pure_delay(CHANNEL, 200e-9))
    with pytest.raises(MeasureError, match="too coarse"):
        post_sp.delay_figures(tmp_path)


def test_channel_table_short_of_an_edge_fails(tmp_path):
    # without the step below the channel, 4243.2 MHz has no central difference
    write_ranges(tmp_path)
    write_sp_channel(tmp_path, HI, pure_delay(CHANNEL[1:], TAU), freq=CHANNEL[1:])
    with pytest.raises(MeasureError, match="above the band edge 4.2432e"):
        post_sp.delay_figures(tmp_path)
    write_sp_channel(tmp_path, HI, pure_delay(CHANNEL[:-1], TAU), freq=CHANNEL[:-1])
    with pytest.raises(MeasureError, match="below the band edge 4.7424e"):
        post_sp.delay_figures(tmp_path)


def test_channel_table_without_4g5_fails(tmp_path):
    write_ranges(tmp_path)
    freq = np.delete(CHANNEL, 108)
    write_sp_channel(tmp_path, HI, pure_delay(freq, TAU), freq=freq)
    with pytest.raises(MeasureError, match=r"no point at 4\.5e\+09 Hz"):
        post_sp.delay_figures(tmp_path)


def test_zero_s21_fails(tmp_path):
    write_ranges(tmp_path)
    s21 = pure_delay(CHANNEL, TAU)
    s21[50] = 0
    write_sp_channel(tmp_path, HI, s21)
    with pytest.raises(MeasureError, match="has no phase there"):
        post_sp.delay_figures(tmp_path)
