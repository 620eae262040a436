#!/usr/bin/env python3
import sys

import klayout.db as db

ROWS = 16
COLUMNS = 16

# LAYERS (GDS layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
PIN, TEXT = 2, 25  # datatypes of a metal's pin shapes and labels

# RULES (um)
CONT_SIZE = 0.16     # Cnt.a
CONT_ACTIV = 0.07    # Cnt.c
CONT_GATE = 0.11     # Cnt.f
POLY_CONT = 0.07     # Cnt.d
POLY_END = 0.18      # Gat.c
POLY_SPACE = 0.18    # Gat.b
POLY_ACTIV = 0.07    # Gat.d, also from a gate to a step in its Activ
SD_EXTENSION = 0.23  # Act.c, Activ past a gate before it narrows
NWELL_PACTIV = 0.31  # NW.c
NWELL_NACTIV = 0.31  # NW.d
NWELL_NTAP = 0.24    # NW.e
NWELL_PTAP = 0.24    # NW.f
PSD_PTAP = 0.03      # pSD.c1
VIA_SIZE = 0.19      # V1.a, V2.a
METAL1_RAIL = 0.28   # under the 0.3 um where M1.e widens the space

# BITCELL (um from the axis and from the lower VSS edge)
WIDTH = 3.5
HEIGHT = 2.6
WIDE = CONT_SIZE / 2 + CONT_ACTIV              # half of Activ at a contact
P_X = 0.40                                     # pull-ups
WELL_X = P_X + WIDE + NWELL_PACTIV             # 0.86
N_X = WELL_X + NWELL_NACTIV + WIDE             # 1.32, write and read branches
SPINE_X = N_X - WIDE - POLY_END - POLY_SPACE   # 0.81, past the access gates' end caps
WBL_X, RBL_X, WBLB_X = -1.34, -0.83, 1.34      # Metal2 tracks, VDDA on the axis

# TIE ROW (um above the lower VSS edge)
TIE_HEIGHT = 1.4
PTAP_Y = 0.55        # 0.21 over the cells' N+ source (Act.b)
NTAP_Y = 0.96        # Metal1 0.22 clear of the 0.7 um VSS band (M1.e)


def layer(layout, spec):
    return layout.layer(*spec)


def box(cell, spec, left, bottom, right, top):
    cell.shapes(layer(cell.layout(), spec)).insert(db.DBox(left, bottom, right, top))


