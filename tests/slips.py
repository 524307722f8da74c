"""Deliberate test slips: which of them the tests catch (writes tests/slips.md)

A tool run by hand, never by make test (pytest collects only test_*.py files, and
tests/conftest.py leaves this file out by name).  Every entry of SLIPS below is a
deliberate test bug.  The committed tree (git archive HEAD) is unpacked into copies under
one scratch folder in /tmp (nitrel_slips_*); each slip is planted alone in its own copy,
never in the product, and the whole test suite runs on that copy; the tests that fail are
recorded, and a slip that no test catches is recorded as missed.  A copy without a slip
runs first and must pass, or nothing is recorded.  At most 3 copies run at once (one
pytest process each, and the ngspice or Magic run it waits on); each copy is removed when
its run ends, and the scratch folder when the tool ends, by error or not.  About 30 s a
slip, 12 min for all at 3 at once.  Commit first: uncommitted changes are not in the copies.

    build/venv/bin/python tests/slips.py            # every slip, rewrites tests/slips.md
    build/venv/bin/python tests/slips.py 3 7        # only those slips, printed
    build/venv/bin/python tests/slips.py --workers 1
"""

import argparse
import concurrent.futures
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# (file, text to replace (exactly once), replacement or None to delete the file, what the slip is)
SLIPS = [
    # post_sp
    ("benches/post_sp.py", 'f"gain_{label}_db": db20(at_frequency(freq, s2[:, 1, 0], F0))',
     'f"gain_{label}_db": db20(at_frequency(freq, s2[:, 0, 1], F0))', "gain from S12 (ports swapped)"),
    ("benches/post_sp.py", 'f"s11_{label}_db": db20(at_frequency(freq, s2[:, 0, 0], F0))',
     'f"s11_{label}_db": db20(at_frequency(freq, s2[:, 0, 0], F0)) / 2', "S11 as 10 log"),
    ("benches/post_sp.py", "F_LOW = 0.1e9", "F_LOW = 1e9", "K band from 1 GHz, not 0.1 GHz"),
    ("benches/post_sp.py", "F0 = 4.5e9", "F0 = 12.25e9", "figures at 12.25 GHz, not 4.5 GHz"),
    ("benches/post_sp.py", 'values["gain_hi_db"] - values["gain_lo_db"]', 'values["gain_lo_db"] - values["gain_hi_db"]',
     "range step's sign"),
    ("benches/post_sp.py", "kmin, f_kmin = band_min(freq, k, F_LOW, F_HIGH)",
     "kmin, f_kmin = band_min(freq, mu, F_LOW, F_HIGH)", "least K taken from mu"),
    ("benches/post_sp.py", 'f"fmumin_{label}_ghz": f_mumin / 1e9', 'f"fmumin_{label}_ghz": f_mumin / 1e6',
     "mu's frequency in MHz"),
    # post_supply
    ("benches/post_supply.py", 'values["dgain_db"] = max(gains) - min(gains)',
     'values["dgain_db"] = abs(gains[-1] - gains[0])', "spread as last less first"),
    ("benches/post_supply.py", "db20(at_frequency(data.scale, s2[:, 1, 0], F0))",
     "db20(at_frequency(data.scale, s2[:, 0, 1], F0))", "gain from S12 (ports swapped)"),
    ("benches/post_supply.py", "db20(at_frequency(data.scale, s2[:, 1, 0], F0))",
     "db20(at_frequency(data.scale, s2[:, 1, 0], F0)) / 2", "gain as 10 log"),
    # post_loop
    ("benches/post_loop.py", "BAND = (10e6, 50e9)", "BAND = (1e6, 50e9)", "pair band from 1 MHz, not 10 MHz"),
    ("benches/post_loop.py", "band_min(freq, np.abs(1 + gain), *SERVO_BAND)", "band_min(freq, np.abs(1 + gain), *BAND)",
     "servo judged over the pair's band"),
    ("benches/post_loop.py", 'values["servo_dc_gain_db"] = 20 * np.log10', 'values["servo_dc_gain_db"] = 10 * np.log10',
     "DC gain as 10 log"),
    ("benches/post_loop.py", "np.log10(np.abs(gain[0]))", "np.log10(np.abs(gain[1]))", "DC gain at the second point"),
    ("benches/post_loop.py", 'values["margin"] = min(', 'values["margin"] = max(', "worst of four as the max"),
    ("benches/post_loop.py", "rtol=1e-12", "rtol=1e-11", "frequency match tolerance tenfold"),
    ("benches/post_loop.py", "value, where = band_min(freq, np.abs(1 + gain), *BAND)",
     "value, where = band_min(freq, np.abs(1 - gain), *BAND)", "pair distance from +1, not -1"),
    # post_tran, modes tran, modes and idd
    ("benches/post_tran.py", '"tran": [("hi", 280, 300)],\n    "modes"', '"tran": [("hi", 260, 280)],\n    "modes"',
     "tran tone window 20 ns early"),
    ("benches/post_tran.py", "RAMP_END, first_window * NS,\n                                                  what=line, final=final)",
     "RAMP_END, first_window * NS,\n                                                  what=line, final=final, tolerance=0.001)",
     "power-up band 0.1 %, not 1 %"),
    ("benches/post_tran.py", "what=line, final=final) / NS", "what=line) / NS",
     "power-up final value from the trace's end, not the operating point"),
    ("benches/post_tran.py", "np.abs(vbb_trace[keep]) > 0.01", "np.abs(vbb_trace[keep]) > 0.1",
     "low-range vbb bound 100 mV, not 10 mV"),
    ("benches/post_tran.py", 'values["vca_exc_mv"] = max(', 'values["vca_exc_mv"] = min(', "vca excursion as the lesser edge"),
    ("benches/post_tran.py", "value_at(t, data.get(line), edge * NS - 1 * NS", "value_at(t, data.get(line), edge * NS + 1 * NS",
     "excursion reference 1 ns after the edge"),
    ("benches/post_tran.py", '("lo", 480, 500), ("hi2", 710, 730)],\n    "stress"',
     '("lo", 710, 730), ("hi2", 480, 500)],\n    "stress"', "modes windows lo and hi2 swapped"),
    ("benches/post_tran.py", "available_power_dbm(data.get(\"vemf\")[0])\n    return",
     "available_power_dbm(data.get(\"vemf\")[0], 50.0)\n    return", "AC source power on 50 ohm (factor 2)"),
    ("benches/post_tran.py", "abs(data.scale[0] - F0) > 1e-6 * F0", "abs(data.scale[0] - F0) > 1e-5 * F0",
     "AC frequency tolerance tenfold"),
    ("benches/post_tran.py", '"idd": [("hi", 250, 270), ("lo", 480, 500)]', '"idd": [("hi", 240, 260), ("lo", 480, 500)]',
     "idd window 10 ns early"),
    ("benches/post_tran.py", 'float(np.ptp(idd[keep])) * 1e3', 'float(np.std(idd[keep])) * 1e3', "ripple as std, not peak to peak"),
    ("benches/post_tran.py", "220 * NS, 250 * NS, what=\"vout\"", "220 * NS, 260 * NS, what=\"vout\"",
     "quiet window into the tone"),
    ("benches/post_tran.py", "harmonic_dbc(t, vout, F0, 2, *window)", "harmonic_dbc(t, vout, F0, 3, *window)",
     "hd2 from the third harmonic"),
    ("benches/post_tran.py", '"modes": [("hi", 250, 270),', '"modes": [("hi", 255, 275),', "modes hi window 5 ns late"),
    ("benches/post_tran.py", '"tran": [("hi", 280, 300)],\n    "modes"', '"tran": [("hi", 282, 302)],\n    "modes"',
     "tran tone window 2 ns late"),
    ("benches/post_tran.py", "values = settle_figures(folder, bench, 250)", "values = settle_figures(folder, bench, 300)",
     "power-up judged to 300 ns, past the low edge"),
    # post_late_iref
    ("benches/post_late_iref.py", "IREF_UP = 1040 * NS", "IREF_UP = 1020 * NS", "settling from 1020 ns, not 1040 ns"),
    ("benches/post_late_iref.py", "np.minimum(lines.get(\"dp\"), lines.get(\"dn\"))",
     "np.maximum(lines.get(\"dp\"), lines.get(\"dn\"))", "drain low as the higher drain"),
    ("benches/post_late_iref.py", "WAIT_WINDOW = (SUPPLY_UP, 1020 * NS)", "WAIT_WINDOW = (SUPPLY_UP, 1040 * NS)",
     "wait window into iref's ramp"),
    ("benches/post_late_iref.py", 'np.mean(window(tt, idd, *IDLE_WINDOW, "idd"))', 'np.mean(window(tt, idd, *TONE_WINDOW, "idd"))',
     "idle current in the tone window"),
    ("benches/post_late_iref.py", 'values["settle_max_ns"] = max(', 'values["settle_max_ns"] = min(', "slowest line as the quickest"),
    ("benches/post_late_iref.py", "abs(ac.scale[0] - F0) > 1e-6 * F0", "abs(ac.scale[0] - F0) > 1e-7 * F0",
     "AC frequency tolerance a tenth"),
    ("benches/post_late_iref.py", 'load_power_dbm(ac.get("vout")[0])', 'load_power_dbm(ac.get("vout")[0], 100.0)',
     "AC load 100 ohm (factor 2)"),
    ("benches/post_late_iref.py", "TONE_WINDOW = (1300 * NS, 1320 * NS)", "TONE_WINDOW = (1305 * NS, 1325 * NS)",
     "tone window 5 ns late"),
    # post_corecm
    ("benches/post_corecm.py", "2.0 / ((vp + vn) / 2.0)", "2.0 / ((vp - vn) / 2.0)", "common mode from vp - vn"),
    ("benches/post_corecm.py", "1.0 / (vp - vn)", "1.0 / (vp + vn)", "differential from vp + vn"),
    ("benches/post_corecm.py", "CM_BAND = (5e9, 80e9)", "CM_BAND = (2e9, 80e9)", "common-mode band from 2 GHz"),
    ("benches/post_corecm.py", 'values["cm_zeta"] = min(', 'values["cm_zeta"] = max(', "worst range as the max"),
    ("benches/post_corecm.py", "2.0 / ((vp + vn) / 2.0)", "1.0 / ((vp + vn) / 2.0)",
     "common-mode admittance halved (factor 2)"),
    # post_pkg
    ("benches/post_pkg.py", "LATE = (244 * NS, 259 * NS)", "LATE = (245 * NS, 260 * NS)", "late window 1 ns later"),
    ("benches/post_pkg.py", "FLOOR = 1e-6", "FLOOR = 1e-5", "floor tenfold"),
    ("benches/post_pkg.py", "MAX_STEP = 25e-12", "MAX_STEP = 250e-12", "largest step tenfold"),
    ("benches/post_pkg.py", 'values["env_ratio"] = max(', 'values["env_ratio"] = min(', "worst range as the min"),
    ("benches/post_pkg.py", 'os.path.join(folder, f"pkg_{label}.dat")', 'os.path.join(folder, "pkg_hi.dat")',
     "low range read from the high range's file"),
    ("benches/post_pkg.py", "_, loudest = worst(late)", "loudest = late[worst(ratios)[0]]",
     "late envelope of the worst-ratio node, not the loudest"),
    ("benches/post_pkg.py", "_, ratio = worst(ratios)", "ratio = ratios[nodes[0]]", "first node, not the worst"),
    ("benches/post_pkg.py", "loudest * 1e6", "loudest * 1e3", "late envelope in mV, not uV"),
    ("benches/post_pkg.py", "EARLY = (201 * NS, 216 * NS)\nLATE = (244 * NS, 259 * NS)",
     "EARLY = (202 * NS, 217 * NS)\nLATE = (245 * NS, 260 * NS)", "both windows 1 ns later"),
    # post_pkgsp
    ("benches/post_pkgsp.py", 'values["kmin"] = min(', 'values["kmin"] = max(', "worst range's K as the max"),
    ("benches/post_pkgsp.py", 'min(values["mumin_hi"], values["mumin_lo"])', 'min(values["mumin_hi"], values["kmin_lo"])',
     "mu of the low range from K"),
    # post_pkgtone
    ("benches/post_pkgtone.py", 'values["gain_ref_db"] - values["gain_bond_db"]', 'values["gain_bond_db"] - values["gain_ref_db"]',
     "cost's sign"),
    ("benches/post_pkgtone.py", "WINDOW = (12 * NS, 20 * NS)", "WINDOW = (10 * NS, 18 * NS)", "window 2 ns early"),
    ("benches/post_pkgtone.py", "F0 = 4.5e9", "F0 = 9e9", "gain at 9 GHz, not 4.5 GHz"),
    # measure
    ("measure/tgain.py", "magnitude ** 2 / (8.0 * resistance) / 1e-3", "magnitude ** 2 / (4.0 * resistance) / 1e-3",
     "available power twice"),
    ("measure/settle.py", "def settle_time(t, v, t_from, t_final, tolerance=0.01,",
     "def settle_time(t, v, t_from, t_final, tolerance=0.1,", "settling band 10 %"),
    ("measure/resonance.py", "conductance / (2.0 * math.pi * f0 * slope)", "conductance / (math.pi * f0 * slope)",
     "damping twice"),
    ("measure/envelope.py", "return second / max(first, floor), first, second",
     "return second / max(first, 10 * floor), first, second", "floor tenfold"),
    # bench silicon's netlist edit and figures, and the MIM excess (tests of their own)
    ("benches/silicon.py", "excess[frozenset(nets)] += excess_ff(w, l, figures)",
     "excess[frozenset(nets)] = excess_ff(w, l, figures)", "excess of one MIM a net pair, not their sum"),
    ("benches/silicon.py", "keep = 1.0 - removed / total", "keep = 1.0 - removed / total / 2", "half the excess taken off"),
    ("benches/silicon.py", "offset = 0.5 * (low - high) / (low - 2 * mid + high)",
     "offset = 0.5 * (high - low) / (low - 2 * mid + high)", "peak refined the wrong way"),
    ("benches/silicon.py", 'values[f"gain_{label}_db"] = db20(at_frequency(freq, s2[:, 1, 0], F0))',
     'values[f"gain_{label}_db"] = db20(at_frequency(freq, s2[:, 0, 1], F0))', "gain from S12 (ports swapped)"),
    ("benches/silicon.py", 'values["step_db"] = values["gain_hi_db"] - values["gain_lo_db"]',
     'values["step_db"] = values["gain_lo_db"] - values["gain_hi_db"]', "range step's sign"),
    ("layout/mim_excess.py", "open_side = edge + BOT_SURROUND\n", "open_side = edge\n",
     "fringe reach of the open sides without the bottom plate's surround"),
    ("layout/mim_excess.py", "area = figures[\"overlap\"] * x * y", "area = figures[\"overlap\"] * w * l",
     "area from the MIM's size, not the top plate's metal4"),
    ("layout/mim_excess.py", 'return "*" in names or "()" in names', 'return "*" in names',
     "default extract style's variants line not recognised"),
    # test inputs of the garbled-table tests
    ("tests/cases/tone_cut_last_number.dat", None, None, "case file deleted"),
    ("tests/cases/sp_short_row.dat", None, None, "case file deleted"),
]

