"""benches/post_loop.py on probe runs of a known loop gain

The runs are those of a joined node with yaa = ybb = 1, yba = 0 and yab = 2 T, for which
Tian's combination gives back T (measure/loop.py):
  run V: vb = 1/Y, va = vb - 1, iv = -1/Y;  run I: va = vb = 1/Y, iv = (1 + 2 T)/Y;  Y = 2 + 2 T.
The input pair's 1 + T is built with |1 + T| = m0 at one point of the band (a V in log f,
0.5 a decade), and |1 + T| = 0.2 just outside each band edge (8.9 MHz and 56 GHz), so the
band's least value is m0 there.  The servo's T = 1000 / ((1 + j f/1 kHz)(1 + j f/2 MHz)):
its phase margin and DC gain are in closed form, and its least |1 + T| (near 1.8 MHz,
below the input pair's 10 MHz band edge) is that of the closed form on the grid.
"""

import math

import numpy as np
import pytest

from measure.rf import MeasureError
from measure.wrdata import WrdataError
from wrtable import figures_of, garble, run_post, write_table

import post_loop

# the decks' grid: dec 20 from 1 kHz to 100 GHz
FREQ = 1e3 * 10 ** (np.arange(161) / 20)
# (least |1 + T|, where) of each input-pair case, two orders of the four
PAIR = {
    "cm_hi_least": {"dm_hi": (0.95, 1e9), "dm_lo": (1.10, 10 ** 9.5), "cm_hi": (0.92, 1e10), "cm_lo": (1.30, 1e8)},
    "dm_hi_least": {"dm_hi": (0.85, 1e10), "dm_lo": (0.97, 1e8), "cm_hi": (1.20, 10 ** 9.5), "cm_lo": (0.90, 1e9)},
}
SERVO = (1000.0, 1e3, 2e6)


def pair_one_plus_t(m0, where):
    """1 + T with the band's least magnitude m0 at where, 0.2 just outside the band."""
    lg = np.log10(FREQ)
    magnitude = np.minimum.reduce([m0 + 0.5 * abs(lg - math.log10(where)),
                                   0.2 + 40 * abs(lg - 6.95), 0.2 + 40 * abs(lg - 10.75)])
    return magnitude * np.exp(1j * (0.3 - 0.8 * (lg - 3)))


def servo_gain(freq):
    t0, f1, f2 = SERVO
    return t0 / ((1 + 1j * freq / f1) * (1 + 1j * freq / f2))


def write_runs(folder, stem, loop_gain, freq=FREQ, freq_i=None):
    """STEM_v.dat and STEM_i.dat of a loop gain (the _n vectors of the pair decks as well)."""
    y = 2 + 2 * loop_gain
    runs = {"v": {"va": 1 / y - 1, "vb": 1 / y, "iv": -1 / y},
            "i": {"va": 1 / y, "vb": 1 / y, "iv": (1 + 2 * loop_gain) / y}}
    for kind, vectors in runs.items():
        if stem != "servo":
            vectors = dict(vectors, **{f"{name}_n": -value for name, value in vectors.items()})
        scale = freq_i if (kind == "i" and freq_i is not None) else freq
        write_table(folder / f"{stem}_{kind}.dat", "frequency", scale, vectors)


def loop_folder(folder, case="cm_hi_least"):
    for name, (m0, where) in PAIR[case].items():
        write_runs(folder, f"loop_{name}", pair_one_plus_t(m0, where) - 1)
    write_runs(folder, "servo", servo_gain(FREQ))
    return folder


@pytest.mark.parametrize("case", PAIR)
def test_pair_margins(tmp_path, case):
    # find least of four
    values = post_loop.loop_figures(loop_folder(tmp_path, case))
    print(case, {k: round(v, 6) for k, v in values.items() if "margin_" in k})
    for name, (m0, where) in PAIR[case].items():
        assert values[f"margin_{name}"] == pytest.approx(m0, abs=1e-9)
        assert values[f"fmargin_{name}_ghz"] == pytest.approx(where / 1e9, rel=1e-9)
    assert values["margin"] == pytest.approx(min(m0 for m0, _ in PAIR[case].values()), abs=1e-9)


