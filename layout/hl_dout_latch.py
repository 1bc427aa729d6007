#!/usr/bin/env python3
"""Draw the output latch of one column into build/gds/hl_dout_latch.gds."""

import math
import sys

import gdstk

from devices import (LI, MET1, MET2, NPC, NSDM, NWELL, POLY, PSDM, footprint, label, mos, poly_contact, rect, save,
                     stack, tap)
from hl_array import WIDTH

AXIS = WIDTH / 2

# rows in um, from the VSS rail up to the VDD rail
TAP_HEIGHT = 0.29
VSS_TAP = 0.3
N_BOTTOM = VSS_TAP + TAP_HEIGHT + 0.27
N_TOP = N_BOTTOM + 0.6
QI_TRACK = N_TOP + 0.175
PADS = N_TOP + 0.62
QBI_TRACK = PADS + 0.44
P_BOTTOM = PADS + 0.6
VDD_TAP = P_BOTTOM + 0.75 + 0.27
HEIGHT = VDD_TAP + TAP_HEIGHT + 0.31

# left edge of the set gate's p diffusion, and its output line outside it
EDGE = 0.45


def nand():
    """Set gate, drawn as the left half; the reset gate is its mirror image."""
    cell = gdstk.Cell("hl_dout_latch_nand")

    # parallel pull-ups share QI in the middle, the series pull-downs put QI at the outer edge
    pull_up = mos(cell, "p", EDGE, P_BOTTOM, 0.84, 0.25, fingers=2, gate=None)
    pull_down = mos(cell, "n", EDGE + 0.075, N_BOTTOM, 1.2, 0.15, fingers=2, gate=None)

    # gates: input outside, feedback inside, joined across the channel and contacted on one row
    pads = []
    for upper, lower in zip(pull_up.gates, pull_down.gates):
        rect(cell, POLY, min(upper[0], lower[0]), N_TOP + 0.13, max(upper[1], lower[1]), P_BOTTOM - 0.13)
        centre = (upper[0] + upper[1]) / 2 if upper is pull_up.gates[0] else (lower[0] + upper[1]) / 2
        pads.append(centre)
        poly_contact(cell, centre, PADS)
    rect(cell, NPC, pads[0] - 0.185, PADS - 0.185, pads[1] + 0.185, PADS + 0.185)

    # input on metal 2 from the top edge
    stack(cell, pads[0], PADS, LI, MET2, landing=False)
    rect(cell, MET2, pads[0] - 0.13, PADS, pads[0] + 0.13, HEIGHT)
    stack(cell, pads[1], PADS, LI, MET1, landing=False)

    # QI from both rows down the outer edge
    upper_row = P_BOTTOM + 0.3
    lower_row = N_BOTTOM + 0.33
    stack(cell, pull_up.sd[1], upper_row, LI, MET1, landing=False)
    stack(cell, pull_down.sd[0], lower_row, LI, MET1, landing=False)
    rect(cell, MET1, EDGE - 0.115, upper_row - 0.115, pull_up.sd[1], upper_row + 0.115)
    rect(cell, MET1, EDGE - 0.115, lower_row - 0.115, pull_down.sd[0], lower_row + 0.115)
    rect(cell, MET1, EDGE - 0.115, lower_row - 0.115, EDGE + 0.115, upper_row + 0.115)

    # supplies to the taps
    for column in (pull_up.sd[0], pull_up.sd[2]):
        rect(cell, LI, column - 0.085, pull_up.top, column + 0.085, VDD_TAP + TAP_HEIGHT / 2)
    rect(cell, LI, pull_down.sd[2] - 0.085, VSS_TAP + TAP_HEIGHT / 2, pull_down.sd[2] + 0.085, N_BOTTOM)
    return cell, pads


def latch():
    top = gdstk.Cell("hl_dout_latch")
    half, pads = nand()
    top.add(gdstk.Reference(half))
    top.add(gdstk.Reference(half, (WIDTH, 0), rotation=math.pi, x_reflection=True))

    # q driver on the axis, its n gate under the left p finger
    p_length = footprint(0.25, 2)
    driver_p = mos(top, "p", AXIS - p_length / 2, P_BOTTOM, 1.5, 0.25, fingers=2, gate="bottom")
    gate = driver_p.gates[0]
    centre = (gate[0] + gate[1]) / 2
    driver_n = mos(top, "n", centre - 0.075 - 0.285, N_TOP - 0.55, 0.55, 0.15, gate=None)
    rect(top, POLY, driver_n.gates[0][0], N_TOP, driver_n.gates[0][1], driver_p.pad[3])
    stack(top, (driver_p.pad[0] + driver_p.pad[2]) / 2, (driver_p.pad[1] + driver_p.pad[3]) / 2, LI, MET1,
          landing=False)

    # Q on metal 2 from both rows down to the bottom edge
    upper = stack(top, driver_p.sd[1], P_BOTTOM + 0.545, LI, MET2, landing=False)
    lower = stack(top, driver_n.sd[1], N_TOP - 0.275, LI, MET2, landing=False)
    middle = (driver_p.sd[1] + driver_n.sd[1]) / 2
    rect(top, MET2, middle - 0.13, 0, middle + 0.13, upper[3])
    for column in (driver_p.sd[0], driver_p.sd[2]):
        rect(top, LI, column - 0.085, driver_p.top, column + 0.085, VDD_TAP + TAP_HEIGHT / 2)
    rect(top, LI, driver_n.sd[0] - 0.085, VSS_TAP + TAP_HEIGHT / 2, driver_n.sd[0] + 0.085, driver_n.bottom)

    # cross-coupling: QI below the contact row to the reset gate's feedback pad, QBI above it to the set gate's
    right_edge = WIDTH - EDGE
    right_feedback = WIDTH - pads[1]
    rect(top, MET1, EDGE - 0.115, QI_TRACK - 0.115, right_feedback + 0.115, QI_TRACK + 0.115)
    rect(top, MET1, pads[1] - 0.115, QBI_TRACK - 0.115, right_edge + 0.115, QBI_TRACK + 0.115)
    rect(top, MET1, pads[1] - 0.115, PADS, pads[1] + 0.115, QBI_TRACK)
    rect(top, MET1, right_feedback - 0.115, QI_TRACK, right_feedback + 0.115, PADS)

    # taps and rails, implants out to both edges to merge with the next column's
    for kind, y, implant in (("p", VSS_TAP, PSDM), ("n", VDD_TAP, NSDM)):
        tap(top, kind, 0.18, y, WIDTH - 0.18, y + TAP_HEIGHT)
        rect(top, implant, 0, y - 0.125, WIDTH, y + TAP_HEIGHT + 0.125)
        rail = y + TAP_HEIGHT / 2
        rect(top, MET1, 0, rail - 0.24, WIDTH, rail + 0.24)
        for x in (0.5, 1.7, AXIS, WIDTH - 1.7, WIDTH - 0.5):
            stack(top, x, rail, LI, MET1, landing=False)
    rect(top, NWELL, 0, N_TOP + 0.34, WIDTH, HEIGHT)

    label(top, MET2, "SAOB", pads[0], HEIGHT - 0.2)
    label(top, MET2, "SAO", WIDTH - pads[0], HEIGHT - 0.2)
    label(top, MET2, "Q", middle, 0.1)
    label(top, MET1, "VDD", 0.2, VDD_TAP + TAP_HEIGHT / 2)
    label(top, MET1, "VSS", 0.2, VSS_TAP + TAP_HEIGHT / 2)
    return half, top


if __name__ == "__main__":
    save("hl_dout_latch", latch(), sys.argv)
