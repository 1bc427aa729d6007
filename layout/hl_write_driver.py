#!/usr/bin/env python3
"""Draw hl_write_driver (spice/hl_write_driver.sp) into build/gds/hl_write_driver.gds, one column pitch wide."""

import sys

import gdstk

from devices import (LI, MCON, MET1, MET2, MET3, NSDM, NWELL, POLY, PSDM, VIA, footprint, label, mos, poly_contact,
                     rect, save, stack, tap)

WIDTH = 6.82
AXIS = WIDTH / 2

# metal 2 tracks; BL and BLB sit where column 0 has its bitlines, the supplies where hl_sense_amp has them
BL_X = 1.225
BLB_X = 5.595
VSS_X = (0.23, 6.59)
VDD_X = (0.63, 6.19)
ONE_X = AXIS
ZERO_X = 4.24
UPBL_X = 4.4
UPBLB_X = 4.85

TAP_HEIGHT = 0.34
LINK = -0.2

# gate columns of a logic stripe: D inverter, NAND data input, NAND enable input, inverter, output gate
INVERTER_D, NAND_DATA, NAND_ENABLE, INVERTER, GATE = 0.7, 1.8, 2.9, 4.0, 5.4


def mcon(cell, x, y):
    rect(cell, MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)


def strip(cell, x, y0, y1):
    rect(cell, LI, x - 0.085, y0, x + 0.085, y1)


def tap_row(cell, kind, y, straps):
    tap(cell, kind, 0.2, y, WIDTH - 0.2, y + TAP_HEIGHT)
    middle = y + TAP_HEIGHT / 2
    for x in straps:
        strip(cell, x, middle - 0.085, middle + 0.085)
        mcon(cell, x, middle)
        stack(cell, x, middle, MET1, MET2)
    return middle


