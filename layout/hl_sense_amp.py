#!/usr/bin/env python3
"""Draw hl_sense_amp (spice/hl_sense_amp.sp) into build/gds/hl_sense_amp.gds, one column pitch wide."""

import sys
from pathlib import Path
from types import SimpleNamespace

import gdstk

from devices import (LI, MCON, MET1, MET2, MET3, MET4, NPC, NSDM, NWELL, POLY, PSDM, VIA, footprint, label, mos,
                     poly_contact, rect, snap, stack, tap)

WIDTH = 6.82
AXIS = WIDTH / 2

# metal 2 tracks as offsets from the axis; BL, BLB, SAO and SAOB sit where column 0 has its bitlines
BITLINE = 2.185
DECIDE_TRACK = 2.2
OUTPUT_TRACK = 0.785
VDD_TRACK = 2.78
VSS_TRACK = 3.18

TAP_HEIGHT = 0.34
PAD = 0.32
GAP = 1.0


class Half:
    """Draws in offsets from the axis, on the right half and mirrored onto the left."""

    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, d0, y0, d1, y1, mirror=True):
        rect(self.cell, layer, AXIS + d0, y0, AXIS + d1, y1)
        if mirror:
            rect(self.cell, layer, AXIS - d1, y0, AXIS - d0, y1)

    def centre(self, layer, d0, y0, d1, y1):
        rect(self.cell, layer, AXIS + d0, y0, AXIS + d1, y1)

    def stack(self, d, y, bottom, top, mirror=True):
        pad = stack(self.cell, AXIS + d, y, bottom, top)
        if mirror:
            stack(self.cell, AXIS - d, y, bottom, top)
        return pad

    def pair(self, kind, d0, y, w, l, fingers=1, gate="top", lvt=False):
        right = mos(self.cell, kind, AXIS + d0, y, w, l, fingers, gate, lvt)
        mos(self.cell, kind, AXIS - d0 - right.width, y, w, l, fingers, gate, lvt)
        return offsets(right)

    def middle(self, kind, y, w, l, fingers=1, gate="top", lvt=False):
        length = footprint(l, fingers)
        return offsets(mos(self.cell, kind, AXIS - length / 2, y, w, l, fingers, gate, lvt))

    def mcon(self, d, y, mirror=True):
        self.rect(MCON, d - 0.085, y - 0.085, d + 0.085, y + 0.085, mirror)

    def via(self, d, y, mirror=True):
        self.rect(VIA, d - 0.075, y - 0.075, d + 0.075, y + 0.075, mirror)


def offsets(device):
    """Source/drain columns, gates and gate centre of a device as offsets from the axis."""
    return SimpleNamespace(sd=[snap(x - AXIS) for x in device.sd],
                           gates=[(snap(x0 - AXIS), snap(x1 - AXIS)) for x0, x1 in device.gates],
                           centre=snap((device.gates[0][0] + device.gates[-1][1]) / 2 - AXIS))


def column(half, d, y0, y1, mirror=True):
    """Local interconnect strip over a source/drain column."""
    half.rect(LI, d - 0.085, y0, d + 0.085, y1, mirror)


def tap_row(half, kind, y, straps):
    tap(half.cell, kind, 0.2, y, WIDTH - 0.2, y + TAP_HEIGHT)
    middle = y + TAP_HEIGHT / 2
    for d in straps:
        half.stack(d, middle, LI, MET2)
    return middle


