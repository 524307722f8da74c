"""Tests of the MIM plate double count (layout/mim_excess.py) against Magic's extraction

Each case draws one cap_mim_m3_1 with the kit's generator, as layout/nitrel_out.tcl draws
its MIMs, and extracts it with the sign-off command's capacitance settings
(tests/cases/mim_lone.tcl). The plate-to-plate parasitic that the extraction adds to the
device must equal the computed excess (metal4 over metal3 under the top plate, with its
fringe) plus the metal4 sidewall to the bottom plate's via strip, within 1 %: leaving out
the side term moves the sum by 6 to 16 %, a factor of 2 by about 100 %. The 23.5 um case
is also drawn with its MIM layers taken out, as plain metal4 over the same metal3: the
extraction then gives the same parasitic, so it ignores the MIM between the plates. The
device's own capacitance is the kit's model at tt (tests/cases/mim_model.cir).
"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import CASES
from layout.mim_excess import (TechError, excess_ff, kept_sidewall_ff, read_figures,
                               top_plate)

# Sizes: the tuning MIMs (23.5 um), the damper's (8 um) and coupling MIM A's (28 um)
SIZES = (23.5, 8.0, 28.0)
# Agreement of the computed parasitic with the extracted one, relative
TOLERANCE = 0.01
# Seconds allowed for one Magic or ngspice run
TIMEOUT = 120


def kit_root():
    """$PDK_ROOT, which every case here needs"""
    root = os.environ.get("PDK_ROOT")
    if not root or not os.path.isdir(os.path.join(root, "sky130A")):
        pytest.fail("PDK_ROOT does not hold sky130A: these tests need the kit and cannot run")
    return root


def run_magic(folder, step, size, plates):
    """Run one step of tests/cases/mim_lone.tcl in folder; return its log"""
    magic = shutil.which("magic")
    if magic is None:
        pytest.fail("magic is not on PATH: this test needs it and cannot run")
    rc = os.path.join(kit_root(), "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    environment = dict(os.environ, MIM_W=str(size), MIM_L=str(size), MIM_STEP=step,
                       MIM_PLATES=plates)
    print(f"running magic: mim_lone.tcl {step} {size} um ({plates}) in {folder}", flush=True)
    try:
        result = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", rc,
                                 str(CASES / "mim_lone.tcl")], cwd=folder, env=environment,
                                stdin=subprocess.DEVNULL, capture_output=True, text=True,
                                timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        pytest.fail(f"magic timed out after {TIMEOUT} s on step {step}")
    log = result.stdout + result.stderr
    (folder / f"{step}.log").write_text(log)
    marker = "mim_lone: drew" if step == "draw" else "mim_lone: extracted"
    if result.returncode != 0 or marker not in log:
        pytest.fail(f"magic step {step} failed (exit {result.returncode}):\n{log[-2000:]}")
    return log


def spice_number(text):
    """A number of a SPICE netlist, with its scale suffix"""
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.lower())
    if match is None:
        pytest.fail(f"not a SPICE number: {text!r}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def extracted(tmp_path_factory, size, plates):
    """(MIM devices as (w, l), plate-to-plate parasitic in fF) of one extracted case"""
    folder = tmp_path_factory.mktemp(f"mim_{plates}_{size}".replace(".", "p"))
    run_magic(folder, "draw", size, plates)
    run_magic(folder, "extract", size, plates)
    netlist = folder / "flat.spice"
    if not netlist.is_file():
        pytest.fail(f"magic wrote no flat.spice in {folder}")
    devices, parasitic = [], 0.0
    for line in netlist.read_text().splitlines():
        words = line.split()
        if "sky130_fd_pr__cap_mim_m3_1" in words:
            keys = dict(word.split("=", 1) for word in words if "=" in word)
            devices.append((float(keys["w"]), float(keys["l"])))
        elif words and words[0][0] in "cC" and sorted(words[1:3]) == ["bot", "top"]:
            parasitic += spice_number(words[3]) * 1e15
    return devices, parasitic


@pytest.fixture(scope="module")
def extraction(tmp_path_factory):
    """extraction(size, plates): each case drawn and extracted once"""
    done = {}

    def run(size, plates):
        if (size, plates) not in done:
            done[(size, plates)] = extracted(tmp_path_factory, size, plates)
        return done[(size, plates)]

    return run


@pytest.fixture(scope="module")
def figures():
    return read_figures()


@pytest.fixture(scope="module")
def model_c(tmp_path_factory):
    """The kit's model capacitance at tt of the three sizes, fF"""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH: this test needs it and cannot run")
    folder = tmp_path_factory.mktemp("mim_model")
    shutil.copy(CASES / "mim_model.cir", folder / "mim_model.cir")
    library = os.path.join(kit_root(), "sky130A", "libs.tech", "ngspice", "sky130.lib.spice")
    (folder / "kit.spice").write_text(f".lib {library} tt\n")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    print(f"running ngspice -b mim_model.cir in {folder}", flush=True)
    result = subprocess.run([ngspice, "-b", "mim_model.cir"], cwd=folder, capture_output=True,
                            text=True, timeout=TIMEOUT, env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = result.stdout + result.stderr
    values = dict(re.findall(r"^(c\d+)\s*=\s*(\S+)", log, re.MULTILINE))
    if result.returncode != 0 or len(values) != 3:
        pytest.fail(f"ngspice failed on mim_model.cir (exit {result.returncode}):\n{log[-2000:]}")
    return {23.5: float(values["c235"]) * 1e15, 8.0: float(values["c8"]) * 1e15,
            28.0: float(values["c28"]) * 1e15}


@pytest.mark.parametrize("size", SIZES)
def test_lone_mim_parasitic_is_the_excess_and_the_sidewall(extraction, figures, model_c, size):
    devices, parasitic = extraction(size, "mim")
    excess = excess_ff(size, size, figures)
    kept = kept_sidewall_ff(size, size, figures)
    x, y = top_plate(size, size)
    area_only = figures["overlap"] * x * y / 1000.0
    print(f"{size} um MIM: device {model_c[size]:.2f} fF (model, tt); extracted plate-to-plate "
          f"parasitic {parasitic:.3f} fF; computed excess {excess:.3f} fF "
          f"({100 * excess / model_c[size]:.2f} % of the device) + kept metal4 sidewall "
          f"{kept:.3f} fF = {excess + kept:.3f} fF; area term alone {area_only:.3f} fF")
    assert devices == [(size, size)]
    assert abs(excess + kept - parasitic) <= TOLERANCE * parasitic
    # the tolerance would catch a missing side term and a factor of 2
    assert abs(area_only + kept - parasitic) > TOLERANCE * parasitic
    assert abs(2 * excess + kept - parasitic) > TOLERANCE * parasitic


def test_mim_layers_change_nothing_in_the_extraction(extraction):
    devices_mim, with_mim = extraction(23.5, "mim")
    devices_metal, metal_only = extraction(23.5, "metal")
    print(f"23.5 um: plate-to-plate parasitic {with_mim:.3f} fF with the MIM, {metal_only:.3f} fF "
          f"as plain metal4 over metal3")
    assert devices_mim == [(23.5, 23.5)]
    assert devices_metal == []
    assert metal_only == pytest.approx(with_mim, rel=1e-3)


# ---- the technology file's figures ----

def test_figures_of_the_default_style_are_read():
    figures = read_figures(CASES / "mim_extract.tech")
    assert figures == {"overlap": 84.03, "side_overlap": 70.52, "sidewall": 94.0,
                       "sidewall_offset": 0.57, "sidehalo": 8.0}


def test_kit_file_gives_the_same_figures(figures):
    assert figures == read_figures(CASES / "mim_extract.tech")


def test_missing_technology_file_fails(tmp_path):
    with pytest.raises(TechError, match="no such technology file"):
        read_figures(tmp_path / "nokit.tech")


@pytest.mark.parametrize("old, new, message", [
    ("allm3 metal3 84.03", "allm3 metal3 84.03aF", "unparsed line"),
    ("allm4 metal4 94.0\t0.57", "allm4 metal4 94.0", "unparsed line"),
    (" sidehalo 8\n", " sidehalo 8\n sidehalo 6\n", "given twice"),
    (" defaultsideoverlap allm4 metal4 allm3 metal3 70.52\n", "", "no side_overlap"),
    (" units\tmicrons\n", "", "units microns"),
])
def test_bad_technology_file_fails(tmp_path, old, new, message):
    text = (CASES / "mim_extract.tech").read_text()
    assert old in text
    path = tmp_path / "bad.tech"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(TechError, match=message):
        read_figures(path)


def test_size_under_the_generator_least_fails(figures):
    with pytest.raises(ValueError, match="least size"):
        excess_ff(0.3, 0.3, figures)
