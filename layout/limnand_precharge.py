#!/usr/bin/env python3
import sys

import klayout.db as db

from limnand_array import (ACTIV, COLUMNS, GATPOLY, METAL1, METAL1_RAIL, METAL2, METAL3, NWELL,
                           NWELL_NTAP, PSD, PSD_PTAP, RBL_X, WIDE, WIDTH, box, contact, label,
                           poly_contact, via1, via_pad)

# PLACEMENT
# The row is placed unrotated at (0, 45.8) in the array's coordinates, on its top edge, so
# column c's axis is at x = 1.75 + 3.5 c in both cells and RBL<c> continues the array's
# RBL<c> on Metal2. The array's top NWell stops 0.05 um under its edge and this row's starts
# 1.80 um above it, 1.85 um between the VDDA and VDD wells (NW.b1, 1.80 um).
WELL_BOTTOM = 1.80
GATE_X = 0.45        # keeper inverter gate from the column axis

# ROWS OF THE CELL (um above its lower edge)
PTAP_Y = 0.40
INVERTER_N_Y = 1.00
INVERTER_P_Y = 2.26  # 0.31 inside the NWell (NW.c) with a 0.30 contact Activ
NTAP_Y = 5.81
HEIGHT = NTAP_Y + WIDE + NWELL_NTAP


def column(layout):
    """Precharge PMOS, keeper and the keeper's inverter of one RBL, axis at x = 0."""
    cell = layout.create_cell("limnand_precharge_column")

    # PRECHARGE AND KEEPER PMOS
    # One strip under the RBL track: VDD contact, precharge gate (PRE_N), RBL contact,
    # then the 0.15 wide keeper under a 2.0 long gate (KEEP_N) and a second VDD contact.
    # The strip narrows 0.34 past the precharge gate (Act.c).
    x = RBL_X
    box(cell, ACTIV, x - 0.25, 2.11, x + 0.25, 2.99)
    box(cell, ACTIV, x - 0.075, 2.99, x + 0.075, 5.13)
    box(cell, ACTIV, x - WIDE, 5.13, x + WIDE, 5.43)
    contact(cell, x, 2.26)
    contact(cell, x, 2.84)
    contact(cell, x, 5.28)
    box(cell, GATPOLY, -1.55, 2.52, x + 0.25 + 0.18, 2.65)
    poly_contact(cell, -1.40, 2.585)
    box(cell, GATPOLY, x - 0.075 - 0.18, 3.06, 0.87, 5.06)
    poly_contact(cell, 0.72, 3.30)

    # KEEPER INVERTER
    # NMOS 0.20 wide, stepping out to 0.30 for its contacts, and PMOS 0.30 wide on one gate
    g = GATE_X
    box(cell, ACTIV, g - 0.435, INVERTER_N_Y - WIDE, g - 0.135, INVERTER_N_Y + WIDE)
    box(cell, ACTIV, g - 0.135, INVERTER_N_Y - 0.10, g + 0.135, INVERTER_N_Y + 0.10)
    box(cell, ACTIV, g + 0.135, INVERTER_N_Y - WIDE, g + 0.435, INVERTER_N_Y + WIDE)
    contact(cell, g - 0.285, INVERTER_N_Y)
    contact(cell, g + 0.285, INVERTER_N_Y)
    box(cell, ACTIV, g - 0.405, INVERTER_P_Y - WIDE, g + 0.405, INVERTER_P_Y + WIDE)
    contact(cell, g - 0.255, INVERTER_P_Y)
    contact(cell, g + 0.255, INVERTER_P_Y)
    box(cell, GATPOLY, g - 0.065, INVERTER_N_Y - 0.28, g + 0.065, INVERTER_P_Y + 0.33)
    box(cell, GATPOLY, 0, 1.535, g, 1.665)
    poly_contact(cell, 0, 1.60)

    # METAL1
    box(cell, METAL1, g - 0.365, PTAP_Y, g - 0.205, INVERTER_N_Y + 0.13)
    box(cell, METAL1, g + 0.175, INVERTER_N_Y - 0.13, g + 0.365, 3.43)
    box(cell, METAL1, x - 0.13, INVERTER_P_Y - 0.08, g - 0.125, INVERTER_P_Y + 0.08)
    box(cell, METAL1, g - 0.335, INVERTER_P_Y - 0.08, g - 0.175, NTAP_Y)
    box(cell, METAL1, x - 0.08, 5.15, x + 0.08, NTAP_Y)
    box(cell, METAL1, x - 0.145, 1.495, 0.13, 1.705)

    # RBL ON METAL2
    box(cell, METAL2, x - 0.10, 0, x + 0.10, 2.84)
    via1(cell, x, 1.60)
    via_pad(cell, x, 2.84)

    # PRE_N ON METAL3
    via_pad(cell, -1.40, 2.585, upper=True)
    return cell


def precharge(layout):
    top = layout.create_cell("limnand_precharge")
    cell = column(layout)
    width = COLUMNS * WIDTH
    for c in range(COLUMNS):
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(WIDTH / 2 + c * WIDTH, 0)))

    # PTAP STRIP TO VSS
    box(top, ACTIV, 0, PTAP_Y - 0.15, width, PTAP_Y + 0.15)
    box(top, PSD, -PSD_PTAP, PTAP_Y - 0.18, width + PSD_PTAP, PTAP_Y + 0.18)
    box(top, METAL1, 0, PTAP_Y - METAL1_RAIL / 2, width, PTAP_Y + METAL1_RAIL / 2)

    # NWELL, P+ IMPLANT AND NTAP STRIP TO VDD
    # The implant stops 0.03 short of the ntap (pSD.d1) and 0.18 past the keeper's Activ (pSD.c).
    box(top, NWELL, -NWELL_NTAP, WELL_BOTTOM, width + NWELL_NTAP, HEIGHT)
    box(top, PSD, 0, WELL_BOTTOM, width, NTAP_Y - 0.15 - PSD_PTAP)
    box(top, ACTIV, 0, NTAP_Y - 0.15, width, NTAP_Y + 0.15)
    box(top, METAL1, 0, NTAP_Y - METAL1_RAIL / 2, width, NTAP_Y + METAL1_RAIL / 2)
    for c in range(2 * COLUMNS):
        x = WIDTH / 4 + c * WIDTH / 2
        contact(top, x, PTAP_Y)
        contact(top, x, NTAP_Y)

    # PRE_N LINE AND LABELS
    box(top, METAL3, 0, 2.485, width, 2.685)
    for c in range(COLUMNS):
        label(top, METAL2, f"RBL{c}", WIDTH / 2 + c * WIDTH + RBL_X, 0.2)
    label(top, METAL3, "PRE_N", 0.2, 2.585)
    label(top, METAL1, "VDD", 0.3, NTAP_Y)
    label(top, METAL1, "VSS", 0.3, PTAP_Y)
    return top


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    precharge(layout)
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
