#!/usr/bin/env python3
import math
import sys
from pathlib import Path

import klayout.db as db

# KIT LAYERS
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
IND = (27, 0)
TOPMETAL2 = (134, 0)

# LATCH-UP
LU_B_UM = 20.0
CIRCLE_VERTICES = 128

# WIDE-LINE SPACE
# name, layer, wider than, parallel run above, least space (um)
WIDE_RULES = [
    ("metal1_wide", (8, 0), 0.3, 1.0, 0.22),  # M1.e
    ("metal1_10um_wide", (8, 0), 10.0, 10.0, 0.6),  # M1.f
    ("metal2_wide", (10, 0), 0.39, 1.0, 0.24),  # M2.e
    ("metal2_10um_wide", (10, 0), 10.0, 10.0, 0.6),  # M2.f
    ("metal3_wide", (30, 0), 0.39, 1.0, 0.24),  # M3.e
    ("metal3_10um_wide", (30, 0), 10.0, 10.0, 0.6),  # M3.f
    ("metal4_wide", (50, 0), 0.39, 1.0, 0.24),  # M4.e
    ("metal4_10um_wide", (50, 0), 10.0, 10.0, 0.6),  # M4.f
    ("metal5_wide", (67, 0), 0.39, 1.0, 0.24),  # M5.e
    ("metal5_10um_wide", (67, 0), 10.0, 10.0, 0.6),  # M5.f
    ("topmetal2_wide", TOPMETAL2, 5.0, 50.0, 5.0),  # TM2.bR
]
SEARCH_FACTOR = 4  # spaces are reported up to this multiple of the limit


class LayoutError(Exception):
    pass


# INPUT
def load(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    if path.stat().st_size == 0:
        raise LayoutError(f"{path}: file is empty")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: not a readable layout ({error})") from None
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, expected exactly one")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = top.begin_shapes_rec(index)
    shapes.shape_flags = db.Shapes.SAll - db.Shapes.STexts
    return db.Region(shapes)


# LU.b
def nplus_and_ptap(layout, top):
    """N+ area in PWell and ptap, derived as in the kit's DRC deck."""
    activ, psd, digisub = (region(layout, top, layer) for layer in (ACTIV, PSD, DIGISUB))
    chip = db.Region(top.bbox())
    digisub_gap = digisub - digisub.sized(-max(1, round(0.001 / layout.dbu)))
    pwell = chip - region(layout, top, PWELL_BLOCK) - region(layout, top, NWELL) - digisub_gap
    nactiv = activ - (psd + region(layout, top, NSD_BLOCK))
    pactiv = activ & psd
    return nactiv & pwell, pactiv & pwell


def inscribed_circle(radius):
    step = 2 * math.pi / CIRCLE_VERTICES
    return db.Polygon([db.Point(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
                       for k in range(CIRCLE_VERTICES)])


def covers(nplus, ptap, radius):
    return (nplus - ptap.minkowski_sum(inscribed_circle(radius))).is_empty()


def farthest_nplus_to_ptap(nplus, ptap):
    """Largest Euclidean distance from any point of nplus to ptap, in database units."""
    # Bisect on the radius of a disc swept around every ptap. The farthest point can lie
    # inside an N+ area (the centre of a ring of ties), so vertices alone are not enough.
    # The disc is an inscribed polygon, so the result overestimates by at most
    # radius * (1 - cos(pi / CIRCLE_VERTICES)), 6 nm at 20 um.
    box = (nplus + ptap).bbox()
    low = 0
    high = math.ceil(math.hypot(box.width(), box.height()) / math.cos(math.pi / CIRCLE_VERTICES)) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if covers(nplus, ptap, middle):
            high = middle
        else:
            low = middle
    return high


# WIDE-LINE SPACE
def wide_line_space(metal, wider_than, run_above, search, excluded=None):
    """(wide line found, smallest space beside it or None), all in database units."""
    half = wider_than // 2
    wide = (metal - excluded if excluded is not None else metal).sized(-half).sized(half)
    if wide.is_empty():
        return False, None
    # Shielding is turned off, unlike in the kit's deck, because there the coincident edges of
    # metal and its own wide part hide two wide lines that face each other.
    pairs = metal.separation_check(wide, search, False, db.Region.Projection, None, run_above + 1, None, False)
    if pairs.is_empty():
        return True, None
    return True, min(pair.distance() for pair in pairs.each())


# ONE FILE
def check(path):
    """(report lines, failures) for one GDS file."""
    layout, top = load(path)
    name, dbu = Path(path).stem, layout.dbu
    lines, failures = [], []

    def to_dbu(um):
        return round(um / dbu)

    measured = [ACTIV] + [layer for _, layer, *_ in WIDE_RULES]
    if all(region(layout, top, layer).is_empty() for layer in measured):
        raise LayoutError(f"{path}: none of Activ, Metal1 to Metal5 or TopMetal2 holds a shape")

    nplus, ptap = nplus_and_ptap(layout, top)
    figure = f"{name}.lu_b_max_um"
    if nplus.is_empty():
        lines.append(f"{figure} = none (no N+ outside NWell)")
    elif ptap.is_empty():
        lines.append(f"{figure} = none (no ptap)")
        failures.append(f"{name}: N+ area outside NWell and no ptap (LU.b)")
    else:
        distance = farthest_nplus_to_ptap(nplus, ptap)
        lines.append(f"{figure} = {distance * dbu:.3f}")
        if distance > to_dbu(LU_B_UM):
            failures.append(f"{name}: N+ lies {distance * dbu:.3f} um from a ptap, above {LU_B_UM} um (LU.b)")

    inductor = region(layout, top, IND)
    for rule, layer, wider_than, run_above, least in WIDE_RULES:
        metal = region(layout, top, layer)
        if metal.is_empty():
            continue
        search = to_dbu(SEARCH_FACTOR * least)
        # The kit keeps inductors out of the wide TopMetal2 lines.
        excluded = inductor if layer == TOPMETAL2 else None
        found, space = wide_line_space(metal, to_dbu(wider_than), to_dbu(run_above), search, excluded)
        figure = f"{name}.{rule}_space_um"
        if not found:
            lines.append(f"{figure} = none (no wide line)")
        elif space is None:
            lines.append(f"{figure} = none (no space below {search * dbu:.2f} um)")
        else:
            lines.append(f"{figure} = {space * dbu:.3f}")
            if space < to_dbu(least):
                failures.append(f"{name}: {rule} space {space * dbu:.3f} um is below {least} um")
    return lines, failures


def main(paths):
    if not paths:
        print("usage: rules.py FILE.gds [FILE.gds ...]", file=sys.stderr)
        print("FAIL")
        return 1
    failed = False
    for path in paths:
        try:
            lines, failures = check(path)
        except LayoutError as error:
            lines, failures = [], [str(error)]
        for line in lines:
            print(line)
        for failure in failures:
            print(failure, file=sys.stderr)
        failed = failed or bool(failures)
    print("FAIL" if failed else "PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