def draw():
    cell = gdstk.Cell("hl_sense_amp")
    half = Half(cell)

    # output stripe: two inverters a side, pads facing across the gap
    tap_bottom = 0.2
    vss_low = tap_row(half, "p", tap_bottom, [VSS_TRACK])
    on_top = tap_bottom + TAP_HEIGHT + 0.3 + 0.84
    out_n = half.pair("n", 1.0 - 0.36, on_top - 0.84, 0.84, 0.15, gate="top")
    buffer_n = half.pair("n", 2.4 - 0.36, on_top - 0.64, 0.64, 0.15, gate="top")
    op_bottom = on_top + GAP
    out_p = half.pair("p", 1.0 - 0.36, op_bottom, 0.42, 0.15, gate="bottom")
    buffer_p = half.pair("p", 2.4 - 0.41, op_bottom, 0.42, 0.25, gate="bottom")
    column(half, out_n.sd[1], vss_low, on_top)
    column(half, buffer_n.sd[0], vss_low, on_top)
    for centre in (1.0, 2.4):
        half.rect(POLY, centre - 0.135, on_top + 0.13, centre + 0.135, op_bottom - 0.13)
        half.rect(LI, centre - 0.165, on_top + 0.22, centre + 0.165, op_bottom - 0.22)
    gap_low = on_top + 0.305
    gap_high = op_bottom - 0.28

    # DRIVE from the buffer's outer drain to the output gate
    drive_n, drive_p = buffer_n.sd[1], buffer_p.sd[1]
    half.mcon(drive_n, on_top - 0.2)
    half.mcon(drive_p, op_bottom + 0.21)
    half.rect(MET1, min(drive_n, drive_p) - 0.115, on_top - 0.345, max(drive_n, drive_p) + 0.115,
              op_bottom + 0.355)
    half.rect(MET1, 1.0 - 0.145, gap_low - 0.115, max(drive_n, drive_p) + 0.115, gap_low + 0.115)
    half.mcon(1.0, gap_low)

    # DECIDE onto the buffer gate from its metal 2 track
    half.rect(LI, DECIDE_TRACK - 0.085, gap_high - 0.085, 2.4, gap_high + 0.085)
    half.mcon(DECIDE_TRACK, gap_high)
    half.stack(DECIDE_TRACK, gap_high, MET1, MET2)

    # SAO on metal 2 from both drains to the lower edge
    half.stack(OUTPUT_TRACK, on_top - 0.3, LI, MET2)
    half.stack(OUTPUT_TRACK, op_bottom + 0.21, LI, MET2)
    half.rect(MET2, OUTPUT_TRACK - 0.13, 0, OUTPUT_TRACK + 0.13, op_bottom + 0.37)

    # well tap under the output pmos and the x precharge row
    op_top = op_bottom + 0.42
    t1 = op_top + 0.3
    vdd_low = tap_row(half, "n", t1, [VDD_TRACK])
    column(half, out_p.sd[1], op_top - 0.42, vdd_low)
    column(half, buffer_p.sd[0], op_top - 0.42, vdd_low)
    half.rect(MET1, -AXIS, vdd_low - 0.16, 0, vdd_low + 0.16)
    for d in (0.6, 1.6, 2.4):
        half.mcon(d, vdd_low)

    # mid equaliser under the release bar, X and XB bars below it
    p2 = t1 + TAP_HEIGHT + 0.6
    equal_mid = half.middle("p", p2, 0.42, 0.35, gate="top", lvt=True)
    bar_x = p2 - 0.3
    half.rect(LI, equal_mid.sd[1] - 0.085, bar_x - 0.085, 2.925 + 0.085, bar_x + 0.085)
    column(half, equal_mid.sd[1], bar_x, p2 + 0.42)
    p2_top = p2 + 0.42

    # latch pmos, precharge and top equaliser row
    p1 = p2_top + 1.05
    equal_out = half.middle("p", p1, 0.42, 0.35, gate="bottom", lvt=True)
    latch_p = half.pair("p", 0.73, p1, 0.42, 0.35, gate="top", lvt=True)
    precharge = half.pair("p", 1.92, p1, 0.84, 0.15, fingers=2, gate="bottom")
    p1_top = p1 + 0.42

    # release bar joining the five gates, fed on the axis
    release_y = p1 - PAD
    half.centre(LI, -precharge.centre, release_y - 0.1, precharge.centre, release_y + 0.1)
    half.centre(POLY, -0.175, p2_top + 0.13, 0.175, p1 - 0.13)
    half.centre(LI, -0.165, p2_top + 0.22, 0.165, p1 - 0.22)
    half.centre(NPC, -0.185, p2_top + 0.135, 0.185, p1 - 0.135)
    half.stack(0, release_y, LI, MET2, mirror=False)

    # pmos sources to the VDD bar over the well tap
    for d in (latch_p.sd[1], precharge.sd[1]):
        half.mcon(d, p1 + 0.21)
        half.rect(MET1, d - 0.115, vdd_low, d + 0.115, p1 + 0.355)

    # X runs in the precharge's outer column, down to the bar and up past the latch
    x_column = precharge.sd[2]

    # latch cross-coupling
    # The crossing cannot be mirrored: DECIDE runs on the lower metal 1 track and DECIDE_B on the upper.
    # Every stub spans both tracks and the metal 2 drops start at the same height, so the two nets see
    # the same wiring apart from the order of the tracks.
    zone = 1.5
    ln = p1_top + zone
    latch_n = half.pair("n", latch_p.centre - 0.675, ln, 2.0, 0.25, fingers=2, gate="bottom")
    link = latch_p.centre
    half.rect(LI, link - 0.085, p1_top + 0.22, link + 0.085, ln - 0.22)
    inner_left = equal_out.sd[1] - 0.085
    half.rect(LI, inner_left, p1_top - 0.12, latch_p.sd[0] + 0.085, p1_top + 0.05)
    half.rect(LI, inner_left, p1_top - 0.12, latch_n.sd[0] + 0.085, ln)
    half.rect(LI, latch_n.sd[2] - 0.085, p1_top + 0.17, precharge.sd[0] + 0.085, ln)
    column(half, precharge.sd[0], p1_top, p1_top + 0.2)
    y_decide, y_decide_b = p1_top + 0.55, p1_top + 0.95
    rect(cell, MET1, AXIS - link - 0.145, y_decide - 0.13, AXIS + DECIDE_TRACK + 0.16, y_decide + 0.13)
    rect(cell, MET1, AXIS - DECIDE_TRACK - 0.16, y_decide_b - 0.13, AXIS + link + 0.145, y_decide_b + 0.13)
    spots = [equal_out.sd[1] + 0.1, latch_n.sd[2] + 0.05]
    for d in spots:
        half.mcon(d, y_decide, mirror=False)
        half.mcon(-d, y_decide_b, mirror=False)
    half.mcon(-link, y_decide, mirror=False)
    half.mcon(link, y_decide_b, mirror=False)
    half.via(DECIDE_TRACK, y_decide, mirror=False)
    half.via(-DECIDE_TRACK, y_decide_b, mirror=False)
    half.rect(MET2, DECIDE_TRACK - 0.13, gap_high - 0.16, DECIDE_TRACK + 0.13, y_decide_b + 0.16)

    # X and XB bars between the latch and the input pair
    ln_top = ln + 1.0
    bar_top = ln_top + 0.3
    half.rect(LI, 0.78 - 0.085, bar_top - 0.085, x_column + 0.085, bar_top + 0.085)
    column(half, latch_n.sd[1], ln_top, bar_top)
    column(half, x_column, bar_x, bar_top)

    # input pair on one diffusion, gates contacted above towards the tail
    pair_y = bar_top + 0.3
    input_pair = half.middle("n", pair_y, 3.0, 0.5, fingers=2, gate=None)
    column(half, input_pair.sd[2], bar_top, pair_y)
    pair_top = pair_y + 1.5
    gate_y = pair_top + PAD
    # the contacts sit on the outer part of each gate, clear of TAIL on the axis
    x0, x1 = input_pair.gates[1]
    contact = x1 - 0.165
    half.rect(POLY, x0, pair_top, x1, gate_y + 0.165)
    poly_contact(cell, AXIS + contact, gate_y)
    poly_contact(cell, AXIS - contact, gate_y)
    half.mcon(contact, gate_y)
    half.rect(MET1, contact - 0.145, gate_y - 0.13, BITLINE + 0.16, gate_y + 0.13)
    half.via(BITLINE, gate_y)

    # tail, centred, its drain on the pair's middle column
    tail_y = pair_top + 0.85
    tail = half.middle("n", tail_y, 1.0, 0.15, fingers=2, gate="top")
    column(half, 0, pair_top, tail_y, mirror=False)
    tail_top = tail_y + 0.5

    # substrate tap for the core and the control nmos
    t2 = tail_top + 0.65
    vss_mid = tap_row(half, "p", t2, [VSS_TRACK])
    column(half, tail.sd[2], tail_top - 0.2, vss_mid)

    # control chain: SE to SE_BAR to RELEASE to TAIL_BAR to SE_TAIL
    # The first and last stages sit symmetric about the axis with their sources outward, so BL and BLB
    # cross the same wiring here. Every link lands on the next gate through local interconnect.
    kn = t2 + TAP_HEIGHT + 0.3
    chain = [(-1.6, 0.42, 0.15, 0.84, 0.15, 1), (-0.55, 0.64, 0.15, 1.0, 0.25, 1),
             (0.5, 0.42, 0.15, 0.84, 0.15, 1), (1.6, 0.84, 0.15, 0.84, 0.25, 0)]
    kn_top = kn + 0.84
    kp = kn_top + GAP
    kp_top = kp + 1.0
    t3 = kp_top + 0.3
    vdd_high = tap_row(half, "n", t3, [VDD_TRACK])
    link_y = kn_top + 0.3
    drains = []
    for centre, wn, lnmos, wp, lpmos, side in chain:
        lengths = (footprint(lnmos), footprint(lpmos))
        nmos = offsets(mos(cell, "n", AXIS + centre - lengths[0] / 2, kn_top - wn, wn, lnmos, gate="top"))
        pmos = offsets(mos(cell, "p", AXIS + centre - lengths[1] / 2, kp, wp, lpmos, gate="bottom"))
        half.centre(POLY, centre - 0.135, kn_top + 0.13, centre + 0.135, kp - 0.13)
        half.centre(LI, centre - 0.165, kn_top + 0.22, centre + 0.165, kp - 0.22)
        column(half, nmos.sd[1 - side], vss_mid, kn_top, mirror=False)
        column(half, pmos.sd[1 - side], kp, vdd_high, mirror=False)
        drain_n, drain_p = nmos.sd[side], pmos.sd[side]
        half.mcon(drain_n, kn_top - 0.2, mirror=False)
        half.mcon(drain_p, kp + 0.21, mirror=False)
        low = kn - 0.315 if side == 0 else kn_top - 0.345
        half.centre(MET1, min(drain_n, drain_p) - 0.115, low, max(drain_n, drain_p) + 0.115, kp + 0.355)
        drains.append(min(drain_n, drain_p) - 0.115)

    # SE_BAR, RELEASE and TAIL_BAR across the gap
    for index, (land, reach) in enumerate([(-0.9, -0.985), (0.1, 0.015), (0.93, 0.845)]):
        target = chain[index + 1][0]
        half.centre(LI, reach, link_y - 0.085, target, link_y + 0.085)
        half.mcon(land, link_y, mirror=False)
        half.centre(MET1, drains[index], link_y - 0.115, land + 0.145, link_y + 0.115)

    # SE_TAIL down across the tap to the tail gate
    se_tail_y = tail_top + 0.32
    half.centre(MET1, -0.145, kn - 0.315, drains[3] + 0.23, kn - 0.085)
    half.centre(MET1, -0.145, se_tail_y - 0.115, 0.145, se_tail_y + 0.115)
    half.centre(MET1, -0.115, se_tail_y, 0.115, kn - 0.085)
    half.mcon(0, se_tail_y, mirror=False)

    # RELEASE on the axis from the chain down to the release bar
    half.stack(0, link_y, MET1, MET2, mirror=False)
    half.centre(MET1, drains[1], link_y - 0.16, 0.13, link_y + 0.16)
    half.centre(MET2, -0.13, release_y, 0.13, link_y)

    # SE on metal 3 across the column, dropped onto the first gate
    se_y = kn_top + 0.72
    rect(cell, MET3, 0, se_y - 0.2, WIDTH, se_y + 0.2)
    half.centre(LI, chain[0][0], se_y - 0.085, -0.885, se_y + 0.085)
    half.mcon(-0.97, se_y, mirror=False)
    stack(cell, AXIS - 0.97, se_y, MET1, MET3)

    top = t3 + TAP_HEIGHT + 0.2 + 0.6

    # supply straps and bitlines
    half.rect(MET2, VSS_TRACK - 0.13, 0, VSS_TRACK + 0.13, top)
    half.rect(MET2, VDD_TRACK - 0.13, 0, VDD_TRACK + 0.13, top)

    # BL and BLB cross the control chain on metal 4, where its switching nodes reach them equally little
    low, high = tail_top + 0.3, t3 + TAP_HEIGHT / 2
    half.rect(MET2, BITLINE - 0.13, gate_y - 0.16, BITLINE + 0.13, low + 0.185)
    half.stack(BITLINE, low, MET2, MET4)
    half.rect(MET4, BITLINE - 0.165, low - 0.365, BITLINE + 0.165, high + 0.365)
    half.stack(BITLINE, high, MET2, MET4)
    half.rect(MET2, BITLINE - 0.13, high - 0.185, BITLINE + 0.13, top)

    # implants and wells over whole rows
    rect(cell, NSDM, 0, on_top - 0.84 - 0.125, WIDTH, on_top + 0.125)
    rect(cell, PSDM, 0, op_bottom - 0.125, WIDTH, op_top + 0.125)
    rect(cell, PSDM, 0, p2 - 0.125, WIDTH, p2_top + 0.125)
    rect(cell, PSDM, 0, p1 - 0.125, WIDTH, p1_top + 0.125)
    rect(cell, NSDM, 0, ln - 0.125, WIDTH, tail_top + 0.125)
    rect(cell, NSDM, 0, kn - 0.125, WIDTH, kn_top + 0.125)
    rect(cell, PSDM, 0, kp - 0.125, WIDTH, kp_top + 0.125)
    rect(cell, NWELL, 0, op_bottom - 0.18, WIDTH, p1_top + 0.18)
    rect(cell, NWELL, 0, kp - 0.18, WIDTH, t3 + TAP_HEIGHT + 0.2)

    # ports
    label(cell, MET2, "BL", AXIS - BITLINE, top - 0.2)
    label(cell, MET2, "BLB", AXIS + BITLINE, top - 0.2)
    label(cell, MET2, "SAOB", AXIS - OUTPUT_TRACK, 0.1)
    label(cell, MET2, "SAO", AXIS + OUTPUT_TRACK, 0.1)
    label(cell, MET3, "SE", 0.3, se_y)
    label(cell, MET2, "VDD", AXIS + VDD_TRACK, top - 0.2)
    label(cell, MET2, "VSS", AXIS + VSS_TRACK, top - 0.2)
    return cell, top


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/gds/hl_sense_amp.gds")
    target.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("hl_sense_amp", unit=1e-6, precision=1e-9)
    cell, _ = draw()
    library.add(cell)
    library.write_gds(target)