def square(cell, spec, x, y, size):
    box(cell, spec, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def contact(cell, x, y):
    square(cell, CONT, x, y, CONT_SIZE)


def via1(cell, x, y):
    square(cell, VIA1, x, y, VIA_SIZE)


def via_pad(cell, x, y, upper=False):
    """Via1 with pads of legal area (M1.d, M2.d) and, when upper, Via2 on top."""
    box(cell, METAL1, x - 0.105, y - 0.22, x + 0.105, y + 0.22)
    box(cell, METAL2, x - 0.10, y - 0.365, x + 0.10, y + 0.365)
    via1(cell, x, y)
    if upper:
        square(cell, VIA2, x, y, VIA_SIZE)


def poly_contact(cell, x, y):
    square(cell, GATPOLY, x, y, CONT_SIZE + 2 * POLY_CONT)
    contact(cell, x, y)


def label(cell, spec, text, x, y, size=0.2):
    square(cell, (spec[0], PIN), x, y, size)
    cell.shapes(layer(cell.layout(), (spec[0], TEXT))).insert(db.DText(text, x, y))


def bitcell(layout):
    """8T cell. VSS runs on both row edges and VDDA on Metal2 over the axis, because the read
    stack takes its VSS from the upper edge to keep the pitch at 3.5 um. The storage pair is
    mirrored about x = 0 but for the two poly fingers that cross the axis."""
    cell = layout.create_cell("limnand_bitcell")
    half = WIDTH / 2

    # WELL AND P+ IMPLANT
    box(cell, NWELL, -WELL_X, 0, WELL_X, HEIGHT)
    box(cell, PSD, -WELL_X, 0, WELL_X, HEIGHT)

    # WRITE BRANCHES
    # VSS on the lower edge, pull-down, Q, access, bitline. Activ narrows to 0.20 under the
    # access gate and steps out again for the contacts.
    pull_down = CONT_SIZE / 2 + CONT_GATE  # 0.19
    access = 0.66 + POLY_ACTIV             # 0.73, clear of the step below it
    for side in (-1, 1):
        x = side * N_X
        box(cell, ACTIV, x - WIDE, -WIDE, x + WIDE, 0.66)
        box(cell, ACTIV, x - 0.10, 0.66, x + 0.10, 0.93)
        box(cell, ACTIV, x - WIDE, 0.93, x + WIDE, 1.23)
        for y in (0, 0.51, 1.08):
            contact(cell, x, y)
        box(cell, GATPOLY, side * (SPINE_X - 0.13), pull_down,
            side * (N_X + WIDE + POLY_END), pull_down + 0.13)
        box(cell, GATPOLY, side * (N_X - WIDE - POLY_END), access, side * half, access + 0.13)
        poly_contact(cell, side * half, access + 0.065)

    # READ BRANCH
    # VSS on the upper edge, so mirrored rows share it. The 0.40 driver keeps its width for
    # 0.23 past its gate before the 0.20 access device (Act.c).
    driver_left, driver = -N_X - WIDE - 0.10, 2.28
    step = driver - SD_EXTENSION
    box(cell, ACTIV, driver_left, step, -N_X + WIDE, HEIGHT + WIDE)
    box(cell, ACTIV, -N_X - 0.10, 1.78, -N_X + 0.10, step)
    box(cell, ACTIV, -N_X - WIDE, 1.48, -N_X + WIDE, 1.78)
    contact(cell, -N_X - 0.05, HEIGHT)
    contact(cell, -N_X, 1.63)
    box(cell, GATPOLY, driver_left - POLY_END, driver, -SPINE_X + 0.13, driver + 0.13)
    box(cell, GATPOLY, -1.79, 1.85, -N_X + 0.10 + POLY_END, 1.98)
    poly_contact(cell, -1.79, 1.915)

    # PULL-UPS
    # VDDA, a 0.15 wide device under a 0.30 long gate, then Q or QB.
    for side in (-1, 1):
        x = side * P_X
        box(cell, ACTIV, x - WIDE, 0.36, x + WIDE, 0.66)
        box(cell, ACTIV, x - 0.075, 0.66, x + 0.075, 1.10)
        box(cell, ACTIV, x - WIDE, 1.10, x + WIDE, 1.40)
        contact(cell, x, 0.51)
        contact(cell, x, 1.25)
        box(cell, GATPOLY, side * SPINE_X, 0.73, side * (P_X - 0.075 - POLY_END), 1.03)

    # INVERTER SPINES AND CROSS-COUPLING
    # QB's spine also carries the read driver. QB reaches right at y = 2.03 and Q reaches
    # left at y = 1.63, each to a contact on the node that drives it.
    box(cell, GATPOLY, -SPINE_X, 0.19, -SPINE_X + 0.13, 2.41)
    box(cell, GATPOLY, SPINE_X - 0.13, 0.19, SPINE_X, 1.695)
    box(cell, GATPOLY, -SPINE_X, 1.965, 0.48, 2.095)
    poly_contact(cell, 0.33, 2.03)
    box(cell, GATPOLY, -0.48, 1.565, SPINE_X, 1.695)
    poly_contact(cell, -0.33, 1.63)

    # METAL1
    for side in (-1, 1):
        box(cell, METAL1, side * 0.72, 0.43, side * (N_X + 0.13), 0.59)
        box(cell, METAL1, side * 0.72, 0.43, side * 0.88, 1.33)
        box(cell, METAL1, side * 0.27, 1.17, side * 0.88, 1.33)
    box(cell, METAL1, -0.48, 1.17, -0.25, 1.76)
    box(cell, METAL1, 0.25, 1.17, 0.48, 2.16)
    for y in (0, HEIGHT):
        box(cell, METAL1, -half, y - METAL1_RAIL / 2, half, y + METAL1_RAIL / 2)
    box(cell, METAL1, -0.53, 0.405, 0.53, 0.615)
    via1(cell, 0, 0.51)

    # BITLINES AND VDDA ON METAL2
    for x in (WBL_X, RBL_X, 0, WBLB_X):
        box(cell, METAL2, x - 0.10, 0, x + 0.10, HEIGHT)
    via_pad(cell, WBL_X, 1.08)
    via_pad(cell, WBLB_X, 1.08)
    box(cell, METAL1, -N_X - 0.13, 1.525, RBL_X + 0.145, 1.735)
    via1(cell, RBL_X, 1.63)

    # WORDLINES ON METAL3
    # Metal1 holds the rails and storage nodes, so WWL and RWL run above the bitlines.
    for x in (-half, half):
        via_pad(cell, x, 0.795, upper=True)
    box(cell, METAL1, -1.87, 1.70, -1.645, 2.13)
    via_pad(cell, -half, 1.915, upper=True)
    box(cell, METAL3, -half, 0.695, half, 0.895)
    box(cell, METAL3, -half, 1.815, half, 2.015)
    return cell


def tie_row(layout, cap=False):
    """ptap to VSS and ntap to VDDA between two rows' VSS edges, one column wide. The cap
    on top of the array has no row above, so it has no upper rail and a shorter NWell."""
    cell = layout.create_cell("limnand_tie_cap" if cap else "limnand_tie")
    half = WIDTH / 2

    # NTAP TO VDDA
    well_top = NTAP_Y + WIDE + NWELL_NTAP if cap else TIE_HEIGHT
    box(cell, NWELL, -WELL_X, 0, WELL_X, well_top)
    box(cell, ACTIV, -0.5, NTAP_Y - WIDE, 0.5, NTAP_Y + WIDE)
    for x in (-0.34, 0, 0.34):
        contact(cell, x, NTAP_Y)
    box(cell, METAL1, -half, NTAP_Y - 0.105, half, NTAP_Y + 0.105)
    via1(cell, 0, NTAP_Y)

    # PTAP TO VSS
    # Each half meets the next column's under the column edge.
    ptap = WELL_X + NWELL_PTAP
    for side in (-1, 1):
        box(cell, ACTIV, side * ptap, PTAP_Y - WIDE, side * half, PTAP_Y + WIDE)
        box(cell, PSD, side * (ptap - PSD_PTAP), PTAP_Y - 0.20,
            side * (half + PSD_PTAP), PTAP_Y + 0.20)
        contact(cell, side * 1.35, PTAP_Y)
    box(cell, METAL1, -half, 0, half, PTAP_Y + CONT_SIZE / 2)
    if not cap:
        box(cell, METAL1, -half, TIE_HEIGHT - METAL1_RAIL / 2, half, TIE_HEIGHT)

    # BITLINES AND VDDA
    for x in (WBL_X, RBL_X, 0, WBLB_X):
        box(cell, METAL2, x - 0.10, 0, x + 0.10, TIE_HEIGHT)
    return cell


def array(layout):
    top = layout.create_cell("limnand_array")
    cell, tie, cap = bitcell(layout), tie_row(layout), tie_row(layout, cap=True)
    width = COLUMNS * WIDTH

    # PLACEMENT
    # Odd rows are mirrored in y, so every row edge is a shared VSS rail. Tie rows sit under
    # rows 0 and 8 and over row 15, each against a row's write-side VSS edge.
    ties, rows, y = [], [], 0.0
    for r in range(ROWS):
        if r in (0, ROWS // 2):
            ties.append((tie, y))
            y += TIE_HEIGHT
        rows.append(y)
        y += HEIGHT
    ties.append((cap, y))
    height = y + TIE_HEIGHT
    for c in range(COLUMNS):
        x = WIDTH / 2 + c * WIDTH
        for tie_cell, y in ties:
            top.insert(db.DCellInstArray(tie_cell.cell_index(), db.DTrans(x, y)))
        for r, y in enumerate(rows):
            trans = db.DTrans(db.DTrans.M0, x, y + HEIGHT) if r % 2 else db.DTrans(x, y)
            top.insert(db.DCellInstArray(cell.cell_index(), trans))

    # VSS STRAPS
    # Every VSS rail and tie band runs out to a Metal2 strap on each side.
    straps = ((-0.70, -0.34), (width + 0.34, width + 0.70))
    for left, right in straps:
        box(top, METAL2, left, -0.25, right, height)
    edges = {round(y, 3) for y in rows} | {round(y + HEIGHT, 3) for y in rows}
    edges |= {round(y + TIE_HEIGHT, 3) for _, y in ties[:-1]} | {0.0}
    for y in sorted(edges):
        box(top, METAL1, straps[0][0], y - METAL1_RAIL / 2, straps[1][1], y + METAL1_RAIL / 2)
        for left, right in straps:
            via1(top, (left + right) / 2, y)
    for _, y in ties:
        box(top, METAL1, straps[0][0], y, straps[1][1], y + PTAP_Y + CONT_SIZE / 2)
        for left, right in straps:
            via1(top, (left + right) / 2, y + PTAP_Y - 0.08)

    # LABELS
    for c in range(COLUMNS):
        x = WIDTH / 2 + c * WIDTH
        label(top, METAL2, f"WBL{c}", x + WBL_X, height - 0.2)
        label(top, METAL2, f"WBLB{c}", x + WBLB_X, height - 0.2)
        label(top, METAL2, f"RBL{c}", x + RBL_X, height - 0.2)
    for r, y in enumerate(rows):
        for name, offset in (("WWL", 0.795), ("RWL", 1.915)):
            level = y + (HEIGHT - offset if r % 2 else offset)
            box(top, METAL3, -0.70, level - 0.10, 0, level + 0.10)
            box(top, METAL3, width, level - 0.10, width + 0.25, level + 0.10)
            label(top, METAL3, f"{name}{r}", -0.5, level)
    label(top, METAL2, "VDDA", WIDTH / 2, height - 0.2)
    label(top, METAL2, "VSS", -0.52, height / 2, size=0.3)
    return top


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    array(layout)
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