# why a slip is missed, printed beside it when it is
MISSED_BECAUSE = {
    ("benches/post_corecm.py", "common-mode admittance halved (factor 2)"):
        "zeta = G / (w0 dB/dw) and f0 do not depend on the admittance's scale, so no figure changes",
}
# misses of earlier full runs that led to a mended test; kept in the record
EARLIER = [
    "| benches/post_pkgsp.py | mu of the low range from K | missed in the run on 348e07e: both cases of "
    "`test_post_pkgsp.py::test_least_k_and_mu_of_both_ranges` had the high range the worse for K and mu, so "
    "the lesser of the two ranges was never taken from the low range; mended in b765b74 (the low-range "
    "case's raised S12 made larger, and each case checks which range is the worse) |",
    "| benches/silicon.py | gain from S12 (ports swapped) | missed in a run of slips 50, 51 and 67 only, on "
    "97ad28a: no test read bench silicon's figures (figures_of); mended in 215ac43 "
    "(`test_silicon.py::test_figures_of_a_known_two_port` and its missing and garbled tables) |",
]


# at most this many copies at once (the machine is shared)
MAX_WORKERS = 3
# a run of the suite on one copy that takes longer fails the tool (the suite takes about 30 s)
SUITE_TIMEOUT = 900
PYTEST = ["-m", "pytest", "-q", "-p", "no:cacheprovider", "-rf", "tests"]