def bars(cell, device, rows, strap_x, supply_rows):
    """Metal 1 bars over the output device: the supply on even columns, the bitline on odd ones."""
    for y in supply_rows:
        for x in device.sd[::2]:
            mcon(cell, x, y)
        rect(cell, MET1, 0.1, y - 0.16, WIDTH - 0.1, y + 0.16)
        for x in strap_x:
            rect(cell, VIA, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    for y, bitline in rows:
        for x in device.sd[1::2]:
            mcon(cell, x, y)
        rect(cell, MET1, min(device.sd[1], bitline) - 0.16, y - 0.16, max(device.sd[-2], bitline) + 0.16, y + 0.16)
        rect(cell, VIA, bitline - 0.075, y - 0.075, bitline + 0.075, y + 0.075)


def gate_contact(cell, device, x, edge, sign):
    """Extra contact on the gate bar of an output device, dropped from metal 2."""
    y = edge + sign * 0.32
    if abs(x - (device.gates[0][0] + device.gates[-1][1]) / 2) > 0.4:
        poly_contact(cell, x, y)
    mcon(cell, x, y)
    stack(cell, x, y, MET1, MET2)
    return y


class Stripe:
    """One NAND, inverter and output gate path; nmos below the gap and pmos above, or mirrored in y."""

    def __init__(self, cell, base, sign):
        self.cell, self.base, self.sign = cell, base, sign

    def y(self, u):
        return self.base + self.sign * u

    def rect(self, layer, x0, u0, x1, u1):
        rect(self.cell, layer, x0, self.y(u0), x1, self.y(u1))

    def mcon(self, x, u):
        mcon(self.cell, x, self.y(u))

    def device(self, kind, centre, w, l, fingers=1):
        height = w / fingers
        length = footprint(l, fingers)
        near, far = (-0.5, -0.5 - height) if kind == "n" else (0.5, 0.5 + height)
        toward_gap = (kind == "n") == (self.sign > 0)
        device = mos(self.cell, kind, centre - length / 2, min(self.y(near), self.y(far)), w, l, fingers,
                     "top" if toward_gap else "bottom")
        return device

    def column(self, centre, nmos, pmos):
        n = self.device("n", centre, *nmos)
        p = self.device("p", centre, *pmos)
        join = max(0.135, (n.gates[-1][1] - n.gates[0][0]) / 2)
        self.rect(POLY, centre - join, -0.37, centre + join, 0.37)
        self.rect(LI, centre - 0.165, -0.28, centre + 0.165, 0.28)
        return n, p

    def land(self, centre, reach, start):
        """Metal 1 from a drain link at start onto the gate column at centre, through local interconnect."""
        self.rect(LI, centre - reach - 0.085, LINK - 0.085, centre, LINK + 0.085)
        self.mcon(centre - reach, LINK)
        self.rect(MET1, start, LINK - 0.115, centre - reach + 0.145, LINK + 0.115)

    def drain_link(self, x_n, x_p, far_n=-0.845, far_p=0.855):
        self.mcon(x_n, -0.7)
        self.mcon(x_p, 0.71)
        self.rect(MET1, min(x_n, x_p) - 0.115, far_n, max(x_n, x_p) + 0.115, far_p)
        return min(x_n, x_p) - 0.115

    def draw(self, data_inverter, n_tap, p_tap):
        cell = self.cell
        data_n, data_p = self.column(NAND_DATA, (1.0, 0.15), (1.0, 0.25))
        enable_n, enable_p = self.column(NAND_ENABLE, (1.0, 0.15), (1.0, 0.25))
        inverter_n, inverter_p = self.column(INVERTER, (1.5, 0.15), (3.0, 0.25))
        gate_n, gate_p = self.column(GATE, (3.0, 0.15, 2), (6.0, 0.25, 2))

        # sources to the taps
        for x in (data_n.sd[0], inverter_n.sd[0], gate_n.sd[0], gate_n.sd[2]):
            self.rect(LI, x - 0.085, -0.5, x + 0.085, n_tap)
        for x in (data_p.sd[0], enable_p.sd[0], inverter_p.sd[0], gate_p.sd[0], gate_p.sd[2]):
            self.rect(LI, x - 0.085, 0.5, x + 0.085, p_tap)

        # series node of the NAND under its nmos
        self.rect(LI, data_n.sd[1] - 0.085, -1.785, enable_n.sd[0] + 0.085, -1.5)
        self.rect(LI, data_n.sd[1] - 0.085, -1.785, data_n.sd[1] + 0.085, -1.0)
        self.rect(LI, enable_n.sd[0] - 0.085, -1.785, enable_n.sd[0] + 0.085, -1.0)

        # NAND output: both pmos drains and the upper nmos drain
        start = self.drain_link(enable_n.sd[1], enable_p.sd[1], far_p=1.395)
        self.mcon(enable_p.sd[1], 1.25)
        self.mcon(data_p.sd[1], 1.25)
        self.rect(MET1, data_p.sd[1] - 0.145, 1.135, enable_p.sd[1] + 0.115, 1.365)
        self.land(INVERTER, 0.35, start)

        # inverter output onto the output gate
        inverter_link = self.drain_link(inverter_n.sd[1], inverter_p.sd[1])
        self.land(GATE, 0.45, inverter_link)
        self.drain_link(gate_n.sd[1], gate_p.sd[1])

        if data_inverter:
            inverter_d_n, inverter_d_p = self.column(INVERTER_D, (0.42, 0.15), (0.84, 0.25))
            self.rect(LI, inverter_d_n.sd[0] - 0.085, -0.5, inverter_d_n.sd[0] + 0.085, n_tap)
            self.rect(LI, inverter_d_p.sd[0] - 0.085, 0.5, inverter_d_p.sd[0] + 0.085, p_tap)
            self.rect(LI, INVERTER_D, LINK - 0.085, NAND_DATA + 0.085, LINK + 0.085)
        return inverter_link


def draw():
    cell = gdstk.Cell("hl_write_driver")

    # nmos outputs, 10 fingers of 2 um, gates contacted towards the logic
    vss_low = tap_row(cell, "p", 0.2, VSS_X)
    pull_bl_y = 0.84
    pull_bl = mos(cell, "n", AXIS - 2.295, pull_bl_y, 20, 0.15, fingers=10, gate="top")
    bars(cell, pull_bl, [(pull_bl_y + 1.6, BL_X)], VSS_X, [pull_bl_y + 0.4])
    for x in pull_bl.sd[::2]:
        strip(cell, x, vss_low, pull_bl_y)
    zero_low = gate_contact(cell, pull_bl, ZERO_X, pull_bl_y + 2.0, 1)

    t1 = pull_bl_y + 2.0 + 0.65
    vss_t1 = tap_row(cell, "p", t1, VSS_X)
    pull_blb_y = t1 + TAP_HEIGHT + 0.3
    pull_blb = mos(cell, "n", AXIS - 2.295, pull_blb_y, 20, 0.15, fingers=10, gate="top")
    bars(cell, pull_blb, [(pull_blb_y + 1.6, BLB_X)], VSS_X, [pull_blb_y + 0.4])
    for x in pull_blb.sd[::2]:
        strip(cell, x, vss_t1, pull_blb_y)
    one_low = gate_contact(cell, pull_blb, ONE_X, pull_blb_y + 2.0, 1)

    # write-zero stripe above its substrate tap, write-one stripe mirrored above the shared well tap
    t2 = pull_blb_y + 2.0 + 0.65
    tap_row(cell, "p", t2, VSS_X)
    zero_base = t2 + TAP_HEIGHT + 2.3
    zero = Stripe(cell, zero_base, 1)
    zero_link = zero.draw(False, -2.47, 3.97)
    t3 = zero_base + 3.8
    tap_row(cell, "n", t3, VDD_X[1:])
    one_base = zero_base + 7.94
    one = Stripe(cell, one_base, -1)
    one_link = one.draw(True, -3.27, 3.97)
    t4 = one_base + 3.1
    tap_row(cell, "p", t4, VSS_X)

    # DB from the data inverter down to the write-zero NAND
    db_x = one.drain_link(0.915, 0.965)
    rect(cell, MET1, db_x, zero.y(LINK - 0.115), db_x + 0.28, one.y(-0.845))
    zero.land(NAND_DATA, 0.35, db_x)

    # ZERO down to the BL pull-down, ONE across the write-zero stripe to the BLB pull-down
    stack(cell, ZERO_X, zero.y(LINK), MET1, MET2)
    rect(cell, MET2, ZERO_X - 0.13, zero_low - 0.16, ZERO_X + 0.13, zero.y(LINK) + 0.16)
    one.rect(MET1, ONE_X - 0.145, -2.43, one_link + 0.23, -2.17)
    one.rect(MET1, one_link, -2.43, one_link + 0.23, -0.845)
    stack(cell, ONE_X, one.y(-2.3), MET1, MET2)
    rect(cell, MET2, ONE_X - 0.13, one_low - 0.16, ONE_X + 0.13, one.y(-2.3) + 0.16)

    # UPBL and UPBLB off the output gates towards the pmos outputs
    one.rect(MET1, GATE - 0.115, -3.03, GATE + 0.115, -0.845)
    one.rect(MET1, UPBL_X - 0.13, -3.03, GATE + 0.115, -2.77)
    stack(cell, UPBL_X, one.y(-2.9), MET1, MET2)
    zero.rect(MET1, GATE - 0.115, 0.855, GATE + 0.115, 3.78)
    zero.rect(MET1, UPBLB_X - 0.13, 3.52, GATE + 0.115, 3.78)
    stack(cell, UPBLB_X, zero.y(3.65), MET1, MET2)

    # WDEN and D from their metal 3 rails
    enable_x = NAND_ENABLE - 0.17
    for stripe, top in ((zero, MET3), (one, MET2)):
        stripe.rect(LI, enable_x - 0.085, LINK - 0.085, NAND_ENABLE, LINK + 0.085)
        stripe.mcon(enable_x, LINK)
        stack(cell, enable_x, stripe.y(LINK), MET1, top)
    rect(cell, MET2, enable_x - 0.13, zero.y(LINK), enable_x + 0.13, one.y(LINK))
    one.mcon(NAND_DATA, LINK)
    stack(cell, NAND_DATA, one.y(LINK), MET1, MET3)
    rect(cell, MET3, 0, zero.y(LINK) - 0.2, WIDTH, zero.y(LINK) + 0.2)
    rect(cell, MET3, 0, one.y(LINK) - 0.2, WIDTH, one.y(LINK) + 0.2)

    # pmos outputs, 12 fingers of 6 um, each between two well taps
    t4_well = t4 + TAP_HEIGHT + 0.4
    tap_row(cell, "n", t4_well, VDD_X)
    up_bl_y = t4_well + TAP_HEIGHT + 0.65
    up_bl = mos(cell, "p", AXIS - 2.725, up_bl_y, 72, 0.15, fingers=12, gate="bottom")
    bars(cell, up_bl, [(up_bl_y + 3.0, BL_X)], VDD_X, [up_bl_y + 1.2, up_bl_y + 4.8])
    upbl_high = gate_contact(cell, up_bl, UPBL_X, up_bl_y, -1)
    rect(cell, MET2, UPBL_X - 0.13, one.y(-2.9) - 0.16, UPBL_X + 0.13, upbl_high + 0.16)

    t5 = up_bl_y + 6.0 + 0.3
    vdd_t5 = tap_row(cell, "n", t5, VDD_X)
    for x in up_bl.sd[::2]:
        strip(cell, x, up_bl_y + 6.0, vdd_t5)
    up_blb_y = t5 + TAP_HEIGHT + 0.7
    up_blb = mos(cell, "p", AXIS - 2.725, up_blb_y, 72, 0.15, fingers=12, gate="bottom")
    bars(cell, up_blb, [(up_blb_y + 3.0, BLB_X)], VDD_X, [up_blb_y + 1.2, up_blb_y + 4.8])
    upblb_high = gate_contact(cell, up_blb, UPBLB_X, up_blb_y, -1)
    rect(cell, MET2, UPBLB_X - 0.13, zero.y(3.65) - 0.16, UPBLB_X + 0.13, upblb_high + 0.16)
    t6 = up_blb_y + 6.0 + 0.3
    vdd_t6 = tap_row(cell, "n", t6, VDD_X)
    for x in up_blb.sd[::2]:
        strip(cell, x, up_blb_y + 6.0, vdd_t6)
    top = t6 + TAP_HEIGHT + 0.8

    # supply straps and bitlines through the whole block
    for x in VSS_X + VDD_X + (BL_X, BLB_X):
        rect(cell, MET2, x - 0.13, 0, x + 0.13, top)

    # implants and wells over whole rows
    rect(cell, NSDM, 0, pull_bl_y - 0.125, WIDTH, pull_bl_y + 2.125)
    rect(cell, NSDM, 0, pull_blb_y - 0.125, WIDTH, pull_blb_y + 2.125)
    rect(cell, NSDM, 0, zero.y(-2.125), WIDTH, zero.y(-0.375))
    rect(cell, NSDM, 0, one.y(-0.375), WIDTH, one.y(-2.125))
    rect(cell, PSDM, 0, zero.y(0.375), WIDTH, zero.y(3.625))
    rect(cell, PSDM, 0, one.y(3.625), WIDTH, one.y(0.375))
    rect(cell, PSDM, 0, up_bl_y - 0.125, WIDTH, up_bl_y + 6.125)
    rect(cell, PSDM, 0, up_blb_y - 0.125, WIDTH, up_blb_y + 6.125)
    rect(cell, NWELL, 0, zero.y(0.32), WIDTH, one.y(0.32))
    rect(cell, NWELL, 0, t4_well - 0.25, WIDTH, t6 + TAP_HEIGHT + 0.25)

    # ports
    label(cell, MET2, "BL", BL_X, top - 0.2)
    label(cell, MET2, "BLB", BLB_X, top - 0.2)
    label(cell, MET3, "D", 0.3, one.y(LINK))
    label(cell, MET3, "WDEN", 0.3, zero.y(LINK))
    label(cell, MET2, "VDD", VDD_X[1], top - 0.2)
    label(cell, MET2, "VSS", VSS_X[1], top - 0.2)
    return cell, top


if __name__ == "__main__":
    save("hl_write_driver", [draw()[0]], sys.argv)
