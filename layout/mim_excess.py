"""MIM plate double count of the extraction

The kit's Magic extraction counts the metal4-over-metal3 coupling across a
cap_mim_m3_1 as parasitic capacitance between its plates, on top of the device, whose
model already holds the field between them: the MIM's plate layers sit outside the
metal3-metal4 pair in the technology file's plane order, so nothing shields metal4 from
metal3 there. In silicon the top plate (capm) lies between them.

excess_ff(w, l) is that double count for one MIM drawn by the kit's generator, as
layout/nitrel_out.tcl draws it, from its w and l and the figures of the technology
file's extract section (read at run time):
  area      the top plate's metal4, (w - 0.39) x (l - 0.39) um, times the metal4-over-
            metal3 overlap (defaultoverlap allm4 metal4 allm3 metal3)
  sides     each metal4 edge times the side overlap (defaultsideoverlap allm4 metal4
            allm3 metal3) times Magic's fringe fraction (2/pi) atan(0.02 C_ov d), where
            d is how far metal3 reaches past the edge (capped at sidehalo): 0.395 um on
            three sides, 1.355 um on the side of the bottom plate's via strip, where the
            strip's metal4 ends the fringe's reach
kept_sidewall_ff(w, l) is the metal4 sidewall between the top plate and the bottom
plate's via strip (defaultsidewall allm4 metal4, C L / (s + offset)). It is real metal
beside real metal and stays in the netlist; a lone MIM extracts as the device plus
excess_ff + kept_sidewall_ff between its plates (tests/test_mim_excess.py).
The fringe law, with 0.02 the extractor's fringe multiplier, was read in Magic's
coupling extraction and matched by extracting metal4 squares over metal3 sheets.
"""

import math
import os

# Generator margins of cap_mim_m3_1 (the kit's Magic device generator,
# sky130::sky130_fd_pr__cap_mim_m3_1_draw), um
CAP_SURROUND = 0.2      # capm beyond its contact region (the top plate's metal4)
TOP_SURROUND = 0.005    # metal4 beyond the contact region
BOT_SURROUND = 0.2      # metal3 bottom plate beyond capm
END_SPACING = 1.2       # capm edge to the via strip's centre, less the bottom surround
CONTACT_SIZE = 0.32     # via3 strip width
METAL_SURROUND = 0.08   # metal4 beyond the via3 strip
# Magic's fringe multiplier (FRINGE_MULT of its technology reader), per aF/um^2 um
FRINGE_MULT = 0.02

# Lines of the extract section that give the figures: key, leading words, value count
FIGURES = {
    "overlap": (["defaultoverlap", "allm4", "metal4", "allm3", "metal3"], 1),
    "side_overlap": (["defaultsideoverlap", "allm4", "metal4", "allm3", "metal3"], 1),
    "sidewall": (["defaultsidewall", "allm4", "metal4"], 2),
    "sidehalo": (["sidehalo"], 1),
}


class TechError(Exception):
    """A missing technology file, section or figure, or a line that does not parse"""


def tech_path():
    """The kit's Magic technology file under $PDK_ROOT"""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TechError("PDK_ROOT is not set")
    return os.path.join(root, "sky130A", "libs.tech", "magic", "sky130A.tech")


def _applies(variants):
    """True when a 'variants' line covers the default extract style (variant ())"""
    names = [name.strip() for name in variants.split(",")]
    return "*" in names or "()" in names


def read_figures(path=None):
    """The metal4-metal3 figures of the extract section that the default style uses.

    Returns overlap (aF/um^2), side_overlap (aF/um), sidewall (aF/um) with
    sidewall_offset (um), and sidehalo (um). Raises TechError on a missing file or
    section, a figure found twice or not at all, or a value that is not a number.
    """
    path = path or tech_path()
    if not os.path.isfile(path):
        raise TechError(f"{path}: no such technology file")
    with open(path) as handle:
        lines = handle.read().splitlines()
    # find the extract section and check its units
    try:
        start = next(i for i, line in enumerate(lines) if line.strip() == "extract")
    except StopIteration:
        raise TechError(f"{path}: no extract section") from None
    end = next((i for i in range(start + 1, len(lines)) if lines[i].strip() == "end"), None)
    if end is None:
        raise TechError(f"{path}: extract section has no end")
    section = lines[start + 1:end]
    if not any(line.split() == ["units", "microns"] for line in section):
        raise TechError(f"{path}: extract section does not state 'units microns'")
    # collect each figure from the blocks that the default style reads
    found = {}
    applies = True
    for number, line in enumerate(section, start + 2):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if words[0] == "variants":
            applies = _applies(" ".join(words[1:]))
            continue
        if not applies:
            continue
        for key, (lead, count) in FIGURES.items():
            if words[:len(lead)] != lead:
                continue
            if len(words) != len(lead) + count:
                raise TechError(f"{path}:{number}: unparsed line {line.strip()!r}")
            try:
                values = [float(value) for value in words[len(lead):]]
            except ValueError:
                raise TechError(f"{path}:{number}: unparsed line {line.strip()!r}") from None
            if key in found:
                raise TechError(f"{path}:{number}: {key} given twice for the default style")
            found[key] = values
    missing = [key for key in FIGURES if key not in found]
    if missing:
        raise TechError(f"{path}: no {', '.join(missing)} for the default extract style")
    return {
        "overlap": found["overlap"][0],
        "side_overlap": found["side_overlap"][0],
        "sidewall": found["sidewall"][0],
        "sidewall_offset": found["sidewall"][1],
        "sidehalo": found["sidehalo"][0],
    }


def _fringe(figures, distance):
    """Magic's fraction of an edge's side overlap that metal3 reaching distance um takes"""
    reach = min(distance, figures["sidehalo"])
    return 0.6366 * math.atan(FRINGE_MULT * figures["overlap"] * reach)


def top_plate(w, l):
    """The top plate's metal4 (x, y) in um: the contact region and its surround"""
    inset = 2 * (CAP_SURROUND - TOP_SURROUND)
    return w - inset, l - inset


def margins():
    """How far metal3 reaches past the top plate's edges: the three open sides, and the
    side of the via strip (to the strip's metal4), um"""
    edge = CAP_SURROUND - TOP_SURROUND
    open_side = edge + BOT_SURROUND
    strip_side = edge + BOT_SURROUND + END_SPACING - CONTACT_SIZE / 2 - METAL_SURROUND
    return open_side, strip_side


def excess_ff(w, l, figures=None):
    """Plate-to-plate capacitance (fF) that the extraction adds to one MIM of w x l um
    and silicon does not have: metal4 over metal3 under the top plate, with its fringe"""
    figures = figures or read_figures()
    if not (w > 2 * CAP_SURROUND and l > 2 * CAP_SURROUND):
        raise ValueError(f"MIM of {w} x {l} um is under the generator's least size")
    x, y = top_plate(w, l)
    open_side, strip_side = margins()
    # area under the top plate, then the edges: two along x, one along y open, the
    # other along y facing the via strip
    area = figures["overlap"] * x * y
    sides = figures["side_overlap"] * ((2 * x + y) * _fringe(figures, open_side)
                                       + y * _fringe(figures, strip_side))
    return (area + sides) / 1000.0


def kept_sidewall_ff(w, l, figures=None):
    """Metal4 sidewall (fF) between the top plate and the bottom plate's via strip: real,
    and not part of the excess"""
    figures = figures or read_figures()
    _, y = top_plate(w, l)
    _, strip_side = margins()
    gap = strip_side
    return figures["sidewall"] * y / (gap + figures["sidewall_offset"]) / 1000.0
