"""Envelope decay tests

Synthetic ringing A exp(-t / tau) sin(w t) over a settling trend, whose late-to-early
envelope ratio over equal windows is exp(-(t_late - t_early) / tau), and an ngspice run
of two kicked parallel tanks (tests/cases/ring_tank.cir): 1 nH, 10 pF and 1 kohm decay
with tau = 2 R C = 20 ns, and with -2 kohm grow with tau = 40 ns.
"""

import math
import os
import sys

import numpy as np
import pytest

from conftest import ROOT
from measure.envelope import envelope_ratio, window_envelope, worst
from measure.rf import MeasureError
from measure.wrdata import WrdataError, read_wrdata

sys.path.insert(0, str(ROOT / "benches"))
import post_pkg  # noqa: E402

NS = 1e-9
F_MODE = 1.7e9
EARLY = (5 * NS, 20 * NS)
LATE = (45 * NS, 60 * NS)
SHIFT = LATE[0] - EARLY[0]


def uneven_time(t_end=70 * NS, longest=10e-12, seed=5):
    """Time points with random steps from 0.3 to 1 times longest, as a solver takes them."""
    rng = np.random.default_rng(seed)
    steps = longest * rng.uniform(0.3, 1.0, size=int(t_end / (0.3 * longest)) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= t_end]


def ringing(time, tau, amplitude=1e-3, trend=True):
    """A ringing of time constant tau (negative: growing) over a settling line."""
    wave = amplitude * np.exp(-time / tau) * np.sin(2 * math.pi * F_MODE * time + 0.3)
    if trend:
        wave = wave + 1.2 - 0.05 * np.exp(-time / (40 * NS))
    return wave


# ---- known answers ----

@pytest.mark.parametrize("tau", [10 * NS, 30 * NS, 200 * NS, -60 * NS, -25 * NS])
def test_ratio_of_decaying_and_growing_ringing(tau):
    """The ratio is exp(-shift / tau) within 1 %, below 1 for decay and above for growth."""
    time = uneven_time()
    ratio, early, late = envelope_ratio(time, ringing(time, tau), EARLY, LATE, 10e-12, 1e-9)
    expected = math.exp(-SHIFT / tau)
    print(f"tau {tau / NS:.0f} ns: ratio {ratio:.5f}, expected {expected:.5f}")
    assert ratio == pytest.approx(expected, rel=0.01)
    assert (ratio < 1) == (tau > 0)
    assert late == pytest.approx(early * expected, rel=0.01)


def test_swapped_windows_refused():
    time = uneven_time()
    with pytest.raises(MeasureError):
        envelope_ratio(time, ringing(time, 30 * NS), LATE, EARLY, 10e-12, 1e-9)


def test_held_ringing_reads_one():
    """A ringing of constant amplitude reads 1 within 1 %."""
    time = uneven_time()
    wave = 1e-3 * np.sin(2 * math.pi * F_MODE * time)
    ratio, _, _ = envelope_ratio(time, wave, EARLY, LATE, 10e-12, 1e-9)
    assert ratio == pytest.approx(1.0, rel=0.01)


def test_envelope_is_rms_of_the_ringing():
    """A sine of 1 mV amplitude on a settling line has an envelope of 1 mV / sqrt 2."""
    time = uneven_time()
    wave = 1e-3 * np.sin(2 * math.pi * F_MODE * time) + 0.9 + 0.2 * np.exp(-time / (50 * NS))
    envelope = window_envelope(time, wave, *EARLY, 10e-12)
    assert envelope == pytest.approx(1e-3 / math.sqrt(2), rel=0.005)


def test_floor_holds_quiet_nodes():
    """Two windows of residue far under the floor read late / floor, not about 1."""
    time = uneven_time()
    wave = 1e-9 * np.sin(2 * math.pi * F_MODE * time)
    ratio, early, late = envelope_ratio(time, wave, EARLY, LATE, 10e-12, 1e-6)
    assert early < 1e-6
    assert ratio == pytest.approx(late / 1e-6)
    assert ratio < 1e-2


def test_tanks_from_ngspice(spice):
    """The kicked tanks decay with tau = 20 ns and grow with tau = 40 ns."""
    folder = spice("ring_tank.cir", ["ring_tank.dat"])
    data = read_wrdata(folder / "ring_tank.dat", ["decay", "growth"])
    early, late = (10 * NS, 25 * NS), (50 * NS, 65 * NS)
    decay, _, _ = envelope_ratio(data.scale, data.get("decay"), early, late, 25e-12, 1e-9)
    growth, _, _ = envelope_ratio(data.scale, data.get("growth"), early, late, 25e-12, 1e-9)
    print(f"decay {decay:.5f} (expected {math.exp(-2):.5f}), growth {growth:.5f} (expected {math.exp(1):.5f})")
    assert decay == pytest.approx(math.exp(-40 / 20), rel=0.02)
    assert growth == pytest.approx(math.exp(40 / 40), rel=0.02)