def test_servo_figures(tmp_path):
    # read servo figures
    values = post_loop.loop_figures(loop_folder(tmp_path))
    t0, f1, f2 = SERVO
    # crossover |T| = 1: (1 + u/f1^2)(1 + u/f2^2) = t0^2, u = fc^2
    u = max(np.roots([1 / (f1 * f2) ** 2, 1 / f1 ** 2 + 1 / f2 ** 2, 1 - t0 ** 2]).real)
    crossover = math.sqrt(u)
    phase_margin = 180 - math.degrees(math.atan(crossover / f1) + math.atan(crossover / f2))
    distance = np.abs(1 + servo_gain(FREQ))
    least = int(np.argmin(np.where(FREQ <= 50e9, distance, np.inf)))
    print(f"servo: margin {values['servo_margin']:.6f} at {values['fservo_margin_mhz']:.4f} MHz "
          f"(grid {distance[least]:.6f} at {FREQ[least] / 1e6:.4f}), pm {values['servo_pm_deg']:.4f} "
          f"(closed form {phase_margin:.4f}), dc {values['servo_dc_gain_db']:.4f} dB")
    assert FREQ[least] < 10e6 and distance[least] < 0.9 * np.min(distance[(FREQ >= 10e6) & (FREQ <= 50e9)])
    assert values["servo_margin"] == pytest.approx(distance[least], rel=1e-9)
    assert values["fservo_margin_mhz"] == pytest.approx(FREQ[least] / 1e6, rel=1e-9)
    assert values["servo_pm_deg"] == pytest.approx(phase_margin, abs=0.05)
    # at 1 kHz: 1000 / (|1 + j| |1 + j 5e-4|)
    assert values["servo_dc_gain_db"] == pytest.approx(60 - 10 * math.log10(2) - 10 * math.log10(1 + 25e-8), abs=1e-9)


def test_run_frequencies_must_agree(tmp_path):
    # match run frequencies
    loop_folder(tmp_path)
    gain = pair_one_plus_t(0.95, 1e9) - 1
    write_runs(tmp_path, "loop_dm_hi", gain, freq_i=FREQ * (1 + 5e-14))
    assert post_loop.loop_figures(tmp_path)["margin_dm_hi"] == pytest.approx(0.95, abs=1e-9)
    write_runs(tmp_path, "loop_dm_hi", gain, freq_i=FREQ * (1 + 5e-12))
    with pytest.raises(MeasureError, match="loop_dm_hi: the two injection runs have different frequencies"):
        post_loop.loop_figures(tmp_path)


def test_swapped_runs_fail(tmp_path):
    # refuse swapped runs
    loop_folder(tmp_path)
    (tmp_path / "servo_v.dat").rename(tmp_path / "swap.dat")
    (tmp_path / "servo_i.dat").rename(tmp_path / "servo_v.dat")
    (tmp_path / "swap.dat").rename(tmp_path / "servo_i.dat")
    with pytest.raises(MeasureError, match="run_v does not have vb - va = 1"):
        post_loop.loop_figures(tmp_path)


def test_main_prints_figures(tmp_path):
    # run script as signoff
    status, lines = run_post(loop_folder(tmp_path), "post_loop.py")
    values = figures_of(lines)
    print("\n".join(lines))
    assert status == 0 and len(values) == 13
    assert values["margin"] == pytest.approx(0.92, abs=1e-6)
    assert values["servo_margin"] == pytest.approx(np.min(np.abs(1 + servo_gain(FREQ[FREQ <= 50e9]))), rel=1e-5)


def test_main_missing_run_fails(tmp_path, capsys, monkeypatch):
    # remove one run
    (loop_folder(tmp_path) / "loop_cm_lo_i.dat").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post_loop.main() == 1
    out = capsys.readouterr().out.splitlines()
    print(out)
    assert len(out) == 1 and out[0].startswith("ERROR: post_loop: ")
    assert out[0].endswith("loop_cm_lo_i.dat: file not found")


@pytest.mark.parametrize("name, how, vector, error, message", [
    ("loop_dm_lo_v.dat", "cut_row", None, WrdataError, None),
    ("servo_i.dat", "cut_end", None, WrdataError, None),
    ("loop_cm_hi_i.dat", "text", "iv", WrdataError, None),
    ("servo_i.dat", "drop", "va", MeasureError, r"run_i\['va'\]: not complex"),
    ("loop_dm_hi_v.dat", "drop", "iv", MeasureError, r"run_v\['iv'\]: not complex"),
], ids=["cut_row", "cut_end", "text", "drop_va", "drop_iv"])
def test_garbled_run_fails(tmp_path, name, how, vector, error, message):
    # garble one run
    loop_folder(tmp_path)
    expected = garble(tmp_path / name, how, vector)
    # a complex vector that lost a column is read as real, and refused as such
    expected = message or expected
    assert (tmp_path / name).is_file()
    print(f"{name} {how}: expecting {expected}")
    with pytest.raises(error, match=expected):
        post_loop.loop_figures(tmp_path)