def git(*arguments, binary=False):
    result = subprocess.run(["git", "-C", str(ROOT), *arguments], capture_output=True, check=True)
    return result.stdout if binary else result.stdout.decode().strip()


def plant(tree, path, old, new):
    target = tree / path
    if old is None:
        target.unlink()
        return
    text = target.read_text()
    if text.count(old) != 1:
        raise SystemExit(f"slip text found {text.count(old)} times in {path}: {old!r}")
    target.write_text(text.replace(old, new))


def check_slips(chosen):
    """Each chosen slip's text is in the committed file exactly once (or its file exists)"""
    for number in chosen:
        path, old, _, what = SLIPS[number]
        try:
            text = git("show", f"HEAD:{path}")
        except subprocess.CalledProcessError:
            raise SystemExit(f"slip {number} ({what}): {path} is not in HEAD") from None
        if old is not None and text.count(old) != 1:
            raise SystemExit(f"slip {number} ({what}): text found {text.count(old)} times in {path}: {old!r}")


def run_suite(number, scratch, archive):
    """Failing tests of the suite on a copy with slip number planted (None: no slip)"""
    tree = scratch / ("baseline" if number is None else f"slip{number:02d}")
    tree.mkdir()
    try:
        subprocess.run(["tar", "-x", "-C", str(tree)], input=archive, check=True)
        if number is not None:
            plant(tree, *SLIPS[number][:3])
        label = "no slip" if number is None else f"slip {number}: {SLIPS[number][0]}: {SLIPS[number][3]}"
        print(f"{label}: running", flush=True)
        try:
            result = subprocess.run([sys.executable, *PYTEST, "--basetemp", str(tree / "pytest-tmp")],
                                    cwd=tree, capture_output=True, text=True, timeout=SUITE_TIMEOUT)
        except subprocess.TimeoutExpired:
            raise SystemExit(f"{label}: the suite ran over {SUITE_TIMEOUT} s") from None
        failed = re.findall(r"^FAILED (.+?)(?: - .*)?$", result.stdout, re.MULTILINE)
        if result.returncode not in (0, 1) or (result.returncode == 1 and not failed):
            raise SystemExit(f"{label}: pytest exit {result.returncode}\n{result.stdout[-3000:]}")
        summary = result.stdout.strip().splitlines()[-1]
        print(f"{label}: {summary}", flush=True)
        return failed, summary
    finally:
        shutil.rmtree(tree, ignore_errors=True)


