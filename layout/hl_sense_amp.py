#!/usr/bin/env python3
"""Draw hl_sense_amp (spice/hl_sense_amp.sp) into build/gds/hl_sense_amp.gds, one column pitch wide."""

import sys
from types import SimpleNamespace

import gdstk

from devices import (DIFF, LI, LICON, LI_END, LVTN, MCON, MET1, MET2, MET3, MET4, NPC, NSDM, NWELL, POLY, PSDM, VIA,
                     contacts, footprint, label, mos, poly_contact, rect, save, snap, stack, tap)

WIDTH = 6.82
AXIS = WIDTH / 2

# metal 2 tracks as offsets from the axis; BL, BLB, SAO and SAOB sit where column 0 has its bitlines
BITLINE = 2.185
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


def strip(half, kind, y, w, columns, gates, lvt_gate=None):
    """Centred diffusion with contacted columns and bare gates, columns and gates as offsets from the axis."""
    left, right = -columns[-1] - 0.145, columns[-1] + 0.145
    half.centre(DIFF, left, y, right, y + w)
    rows = [y + offset for offset in contacts(w, LI_END)]
    for d in columns:
        for row in rows:
            half.rect(LICON, d - 0.085, row - 0.085, d + 0.085, row + 0.085)
        column(half, d, min(y, rows[0] - 0.165), max(y + w, rows[-1] + 0.165))
    for d0, d1 in gates:
        half.rect(POLY, d0, y - 0.13, d1, y + w + 0.13, mirror=d0 > 0)
    implant = NSDM if kind == "n" else PSDM
    half.centre(implant, left - 0.125, y - 0.125, right + 0.125, y + w + 0.125)
    if lvt_gate:
        half.centre(LVTN, -lvt_gate - 0.18, y - 0.18, lvt_gate + 0.18, y + w + 0.18)


def release_rows(half, y):
    """Precharge and equaliser rows, DECIDE's below and X's above, on three RELEASE gates contacted once."""
    # The precharge gates keep 0.415 um from the equaliser's low-vt implant (Magic's lvtn.3b), which widens
    # the node columns beside the equaliser.
    columns, gates = [0.355, 1.06], [(-0.175, 0.175), (0.77, 0.92)]
    upper = y + 0.72
    for row in (y, upper):
        strip(half, "p", row, 0.42, columns, gates, lvt_gate=0.175)
    for d0, d1 in gates:
        half.rect(POLY, d0, y + 0.42, d1, upper, mirror=d0 > 0)
    column(half, columns[1], y + 0.42, upper)
    half.centre(PSDM, -columns[1] - 0.27, y, columns[1] + 0.27, upper + 0.42)
    bar = upper + 0.42 + 0.13
    half.centre(POLY, -0.92, bar, 0.92, bar + 0.355)
    contact = upper + 0.74
    half.centre(LICON, -0.085, contact - 0.085, 0.085, contact + 0.085)
    half.centre(NPC, -0.185, contact - 0.185, 0.185, contact + 0.185)
    half.centre(LI, -0.085, contact - 0.165, 0.085, contact + 0.165)
    half.centre(MCON, -0.085, contact - 0.085, 0.085, contact + 0.085)
    stack(half.cell, AXIS, contact, MET1, MET2, landing=True)
    return contact


