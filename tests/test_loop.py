"""Loop gain tests

ngspice AC runs of the loops in tests/cases (probe vinj b a, iinj 0 b; runs V and I
from loop_runs.inc) against their closed forms, and synthetic loop gains for the
margin and the phase margin.
"""

import math

import numpy as np
import pytest

from measure.loop import crossover_frequency, margin, phase_margin_deg, tian_loop_gain
from measure.rf import MeasureError
from measure.wrdata import read_wrdata


def probe_runs(spice, deck):
    """(freq, run V, run I) of a loop deck."""
    directory = spice(deck, ["loop_v.dat", "loop_i.dat"])
    runs = []
    for name in ("loop_v.dat", "loop_i.dat"):
        table = read_wrdata(directory / name, ["va", "vb", "iv"])
        runs.append({key: table.get(key) for key in ("va", "vb", "iv")})
    return table.scale, runs[0], runs[1]


def transconductance_loop(freq, reverse=None, gm=20e-3, rb=1e3, cb=1e-12, rx=1e3, cx=0.5e-12,
                          rf=500.0, ra=2e3):
    """Admittances (yaa, yab, yba, ybb) of the transconductance loop opened at the probe.

    Node x (rx || cx, current gm vb out of it) joins a through rf and b through the
    optional reverse resistor; eliminating x:
      vx = (gf va + (gr - gm) vb)/d,  d = gf + yx + gr
      Ia = ga va + gf (va - vx)  ->  yaa = ga + gf - gf^2/d,  yab = -gf (gr - gm)/d
      Ib = yb vb + gr (vb - vx)  ->  yba = -gr gf/d,  ybb = yb + gr - gr (gr - gm)/d
    """
    s = 2j * math.pi * freq
    yx = 1 / rx + s * cx
    yb = 1 / rb + s * cb
    ga, gf = 1 / ra, 1 / rf
    gr = 0.0 if reverse is None else 1 / reverse
    d = gf + yx + gr
    yaa = ga + gf - gf ** 2 / d
    yab = -gf * (gr - gm) / d
    yba = -gr * gf / d
    ybb = yb + gr - gr * (gr - gm) / d
    return yaa, yab, yba, ybb


def bisect_unity(function, low, high):
    """Frequency where |function| falls through 1 between low and high (log bisection)."""
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(function(middle)) >= 1:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


# ---- ideal unilateral loop ----

GAIN, RESISTOR, CAPACITOR = 10.0, 1e3, 1e-12


def test_ideal_loop_gain(spice):
    """T = A/(1 + s R C) with A = 10, R C = 1 ns."""
    freq, run_v, run_i = probe_runs(spice, "loop_ideal.cir")
    loop_gain = tian_loop_gain(run_v, run_i)
    expected = GAIN / (1 + 2j * math.pi * freq * RESISTOR * CAPACITOR)
    np.testing.assert_allclose(loop_gain, expected, rtol=1e-9)


def test_ideal_loop_margins(spice):
    """|T| = 1 at w R C = sqrt(A^2 - 1) = sqrt(99): f = 1.5836 GHz,
    phase margin 180 - atan(sqrt(99)) = 95.739 degrees; |1 + T| = |(1 + A + jx)/(1 + jx)|
    falls with x, so its minimum is at the last point (1 THz)."""
    freq, run_v, run_i = probe_runs(spice, "loop_ideal.cir")
    loop_gain = tian_loop_gain(run_v, run_i)
    crossing = math.sqrt(GAIN ** 2 - 1) / (2 * math.pi * RESISTOR * CAPACITOR)
    assert crossover_frequency(freq, loop_gain) == pytest.approx(crossing, rel=1e-4)
    assert phase_margin_deg(freq, loop_gain) == pytest.approx(
        180 - math.degrees(math.atan(math.sqrt(GAIN ** 2 - 1))), abs=0.01)
    x = 2 * math.pi * freq[-1] * RESISTOR * CAPACITOR
    value, where = margin(freq, loop_gain)
    assert where == freq[-1]
    assert value == pytest.approx(abs((1 + GAIN + 1j * x) / (1 + 1j * x)), rel=1e-9)