# ---- the worst of several ----

def test_worst_in_both_orders():
    assert worst({"vdd": 0.2, "vsso": 0.7}) == ("vsso", 0.7)
    assert worst({"vsso": 0.7, "vdd": 0.2}) == ("vsso", 0.7)
    assert worst({"a": 1.3, "b": 0.4, "c": 0.9}) == ("a", 1.3)


def test_worst_refuses_empty_and_nan():
    with pytest.raises(MeasureError):
        worst({})
    with pytest.raises(MeasureError):
        worst({"vdd": 0.2, "vssi": float("nan")})


def test_pkg_case_takes_the_worst_node(tmp_path):
    """post_pkg's case figure is the largest node ratio, wherever that node stands."""
    time = uneven_time(t_end=262 * NS)
    quiet = ringing(time - 200 * NS, 5 * NS, trend=False) * (time > 200 * NS)
    held = 1e-3 * np.sin(2 * math.pi * F_MODE * time)
    for order, name in ((("vdd", "vssi"), "pkg_hi.dat"), (("vssi", "vdd"), "pkg_lo.dat")):
        columns = {order[0]: quiet, order[1]: held}
        lines = ["time " + " ".join(columns)]
        lines += [" ".join(f"{x:.15e}" for x in row)
                  for row in zip(time, *columns.values())]
        (tmp_path / name).write_text("\n".join(lines) + "\n")
    for label in ("hi", "lo"):
        ratio, loudest = post_pkg.case_figures(tmp_path, label, ["vdd", "vssi"])
        assert ratio == pytest.approx(1.0, rel=0.01)
        assert loudest == pytest.approx(1e-3 / math.sqrt(2), rel=0.01)


# ---- bad input ----

def test_coarse_grid_refused():
    """A step over max_step in a window cannot resolve the mode and raises."""
    time = uneven_time(longest=40e-12)
    with pytest.raises(MeasureError):
        window_envelope(time, ringing(time, 30 * NS), *EARLY, 25e-12)


@pytest.mark.parametrize("early, late", [
    ((5 * NS, 20 * NS), (45 * NS, 62 * NS)),   # unequal lengths
    ((5 * NS, 20 * NS), (60 * NS, 75 * NS)),   # past the data
    ((5 * NS, 50 * NS), (45 * NS, 90 * NS)),   # overlapping
])
def test_windows_refused(early, late):
    time = uneven_time()
    with pytest.raises(MeasureError):
        envelope_ratio(time, ringing(time, 30 * NS), early, late, 10e-12, 1e-9)


def test_bad_waveforms_refused():
    time = uneven_time()
    wave = ringing(time, 30 * NS)
    bad = wave.copy()
    bad[100] = np.nan
    with pytest.raises(MeasureError):
        envelope_ratio(time, bad, EARLY, LATE, 10e-12, 1e-9)
    with pytest.raises(MeasureError):
        envelope_ratio(time[::-1], wave, EARLY, LATE, 10e-12, 1e-9)
    with pytest.raises(MeasureError):
        envelope_ratio(time, wave[:-1], EARLY, LATE, 10e-12, 1e-9)
    with pytest.raises(MeasureError):
        envelope_ratio(time, wave, EARLY, LATE, 10e-12, 0.0)


def test_missing_case_file_fails(tmp_path):
    with pytest.raises(WrdataError):
        post_pkg.pkg_figures(tmp_path, ["vdd"])


def test_missing_node_fails(spice):
    """A case file without a node that the bench must judge fails."""
    folder = spice("ring_tank.cir", ["ring_tank.dat"])
    os.replace(folder / "ring_tank.dat", folder / "pkg_hi.dat")
    try:
        with pytest.raises(WrdataError):
            post_pkg.case_figures(folder, "hi", ["decay", "vsso"])
    finally:
        os.replace(folder / "pkg_hi.dat", folder / "ring_tank.dat")


@pytest.mark.parametrize("name", ["tone_cut_last_number.dat", "tone_not_increasing.dat",
                                  "tone_no_header.dat", "empty.dat"])
def test_garbled_case_file_fails(tmp_path, name):
    from conftest import CASES
    (tmp_path / "pkg_hi.dat").write_bytes((CASES / name).read_bytes())
    with pytest.raises(WrdataError):
        post_pkg.case_figures(tmp_path, "hi", ["vout"])
