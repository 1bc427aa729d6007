#!/usr/bin/env python3
"""Draw the bitline precharge and equaliser of one column into build/gds/hl_precharge.gds."""

import sys

import gdstk

from devices import END_COLUMN, LI, MET1, MET2, NSDM, NWELL, footprint, label, mos, rect, save, stack, tap
from hl_array import STRIP, WIDTH

AXIS = WIDTH / 2
BL = STRIP + 0.3
BLB = WIDTH - BL

# rows in um
TAP_Y = 0.3
TAP_HEIGHT = 0.29
DEVICE_Y = TAP_Y + TAP_HEIGHT + 0.27
HEIGHT = 2.1


def precharge():
    cell = gdstk.Cell("hl_precharge")

    # precharge devices under their own bitlines, the equaliser on the axis with its top aligned to theirs
    length = footprint(0.15)
    left = mos(cell, "p", BL - END_COLUMN, DEVICE_Y, 0.6, 0.15)
    right = mos(cell, "p", BLB + END_COLUMN - length, DEVICE_Y, 0.6, 0.15)
    equaliser = mos(cell, "p", AXIS - length / 2, DEVICE_Y + 0.18, 0.42, 0.15)

    # n-tap and VDD rail
    # the implant reaches both edges to merge with the next column's, the well stays inside
    tap(cell, "n", 0.18, TAP_Y, WIDTH - 0.18, TAP_Y + TAP_HEIGHT)
    rect(cell, NSDM, 0, TAP_Y - 0.125, WIDTH, TAP_Y + TAP_HEIGHT + 0.125)
    rail = TAP_Y + TAP_HEIGHT / 2
    rect(cell, MET1, 0, rail - 0.24, WIDTH, rail + 0.24)
    for x in (0.5, left.sd[1], AXIS, right.sd[0], WIDTH - 0.5):
        stack(cell, x, rail, LI, MET1, landing=False)
    for x in (left.sd[1], right.sd[0]):
        rect(cell, LI, x - 0.085, rail, x + 0.085, DEVICE_Y)

    # bitlines pass through on metal 2 and reach the equaliser in metal 1
    middle = DEVICE_Y + 0.3
    for line, outer, inner in ((BL, left.sd[0], equaliser.sd[0]), (BLB, right.sd[1], equaliser.sd[1])):
        rect(cell, MET2, line - 0.13, 0, line + 0.13, HEIGHT)
        stack(cell, outer, middle, LI, MET2, landing=False)
        stack(cell, inner, equaliser.bottom + 0.21, LI, MET1, landing=False)
        rect(cell, MET1, min(outer, inner) - 0.115, middle - 0.115, max(outer, inner) + 0.115, middle + 0.115)

    # PCH_B rail over the three gate contacts
    gate = (left.pad[1] + left.pad[3]) / 2
    rect(cell, MET1, 0, gate - 0.115, WIDTH, gate + 0.115)
    for device in (left, equaliser, right):
        stack(cell, (device.pad[0] + device.pad[2]) / 2, gate, LI, MET1, landing=False)

    # one well under the whole row, clear of the array's well above
    rect(cell, NWELL, 0, 0, WIDTH, DEVICE_Y + 0.6 + 0.18)

    label(cell, MET2, "BL", BL, HEIGHT - 0.2)
    label(cell, MET2, "BLB", BLB, HEIGHT - 0.2)
    label(cell, MET1, "PCH_B", 0.2, gate)
    label(cell, MET1, "VDD", 0.2, rail)
    return cell


if __name__ == "__main__":
    save("hl_precharge", [precharge()], sys.argv)