# ---- transconductance loop, loaded on both sides ----

def test_bilateral_loop_gain(spice):
    """T = yab/(yaa + ybb), Bode's return ratio of gm with the opening closed;
    the voltage-only ratio -va/vb of run V misses the load of b on a."""
    freq, run_v, run_i = probe_runs(spice, "loop_bilateral.cir")
    loop_gain = tian_loop_gain(run_v, run_i)
    yaa, yab, yba, ybb = transconductance_loop(freq)
    expected = yab / (yaa + ybb)
    np.testing.assert_allclose(loop_gain, expected, rtol=1e-7)
    # DC: yab = 0.02/1.5, yaa = 1/2000 + 0.001/1.5, ybb = 0.001: T = 6.154
    assert loop_gain[0].real == pytest.approx((0.02 / 1.5) / (0.0005 + 0.001 / 1.5 + 0.001), rel=1e-3)
    naive = -run_v["va"] / run_v["vb"]
    # naive DC: (yab + ybb)/yaa = 12.29, twice the loop gain
    assert abs(naive[0] / expected[0] - 1) > 0.5


def test_bilateral_loop_margins(spice):
    freq, run_v, run_i = probe_runs(spice, "loop_bilateral.cir")
    loop_gain = tian_loop_gain(run_v, run_i)

    def closed_form(f):
        yaa, yab, _, ybb = transconductance_loop(f)
        return yab / (yaa + ybb)

    # Crossing and phase there from the closed form
    crossing = bisect_unity(closed_form, 1e8, 1e10)
    phase_closed_form = 180 + math.degrees(np.angle(closed_form(crossing)))
    assert crossover_frequency(freq, loop_gain) == pytest.approx(crossing, rel=1e-3)
    assert phase_margin_deg(freq, loop_gain) == pytest.approx(phase_closed_form, abs=0.05)
    assert 55 < phase_closed_form < 65
    # Smallest |1 + T| on the same points, and near the true minimum 0.7178
    value, where = margin(freq, loop_gain)
    distance = abs(1 + closed_form(freq))
    assert value == pytest.approx(distance.min(), rel=1e-7)
    assert where == freq[np.argmin(distance)]
    assert value == pytest.approx(0.7178, abs=1e-3)


def test_swapped_runs_refused(spice):
    _, run_v, run_i = probe_runs(spice, "loop_bilateral.cir")
    with pytest.raises(MeasureError, match="run_v"):
        tian_loop_gain(run_i, run_v)


def test_voltage_run_as_current_run_refused(spice):
    """The voltage run given twice, once in place of the current run, must not pass."""
    _, run_v, _ = probe_runs(spice, "loop_bilateral.cir")
    with pytest.raises(MeasureError, match="run_i"):
        tian_loop_gain(run_v, run_v)


def test_current_sign_matters(spice):
    """iv taken the other way round gives a loop gain far from the closed form."""
    freq, run_v, run_i = probe_runs(spice, "loop_bilateral.cir")
    yaa, yab, _, ybb = transconductance_loop(freq)
    flipped_v = dict(run_v, iv=-run_v["iv"])
    flipped_i = dict(run_i, iv=-run_i["iv"])
    wrong = tian_loop_gain(flipped_v, flipped_i)
    assert np.max(abs(wrong / (yab / (yaa + ybb)) - 1)) > 0.5


# ---- transconductance loop with a reverse path ----