def caught_by(failed, path):
    """The first two failing test functions (parameters left out; the slipped script's own
    test file first), and how many more."""
    if not failed:
        return "missed"
    own = f"test_{Path(path).stem}.py::"
    names = []
    for name in sorted(failed, key=lambda name: own not in name):
        function = name.replace("tests/", "", 1).split("[")[0]
        if function not in names:
            names.append(function)
    shown = ", ".join(f"`{name}`" for name in names[:2])
    return shown + (f" (+{len(names) - 2} more)" if len(names) > 2 else "")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("slips", nargs="*", type=int, help="numbers of the slips to run (printed only)")
    parser.add_argument("--workers", type=int, default=MAX_WORKERS, help=f"copies at once, 1 to {MAX_WORKERS}")
    arguments = parser.parse_args()
    if not 1 <= arguments.workers <= MAX_WORKERS:
        parser.error(f"--workers must be 1 to {MAX_WORKERS}")
    chosen = arguments.slips or list(range(len(SLIPS)))
    for number in chosen:
        if not 0 <= number < len(SLIPS):
            parser.error(f"no slip {number}: they are 0 to {len(SLIPS) - 1}")
    check_slips(chosen)
    head = git("rev-parse", "--short", "HEAD")
    archive = git("archive", "HEAD", binary=True)
    rows = []
    with tempfile.TemporaryDirectory(prefix="nitrel_slips_") as scratch:
        failed, baseline = run_suite(None, Path(scratch), archive)
        if failed:
            raise SystemExit(f"the suite fails without a slip ({len(failed)} tests): nothing recorded\n"
                             + "\n".join(failed[:20]))
        with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.workers) as pool:
            runs = [pool.submit(run_suite, number, Path(scratch), archive) for number in chosen]
            for number, run in zip(chosen, runs):
                path, _, _, what = SLIPS[number]
                caught = caught_by(run.result()[0], path)
                if caught == "missed" and (path, what) in MISSED_BECAUSE:
                    caught += f" ({MISSED_BECAUSE[(path, what)]})"
                rows.append(f"| {path} | {what} | {caught} |")
    print("\n".join(rows))
    if arguments.slips:
        return 0
    caught = sum(1 for row in rows if "| missed" not in row)
    text = ["# Slips planted in scratch copies, and the tests that caught them", "",
            "Written by tests/slips.py, a tool run by hand and not by `make test`. Rerun it after "
            "committing, with `build/venv/bin/python tests/slips.py` (it rewrites this file; "
            "`build/venv/bin/python tests/slips.py 3 7` runs only slips 3 and 7 and prints them).", "",
            f"This run: the committed tree of commit {head} (git archive), unpacked into copies under "
            f"/tmp; each of the {len(rows)} slips below planted alone in its own copy, never in the "
            f"product; `python {' '.join(PYTEST)}` on each copy, {arguments.workers} copies at once; "
            f"each copy removed after its run. The suite on a copy without a slip ran first and "
            f"passed ({baseline}). A slip is caught when at least one test fails on its copy; "
            "a missed slip stays listed as missed.", "",
            f"{caught} of {len(rows)} caught.", "",
            "| File | Slip | Caught by |", "|---|---|---|"] + rows
    text += ["", "Misses of earlier runs, and the mended test:", "", "| File | Slip | Then |", "|---|---|---|"] + EARLIER
    (ROOT / "tests" / "slips.md").write_text("\n".join(text) + "\n")
    print(f"{caught} of {len(rows)} caught; wrote tests/slips.md")
    return 0


if __name__ == "__main__":
    sys.exit(main())
