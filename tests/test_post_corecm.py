"""benches/post_corecm.py on drain voltages of a known admittance

Each file's admittance is Y = G + j B with G constant and B straight between the grid
points (dec 200 from 1 to 100 GHz, as the deck), rising through zero at each chosen
resonance f0 with slope s = dB/df.  The reader interpolates linearly between the grid
points, so it finds f0 and the damping zeta = G / (w0 dB/dw) = G / (f0 s) exactly.  The
drain voltages are those of 1 A into each drain (common mode: vp + vn = 4 / Y) or 1 A in
at outp and out at outn (differential: vp - vn = 1 / Y), each with a part of its own that
the mode's combination cancels.  Resonances just outside each band are less damped than
any inside it.
"""

import numpy as np
import pytest

from measure.rf import MeasureError
from measure.wrdata import WrdataError
from wrtable import figures_of, garble, run_post, write_table

import post_corecm

FREQ = 1e9 * 10 ** (np.arange(401) / 200)
G = 1e-3
# (f0 Hz, zeta) of each file's parallel resonances
CASES = {
    "hi_least": {
        "cm_hi": [(3.4e9, 0.005), (26.3e9, 0.038), (60.1e9, 0.050), (90.2e9, 0.001)],
        "cm_lo": [(4.2e9, 0.003), (26.0e9, 0.045), (61.0e9, 0.041)],
        "dm_hi": [(1.5e9, 0.005), (4.5e9, 0.10), (26.5e9, 0.010)],
        "dm_lo": [(4.4e9, 0.12), (9.0e9, 0.02), (30.0e9, 0.020)],
    },
    "lo_least": {
        "cm_hi": [(26.3e9, 0.052), (60.1e9, 0.047)],
        "cm_lo": [(4.2e9, 0.003), (26.0e9, 0.031), (61.0e9, 0.041), (85.0e9, 0.002)],
        "dm_hi": [(4.5e9, 0.09), (7.0e9, 0.15)],
        "dm_lo": [(1.8e9, 0.01), (3.9e9, 0.14), (5.0e9, 0.11)],
    },
}
BANDS = {"cm": (5e9, 80e9), "dm": (2e9, 8e9)}


def admittance(resonances):
    """G + j B, B straight between grid points through zero at each f0 with slope G / (f0 zeta)."""
    knots = [(FREQ[0], -1e-2)]
    for number, (f0, zeta) in enumerate(resonances):
        slope = G / (f0 * zeta)
        below = int(np.searchsorted(FREQ, f0)) - 1
        knots += [(FREQ[below], slope * (FREQ[below] - f0)), (FREQ[below + 1], slope * (FREQ[below + 1] - f0))]
        if number + 1 < len(resonances):
            # back below zero between resonances (a series resonance, not listed)
            middle = int(np.searchsorted(FREQ, np.sqrt(f0 * resonances[number + 1][0])))
            knots.append((FREQ[middle], -1e-2))
    knots.append((FREQ[-1], 1e-2))
    knot_f, knot_b = zip(*knots)
    assert np.all(np.diff(knot_f) > 0)
    return G + 1j * np.interp(FREQ, knot_f, knot_b)


def write_drains(folder, case):
    for name, resonances in CASES[case].items():
        y = admittance(resonances)
        if name.startswith("cm"):
            vp, vn = 2 / y + (300 + 200j), 2 / y - (300 + 200j)
        else:
            vp, vn = 0.5 / y + (200 - 100j), -0.5 / y + (200 - 100j)
        write_table(folder / f"drain_{name}.dat", "frequency", FREQ, {"vp": vp, "vn": vn})
    return folder


def least_by_hand(resonances, band):
    return min((zeta, f0) for f0, zeta in resonances if band[0] <= f0 <= band[1])


@pytest.mark.parametrize("case", CASES)
def test_damping_of_each_mode_and_range(tmp_path, case):
    # find least damping each
    values = post_corecm.corecm_figures(write_drains(tmp_path, case))
    print(case, {k: round(v, 6) for k, v in values.items()})
    for name, resonances in CASES[case].items():
        mode, label = name.split("_")
        zeta, f0 = least_by_hand(resonances, BANDS[mode])
        assert values[f"{mode}_zeta_{label}"] == pytest.approx(zeta, rel=1e-8)
        assert values[f"{mode}_f0_{label}_ghz"] == pytest.approx(f0 / 1e9, rel=1e-9)
    assert values["cm_zeta"] == pytest.approx(min(least_by_hand(CASES[case][name], BANDS["cm"])[0]
                                                  for name in ("cm_hi", "cm_lo")), rel=1e-8)


def test_main_prints_figures(tmp_path):
    # run script as signoff
    status, lines = run_post(write_drains(tmp_path, "hi_least"), "post_corecm.py")
    values = figures_of(lines)
    print("\n".join(lines))
    assert status == 0 and len(values) == 9
    assert values["cm_zeta"] == pytest.approx(0.038, rel=1e-5)
    assert values["cm_f0_hi_ghz"] == pytest.approx(26.3, rel=1e-5)


def test_main_missing_file_fails(tmp_path, capsys, monkeypatch):
    # remove drain_dm_lo.dat
    (write_drains(tmp_path, "hi_least") / "drain_dm_lo.dat").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post_corecm.main() == 1
    out = capsys.readouterr().out.splitlines()
    print(out)
    assert len(out) == 1 and out[0].startswith("ERROR: post_corecm: ")
    assert out[0].endswith("drain_dm_lo.dat: file not found")


def test_no_resonance_in_band_fails(tmp_path):
    # refuse empty band
    write_drains(tmp_path, "hi_least")
    y = admittance([(3.0e9, 0.01), (90e9, 0.01)])
    write_table(tmp_path / "drain_cm_lo.dat", "frequency", FREQ, {"vp": 2 / y, "vn": 2 / y})
    with pytest.raises(MeasureError, match="no parallel resonance between 5e[+]09 and 8e[+]10 Hz"):
        post_corecm.corecm_figures(tmp_path)


@pytest.mark.parametrize("name, how, vector", [
    ("drain_cm_hi.dat", "cut_row", None),
    ("drain_dm_hi.dat", "cut_end", None),
    ("drain_cm_lo.dat", "text", "vn"),
    ("drain_dm_lo.dat", "remove", "vp"),
])
def test_garbled_file_fails(tmp_path, name, how, vector):
    # garble one file
    write_drains(tmp_path, "hi_least")
    message = garble(tmp_path / name, how, vector)
    assert (tmp_path / name).is_file()
    print(f"{name} {how}: expecting {message}")
    with pytest.raises(WrdataError, match=message):
        post_corecm.corecm_figures(tmp_path)


@pytest.mark.parametrize("name", ["drain_cm_hi.dat", "drain_dm_lo.dat"])
def test_drain_vector_read_as_real_fails(tmp_path, name):
    # drop vn's imaginary column
    write_drains(tmp_path, "hi_least")
    garble(tmp_path / name, "drop", "vn")
    with pytest.raises(MeasureError, match=rf"{name.replace('.', '[.]')}: 'vn' has one column; an AC vector has two"):
        post_corecm.corecm_figures(tmp_path)