def test_reverse_path_loop_gain(spice):
    """With a 5 kohm path from x back to b, T = (yab + yba)/(yaa + ybb), the same with
    the probe turned round; Middlebrook's single-injection combination differs."""
    freq, run_v, run_i = probe_runs(spice, "loop_reverse.cir")
    loop_gain = tian_loop_gain(run_v, run_i)
    yaa, yab, yba, ybb = transconductance_loop(freq, reverse=5e3)
    expected = (yab + yba) / (yaa + ybb)
    np.testing.assert_allclose(loop_gain, expected, rtol=1e-7)
    # Probe turned round
    _, turned_v, turned_i = probe_runs(spice, "loop_reverse_turned.cir")
    np.testing.assert_allclose(tian_loop_gain(turned_v, turned_i), expected, rtol=1e-7)
    # Middlebrook: Tv = -va/vb (run V), Ti = iv/(1 - iv) (run I)
    voltage_ratio = -run_v["va"] / run_v["vb"]
    current_ratio = run_i["iv"] / (1 - run_i["iv"])
    middlebrook = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
    assert np.max(abs(middlebrook / expected - 1)) > 0.05


# ---- synthetic loop gains ----

def test_margin_both_orders():
    freq = np.array([1e6, 1e7, 1e8, 1e9])
    first = np.array([3.0, -0.5, 1.0, 2.0]) + 0j
    assert margin(freq, first) == (0.5, 1e7)
    assert margin(freq, first[::-1]) == (0.5, 1e8)
    assert margin(freq, first, 1e8, 1e9) == (2.0, 1e8)
    with pytest.raises(MeasureError):
        margin(freq, first, 1e8, 1e10)


def test_phase_margin_unwrapped():
    """T = 100/(1 + s/p)^3: |T| = 1 at x = sqrt(100^(2/3) - 1) = 4.5326, phase
    -3 atan(4.5326) = -232.71 degrees, margin -52.71 (wrapped it would read +307)."""
    freq = np.logspace(5, 11, 1201)
    pole = 1e7
    loop_gain = 100 / (1 + 1j * freq / pole) ** 3
    x = math.sqrt(100 ** (2 / 3) - 1)
    assert crossover_frequency(freq, loop_gain) == pytest.approx(pole * x, rel=1e-3)
    assert phase_margin_deg(freq, loop_gain) == pytest.approx(180 - 3 * math.degrees(math.atan(x)), abs=0.05)


def test_phase_margin_lowest_crossing():
    """|T| falls through 1 twice: the lower crossing counts."""
    freq = np.array([1.0, 2.0, 3.0, 4.0, 5.0]) * 1e6
    loop_gain = np.array([2.0, 0.5, 2.0, 0.5, 0.25]) * np.exp(-1j * np.radians([0, 90, 100, 170, 175]))
    # between 1 and 2 MHz: log|T| from ln 2 to ln 0.5, the crossing half way in log f
    assert crossover_frequency(freq, loop_gain) == pytest.approx(math.sqrt(2) * 1e6, rel=1e-9)
    assert phase_margin_deg(freq, loop_gain) == pytest.approx(180 - 45, abs=1e-9)


@pytest.mark.parametrize("loop_gain, message", [
    (np.array([0.5, 0.4, 0.3]) + 0j, "starts below 1"),
    (np.array([5.0, 4.0, 3.0]) + 0j, "never falls"),
    (np.array([5.0, np.nan, 0.3]) + 0j, "nan"),
])
def test_phase_margin_refused(loop_gain, message):
    with pytest.raises(MeasureError, match=message):
        phase_margin_deg(np.array([1e6, 1e7, 1e8]), loop_gain)


def test_runs_refused():
    good = {"va": np.zeros(3, complex), "vb": np.ones(3, complex), "iv": np.zeros(3, complex)}
    same = {"va": np.ones(3, complex), "vb": np.ones(3, complex), "iv": np.zeros(3, complex)}
    with pytest.raises(MeasureError, match="no 'iv'"):
        tian_loop_gain({"va": good["va"], "vb": good["vb"]}, same)
    with pytest.raises(MeasureError, match="unequal"):
        tian_loop_gain(good, {key: value[:2] for key, value in same.items()})
    with pytest.raises(MeasureError, match="nan"):
        tian_loop_gain(dict(good, iv=np.array([0, np.nan, 0], complex)), same)
    with pytest.raises(MeasureError, match="not complex"):
        tian_loop_gain(dict(good, iv=np.zeros(3)), same)