def draw():
    cell = gdstk.Cell("hl_sense_amp")
    half = Half(cell)

    # output stripe: one inverter a side, pads facing across the gap
    tap_bottom = 0.2
    vss_low = tap_row(half, "p", tap_bottom, [VSS_TRACK])
    on_top = tap_bottom + TAP_HEIGHT + 0.3 + 0.84
    out_n = half.pair("n", 1.0 - 0.36, on_top - 0.64, 0.64, 0.15, gate="top")
    op_bottom = on_top + GAP
    out_p = half.pair("p", 1.0 - 0.36, op_bottom, 0.42, 0.15, gate="bottom")
    column(half, out_n.sd[1], vss_low, on_top)
    half.rect(POLY, 1.0 - 0.135, on_top + 0.13, 1.0 + 0.135, op_bottom - 0.13)
    half.rect(LI, 1.0 - 0.165, on_top + 0.22, 1.0 + 0.165, op_bottom - 0.22)
    gap_low = on_top + 0.305

    # SAO on metal 2 from both drains to the lower edge
    half.stack(OUTPUT_TRACK, on_top - 0.3, LI, MET2)
    half.stack(OUTPUT_TRACK, op_bottom + 0.21, LI, MET2)
    half.rect(MET2, OUTPUT_TRACK - 0.13, 0, OUTPUT_TRACK + 0.13, op_bottom + 0.37)

    # well tap under the output pmos and the precharge row
    op_top = op_bottom + 0.42
    t1 = op_top + 0.3
    vdd_low = tap_row(half, "n", t1, [VDD_TRACK])
    column(half, out_p.sd[1], op_top - 0.42, vdd_low)
    half.rect(MET1, -AXIS, vdd_low - 0.16, 0, vdd_low + 0.16)
    for d in (0.6, 1.6, 2.4):
        half.mcon(d, vdd_low)

    # latch pmos with the buffer pmos on one diffusion, VDD shared
    # The same lvtn.3b spacing to the latch's low-vt implant sets the width of the shared VDD diffusion.
    row_l = t1 + TAP_HEIGHT + 0.3
    latch_p = half.pair("p", 0.21, row_l, 0.42, 0.35, gate=None)
    buffer_p = half.pair("p", 1.25, row_l, 0.42, 0.25, gate=None)
    half.rect(DIFF, 1.1, row_l, 1.3, row_l + 0.42)
    half.rect(LVTN, 0.315, row_l - 0.18, 1.025, row_l + 0.6)
    column(half, latch_p.sd[1], vdd_low, row_l)
    column(half, buffer_p.sd[0], vdd_low, row_l)

    # channel between the latch rows: buffer links low, latch gate contacts in the middle, crossing on
    # either side of them
    channel = row_l + 0.42
    buffer_link = channel + 0.32
    gate_contact = buffer_link + 0.34
    track_decide = gate_contact - 0.17
    track_decide_b = gate_contact + 0.17
    row_n = gate_contact + 0.275
    latch_gate = latch_p.gates[0]
    buffer_gate = buffer_p.gates[0]
    # the latch gate narrows in the channel, away from the drain column beside it
    link = 0.655
    half.rect(POLY, link, channel, latch_gate[1], row_n - 0.075)
    half.rect(POLY, latch_gate[0], row_n - 0.2, latch_gate[1], row_n - 0.075)
    half.rect(POLY, buffer_gate[0], channel, buffer_gate[1], row_n - 0.2)

    # latch nmos and buffer nmos
    latch_n = half.pair("n", 0.21, row_n, 2.0, 0.25, gate=None)
    buffer_n = half.pair("n", 1.3, row_n, 0.64, 0.15, gate=None)
    half.rect(POLY, buffer_n.gates[0][0], row_n - 0.2, buffer_n.gates[0][1], row_n)

    # latch gate contacts, one row for both sides
    inner = latch_p.sd[0]
    gate_x = 0.8
    half.rect(POLY, gate_x - 0.135, gate_contact - 0.165, gate_x + 0.135, gate_contact + 0.165)
    half.rect(LICON, gate_x - 0.085, gate_contact - 0.085, gate_x + 0.085, gate_contact + 0.085)
    half.rect(NPC, gate_x - 0.185, gate_contact - 0.185, gate_x + 0.185, gate_contact + 0.185)
    half.rect(LI, gate_x - 0.165, gate_contact - 0.085, gate_x + 0.165, gate_contact + 0.085)
    half.mcon(gate_x, gate_contact)
    half.rect(MET1, gate_x - 0.145, gate_contact - 0.115, gate_x + 0.145, gate_contact + 0.115)

    # the crossing: DECIDE on the track below the gate contacts to the left gate, DECIDE_B on the track
    # above to the right one
    # Both tracks step by the same height onto their gate contacts, and they are minimum width between
    # their pads, which lets them sit one local interconnect pitch apart.
    for start, end, y in ((inner, -gate_x, track_decide), (-inner, gate_x, track_decide_b)):
        half.mcon(start, y, mirror=False)
        half.centre(MET1, start - 0.145, y - 0.115, start + 0.145, y + 0.115)
        half.centre(MET1, min(start, end) - 0.07, y - 0.07, max(start, end) + 0.07, y + 0.07)
        half.centre(MET1, end - 0.07, min(y, gate_contact), end + 0.07, max(y, gate_contact))

    # each node to its own buffer gate in local interconnect
    pad_x = 1.45
    half.rect(POLY, pad_x - 0.135, buffer_link - 0.165, buffer_gate[0] + 0.05, buffer_link + 0.165)
    half.rect(LICON, pad_x - 0.085, buffer_link - 0.085, pad_x + 0.085, buffer_link + 0.085)
    half.rect(NPC, pad_x - 0.185, buffer_link - 0.185, pad_x + 0.185, buffer_link + 0.185)
    half.rect(LI, inner - 0.085, buffer_link - 0.085, pad_x + 0.165, buffer_link + 0.085)

    # DRIVE joins the buffer drains and drops on metal 2 to the output gate
    drive = buffer_p.sd[1]
    half.rect(LI, buffer_n.sd[1] - 0.085, channel - 0.1, drive + 0.085, row_n + 0.64)
    half.stack(drive, gate_contact, LI, MET2)
    half.rect(MET2, drive - 0.13, gap_low - 0.16, drive + 0.13, track_decide_b)
    half.stack(drive, gap_low, MET1, MET2)
    half.rect(MET1, 1.0 - 0.145, gap_low - 0.115, drive + 0.13, gap_low + 0.115)
    half.mcon(1.0, gap_low)

    # buffer nmos source to a substrate tap beside it
    substrate = (2.3, row_n, 3.2, row_n + TAP_HEIGHT)
    tap(cell, "p", AXIS + substrate[0], substrate[1], AXIS + substrate[2], substrate[3])
    tap(cell, "p", AXIS - substrate[2], substrate[1], AXIS - substrate[0], substrate[3])
    half.stack(VSS_TRACK, row_n + TAP_HEIGHT / 2, LI, MET2)
    source = buffer_n.sd[0]
    over = row_n + 0.64 + 0.35
    half.rect(LI, source - 0.085, row_n + 0.5, source + 0.085, over + 0.085)
    half.rect(LI, source - 0.085, over - 0.085, 2.5, over + 0.085)
    half.rect(LI, 2.33, row_n + 0.1, 2.5, over + 0.085)

    # precharge and equaliser rows in a well of their own above the latch
    latch_top = row_n + 2.0
    row_d = latch_top + 0.52
    row_x = row_d + 0.72
    release = release_rows(half, row_d)
    tap(cell, "n", AXIS + 1.5, row_x + 0.04, AXIS + 3.0, row_x + 0.38)
    tap(cell, "n", AXIS - 3.0, row_x + 0.04, AXIS - 1.5, row_x + 0.38)
    half.stack(VDD_TRACK, row_x + 0.21, LI, MET2)
    half.rect(LI, 1.06, row_x + 0.125, 1.6, row_x + 0.295)

    # DECIDE straight up its inner column from the latch pmos to the precharge row
    column(half, inner, row_l, row_d)

    # X on metal 1 from the latch nmos outer column over the DECIDE row
    x_outer = latch_n.sd[1]
    x_contact = row_x + 0.21
    half.mcon(x_outer, latch_top - 0.2)
    half.mcon(0.355, x_contact)
    half.rect(MET1, x_outer - 0.115, latch_top - 0.345, x_outer + 0.115, x_contact + 0.115)
    half.rect(MET1, 0.355 - 0.145, x_contact - 0.115, x_outer + 0.115, x_contact + 0.115)

    # input pair on one diffusion, gates contacted above towards the tail
    pair_y = row_x + 1.3
    input_pair = half.middle("n", pair_y, 3.0, 0.5, fingers=2, gate=None)
    x_jog = row_x + 1.05
    column(half, 0.355, row_x + 0.42, x_jog + 0.085)
    half.rect(LI, 0.355 - 0.085, x_jog - 0.085, input_pair.sd[2] + 0.085, x_jog + 0.085)
    column(half, input_pair.sd[2], x_jog - 0.085, pair_y)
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
    chain = [(-1.6, 0.42, 0.15, 0.42, 0.15, 1), (-0.55, 0.42, 0.15, 1.0, 0.25, 1),
             (0.5, 0.42, 0.15, 0.84, 0.15, 1), (1.6, 0.42, 0.15, 0.64, 0.25, 0)]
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
    half.centre(MET2, -0.13, release, 0.13, link_y)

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
    half.centre(PSDM, -2.195, row_l - 0.125, 2.195, row_l + 0.545)
    half.centre(NSDM, -2.145, row_n - 0.125, 2.145, row_n + 2.125)
    rect(cell, NSDM, 0, pair_y - 0.125, WIDTH, tail_top + 0.125)
    rect(cell, NSDM, 0, kn - 0.125, WIDTH, kn_top + 0.125)
    rect(cell, PSDM, 0, kp - 0.125, WIDTH, kp_top + 0.125)
    rect(cell, NWELL, 0, op_bottom - 0.18, WIDTH, row_l + 0.6)
    rect(cell, NWELL, 0, row_d - 0.18, WIDTH, row_x + 0.6)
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
    save("hl_sense_amp", [draw()[0]], sys.argv)
