#!/usr/bin/env python3
"""Draw the 4-to-16 row decoder into build/gds/hl_decoder.gds (top cell hl_decoder).

The row cell draws every device as one finger with its gates along the row, so that W runs along x: n strips
hang on the VSS rail and p strips on the VDD rail, each with its source row under the rail's metal 1, and a
vertical poly column beside a strip joins an n gate to the p gate of the same net and takes its contact. Left
to right: the nor2 select, the WL, read and pull-up gate nand2 stages, the tail inverter, the RWLB pull-down
under the keeper and RWLB pull-up, and the WL driver. The predecoders and the WDEN inverter keep vertical gates.
"""

import sys

import gdstk

from devices import (LI, MCON, MET1, MET2, MET3, NPC, NSDM, NWELL, PAD_LICON, POLY, PSDM, VIA, VIA2, cut, footprint,
                     label, mos, mos_x, poly_contact, rect, save, snap, tap)
from hl_array import HEIGHT as ROW_PITCH

ROWS = 16

# Every cell is drawn in the row frame in um: VSS rail at y = 0, VDD rail at y = CELL, n devices in the lower
# half and p devices in the upper half. Rows are mirrored in turn, so the rails are shared.
CELL = 2 * ROW_PITCH
MIDDLE = CELL / 2

TRACK = 0.13
STRAP = 0.14
PITCH = 0.42
GAP = 1.14

# --- row cell: every device one finger, its gates along the row (x), so W runs along x

# n strips rise from N_EDGE with their source row on the VSS rail's metal; p strips hang from P_EDGE
N_EDGE = 0.135
P_EDGE = CELL - N_EDGE
RAIL = 0.4
WELL_BOTTOM = 1.565
N_BAND, P_BAND = 1.4, 1.6

# gate contact levels on the poly columns, which also carry the metal 1 tracks of SEL, RDB and WL
LOW, HIGH = 1.3, 1.95
# metal 3 tracks along the row
R_PUG, R_RWLB, R_PHB, R_WLB = 0.55, 1.25, 1.95, 2.65

# a poly column's centre from a strip whose gate it carries (its contact clear of the diffusion), from a strip
# whose other gate ends beside it, and from the next column
BESIDE = 0.32
CLEAR = 0.415
COLUMNS = 0.6
# diffusion gap between two strips whose gates both end there
ENDS = 0.47


def nstrip(cell, x, w, gates):
    """n strip with its source row on the VSS rail, gates listed from the rail inward."""
    strip = mos_x(cell, "n", x, N_EDGE, w, [None, *gates, None], implant=False)
    for spot in strip.spots[::2]:
        cut(cell, MCON, spot, strip.rows[0])
    return strip


def pstrip(cell, x, w, gates):
    """p strip with its source row on the VDD rail, gates listed from the rail inward."""
    strip = mos_x(cell, "p", x, P_EDGE, w, [None, *gates, None], implant=False, downward=True)
    for spot in strip.spots[::2]:
        cut(cell, MCON, spot, strip.rows[0])
    return strip


def column(cell, x, y0, y1):
    """Vertical poly joining gates at x."""
    rect(cell, POLY, x - 0.075, y0, x + 0.075, y1)


def extend(cell, strip, index, x):
    """A strip's gate drawn on to x."""
    y0, y1 = strip.gates[index]
    rect(cell, POLY, min(x, strip.x0), y0, max(x, strip.x1), y1)


def li_bar(cell, x0, y0, x1, y1):
    """Local interconnect 0.17 um wide from (x0, y0) to (x1, y1), horizontal or vertical."""
    if abs(y1 - y0) < 1e-9:
        rect(cell, LI, min(x0, x1), y0 - 0.085, max(x0, x1), y0 + 0.085)
    else:
        rect(cell, LI, x0 - 0.085, min(y0, y1) - 0.085, x0 + 0.085, max(y0, y1) + 0.085)


def pad(cell, x, y):
    """Contact from local interconnect to a metal 1 pad."""
    cut(cell, MCON, x, y)
    rect(cell, MET1, x - TRACK, y - 0.17, x + TRACK, y + 0.17)


def lift(cell, x, y, to):
    """Local interconnect at (x, y) up to metal 2 there, and on metal 2 to a metal 3 track at y = to."""
    pad(cell, x, y)
    cut(cell, VIA, x, y)
    if to is None:
        m2(cell, x, y, y)
        return
    m2(cell, x, y, to)
    cut(cell, VIA2, x, to)


def m1(cell, x0, x1, y):
    rect(cell, MET1, x0 - 0.16, y - TRACK, x1 + 0.16, y + TRACK)


def track(cell, x0, x1, y):
    """Metal 1 track that carries contacts along its length."""
    rect(cell, MET1, min(x0, x1) - TRACK, y - 0.115, max(x0, x1) + TRACK, y + 0.115)


def m2(cell, x, y0, y1):
    rect(cell, MET2, x - STRAP, min(y0, y1) - 0.185, x + STRAP, max(y0, y1) + 0.185)


def m3(cell, x0, x1, y):
    rect(cell, MET3, x0 - 0.2, y - 0.165, x1 + 0.2, y + 0.165)


def row_taps(cell, x, kinds="pn", strap=None):
    """P-tap on the VSS rail and n-tap on the VDD rail, shared with the mirrored neighbours.

    Returns the tap implants, which the cell's implant bands leave out.
    """
    implants = []
    if "p" in kinds:
        tap(cell, "p", x - 0.3, -0.145, x + 0.3, 0.145)
        cut(cell, MCON, x, 0)
        implants.append((x - 0.425, -0.27, x + 0.425, 0.27))
    if "n" in kinds:
        tap(cell, "n", x - 0.3, CELL - 0.145, x + 0.3, CELL + 0.145)
        cut(cell, MCON, x, CELL)
        implants.append((x - 0.425, CELL - 0.27, x + 0.425, CELL + 0.27))
    if strap is not None:
        rail = 0 if strap == "VSS" else CELL
        rect(cell, MET2, x - STRAP, -0.16, x + STRAP, CELL + 0.16)
        cut(cell, VIA, x, rail)
    return implants


def row_frame(cell, right_edge, taps):
    """Rails, n-well and implant bands of the row cell."""
    rect(cell, MET1, 0, -0.14, right_edge, RAIL)
    rect(cell, MET1, 0, CELL - RAIL, right_edge, CELL + 0.14)
    rect(cell, NWELL, 0, WELL_BOTTOM, right_edge, CELL + 0.2)
    cut_out = [gdstk.rectangle(corner[:2], corner[2:]) for corner in taps]
    for layer, y0, y1 in ((NSDM, 0, N_BAND), (PSDM, P_BAND, CELL)):
        band = gdstk.rectangle((0.145, y0), (right_edge - 0.145, y1))
        cell.add(*gdstk.boolean(band, cut_out, "not", layer=layer[0], datatype=layer[1]))


def nand_group(cell, x, p_low, p_high, n_w, p_l):
    """nand2 with the left column on the p device at x and the lower n gate, the right column on the other pair.

    p_low and p_high are the widths of the p devices on the left and right columns, n_w the width of the series
    pair. The left gate is contacted on the metal 1 track at LOW and the right one lifted at HIGH to a lane on
    metal 2. Returns the two columns' xs, the pair and the two p strips.
    """
    left = x
    first = pstrip(cell, left + BESIDE, p_low, [p_l])
    second = pstrip(cell, first.x1 + ENDS, p_high, [p_l])
    right = second.x1 + BESIDE
    pair = nstrip(cell, snap((left + right - n_w) / 2), n_w, [0.15, 0.15])
    if pair.x0 < left + CLEAR or pair.x1 > right - CLEAR:
        raise ValueError("the series pair does not fit between its columns")
    column(cell, left, pair.gates[0][0], first.gates[0][1])
    extend(cell, pair, 0, left - 0.075)
    extend(cell, first, 0, left - 0.075)
    column(cell, right, pair.gates[1][0], second.gates[0][1])
    extend(cell, pair, 1, right + 0.075)
    extend(cell, second, 0, right + 0.075)

    # output: the p drains bridged over their gap, joined to the pair's drain in the gap's middle
    rect(cell, LI, first.li[0], first.rows[1] - 0.085, second.li[1], first.rows[1] + 0.085)
    out = snap((first.x1 + second.x0) / 2)
    li_bar(cell, out, pair.rows[1], out, first.rows[1])

    # inputs: the left gate on the LOW track, the right one up to its lane
    poly_contact(cell, left, LOW)
    pad(cell, left, LOW)
    poly_contact(cell, right, HIGH)
    lift(cell, right, HIGH, None)
    return left, right, out, pair, first, second


def row_cell():
    """One row: nor2 select, the three nand2 stages, tail inverter and the WL and RWLB drivers, one finger each."""
    cell = gdstk.Cell("hl_decoder_row")
    taps = []
    lanes = {}
    straps = []

    # nor2 select: PLB on the left column, PHB on the right one, SEL out on the metal 1 track at LOW
    x = GAP / 2
    taps += row_taps(cell, x, strap="VSS")
    straps.append((x, "VSS"))
    plb = snap(x + 0.155)
    nor = pstrip(cell, GAP, 1.2, [0.25, 0.25])
    nsa = nstrip(cell, GAP, 0.42, [0.15])
    nsb = nstrip(cell, snap(nsa.x1 + ENDS), 0.42, [0.15])
    # PHB's column keeps the place that a 2 um select gave it, so the rest of the row stays put
    phb = snap(GAP + 2 + CLEAR)
    column(cell, plb, nsa.gates[0][0], nor.gates[0][1])
    extend(cell, nor, 0, plb - 0.075)
    extend(cell, nsa, 0, plb - 0.075)
    column(cell, phb, nsb.gates[0][0], nor.gates[1][1])
    extend(cell, nor, 1, phb + 0.075)
    extend(cell, nsb, 0, phb + 0.075)
    poly_contact(cell, plb, LOW)
    pad(cell, plb, LOW)
    track(cell, 0, plb, LOW)
    poly_contact(cell, phb, HIGH)
    lift(cell, phb, HIGH, R_PHB)
    m3(cell, 0, phb, R_PHB)
    rect(cell, LI, nsa.li[0], nsa.rows[1] - 0.085, nsb.li[1], nsa.rows[1] + 0.085)
    select = snap((nor.x0 + nor.x1) / 2)
    li_bar(cell, select, nsa.rows[1], select, nor.rows[1])
    pad(cell, select, LOW)

    # taps with the VDD strap, clear of PHB's metal 2
    x = snap(phb + 0.445)
    taps += row_taps(cell, x, strap="VDD")
    straps.append((x, "VDD"))

    # WL nand2: SEL (lower n gate) and WLEN_W (upper n gate, arrives last), WLB up to metal 3
    _, wlen_w, word_bar, _, _, _ = nand_group(cell, snap(x + 0.3 + 0.27 - BESIDE), 2.5, 2.5, 3, 0.15)
    lanes["WLEN_W"] = wlen_w
    lift(cell, word_bar, 2.1, R_WLB)
    taps += row_taps(cell, snap(wlen_w + COLUMNS / 2))

    # read nand2: SEL and WLEN_R, RDB out on the metal 1 track at LOW
    sel_r, wlen_r, read_bar, _, _, _ = nand_group(cell, snap(wlen_w + COLUMNS), 1.5, 1.5, 2, 0.15)
    track(cell, select, sel_r, LOW)
    lanes["WLEN_R"] = wlen_r
    pad(cell, read_bar, LOW)
    taps += row_taps(cell, snap(wlen_r + COLUMNS / 2))

    # pull-up gate nand2: RDB and WDENB, PUG up to metal 3
    _, wdenb, pull_gate, _, _, _ = nand_group(cell, snap(wlen_r + COLUMNS), 1, 2, 1.5, 0.25)
    lanes["WDENB"] = wdenb
    lift(cell, pull_gate, 1.75, R_PUG)
    taps += row_taps(cell, snap(wdenb + COLUMNS / 2))

    # tail inverter: RDB in, TG out along the n drain row to the tail's gate
    rdb_t = snap(wdenb + COLUMNS)
    ptg = pstrip(cell, rdb_t + BESIDE, 3, [0.25])
    ntg = nstrip(cell, rdb_t + BESIDE, 2, [0.15])
    column(cell, rdb_t, ntg.gates[0][0], ptg.gates[0][1])
    extend(cell, ptg, 0, rdb_t - 0.075)
    extend(cell, ntg, 0, rdb_t - 0.075)
    poly_contact(cell, rdb_t, LOW)
    pad(cell, rdb_t, LOW)
    track(cell, read_bar, rdb_t, LOW)
    tail_gate = snap(ntg.li[1] - 0.085)
    li_bar(cell, tail_gate, ntg.rows[1], tail_gate, ptg.rows[1])
    # the tap, its strap and the devices to the right keep the places that a 6 um tail inverter gave
    # them, clear of the predecoders' straps below the rows
    x = snap(rdb_t + BESIDE + 4.57)
    taps += row_taps(cell, x, "p", strap="VSS")
    straps.append((x, "VSS"))

    # RWLB pull-down, one finger, TG on its gate at the left end
    left = snap(rdb_t + BESIDE + 6.27)
    tail = nstrip(cell, left, 6.72, [0.5])
    extend(cell, tail, 0, left - 0.455)
    tg_y = snap(sum(tail.gates[0]) / 2)
    poly_contact(cell, left - BESIDE, tg_y)
    rect(cell, LI, ntg.li[1] - 0.17, ntg.rows[1] - 0.085, left - BESIDE, ntg.rows[1] + 0.085)

    # keeper over the tail's left end, gate to the VSS rail through metal 2
    # (0.1 um below the p strips' edge, so that its gate's end keeps clear of the mirrored neighbour's)
    keeper = mos(cell, "p", left, P_EDGE - 0.1 - 0.42, 0.42, 1, 1, gate="bottom")
    li_bar(cell, keeper.sd[0], keeper.bottom, keeper.sd[0], CELL - 0.28)
    cut(cell, MCON, keeper.sd[0], CELL - 0.28)
    keeper_gate = snap((keeper.gates[0][0] + keeper.gates[0][1]) / 2)
    pad(cell, keeper_gate, keeper.pad[1] + 0.1)
    cut(cell, VIA, keeper_gate, keeper.pad[1] + 0.1)
    cut(cell, VIA, keeper_gate, 0)
    m2(cell, keeper_gate, 0, keeper.pad[1] + 0.1)
    rect(cell, MET1, keeper_gate - 0.16, -TRACK, keeper_gate + 0.16, TRACK)

    # RWLB pull-up, PUG from metal 3 onto a poly column at its left end
    pull = snap(keeper.bbox[2] + 0.075 + 0.075)
    pup = pstrip(cell, pull + 0.18, 6, [0.15])
    extend(cell, pup, 0, pull - 0.075)
    column(cell, pull, 1.65 - 0.165, pup.gates[0][1])
    poly_contact(cell, pull, 1.65)
    lift(cell, pull, 1.65, R_PUG)
    m3(cell, pull_gate, pull, R_PUG)

    # RWLB: keeper drain and pull-up drains over to the tail's drain row, out on metal 3
    rect(cell, LI, keeper.sd[1] - 0.085, pup.rows[1] - 0.085, keeper.sd[1] + 0.085, keeper.top)
    rect(cell, LI, keeper.sd[1] - 0.085, pup.rows[1] - 0.085, pup.li[1], pup.rows[1] + 0.085)
    ground = snap(pup.x0 + 1.0)
    li_bar(cell, ground, tail.rows[1], ground, pup.rows[1])
    exit_x = snap(tail.x1 - 0.3)
    pad(cell, exit_x, tail.rows[1])
    cut(cell, VIA, exit_x, tail.rows[1])
    m2(cell, exit_x, tail.rows[1], R_RWLB)
    cut(cell, VIA2, exit_x, R_RWLB)

    # WL driver: pull-up beside the RWLB pull-up past an n-tap, pull-down under its right end past a p-tap
    # beyond the RWLB pull-down, WLB on the right column
    taps += row_taps(cell, snap(pup.x1 + GAP / 2), "n")
    taps += row_taps(cell, snap(tail.x1 + GAP / 2), "p")
    pwl = pstrip(cell, pup.x1 + GAP, 12, [0.25])
    nwl = nstrip(cell, snap(pwl.x1 - 4.2), 4, [0.15])
    if nwl.x0 < tail.x1 + GAP:
        raise ValueError("the WL pull-down leaves no room for the p-tap beside the RWLB pull-down")
    word_gate = snap(pwl.x1 + BESIDE)
    column(cell, word_gate, nwl.gates[0][0], pwl.gates[0][1])
    extend(cell, pwl, 0, word_gate + 0.075)
    extend(cell, nwl, 0, word_gate + 0.075)
    poly_contact(cell, word_gate, HIGH)
    lift(cell, word_gate, HIGH, R_WLB)
    m3(cell, word_bar, word_gate, R_WLB)
    word = snap(nwl.li[1] - 0.085)
    li_bar(cell, word, nwl.rows[1], word, pwl.rows[1])
    pad(cell, word, LOW)

    # right edge: taps with the VDD strap; WL leaves on metal 1 at LOW, RWLB on metal 3
    x = snap(word_gate + 0.6)
    taps += row_taps(cell, x, strap="VDD")
    straps.append((x, "VDD"))
    right_edge = snap(x + GAP / 2)
    track(cell, word, right_edge - TRACK, LOW)
    m3(cell, exit_x, right_edge - 0.2, R_RWLB)

    row_frame(cell, right_edge, taps)

    # lanes of the shared inputs cross every row on metal 2 over their own columns
    for x in lanes.values():
        rect(cell, MET2, x - STRAP, 0, x + STRAP, CELL)

    return cell, right_edge, lanes, straps


# --- predecode and WDEN inverter: devices across the frame's middle, one finger each

N_TOP = 0.99
P_BOTTOM = CELL - N_TOP

# metal 1 tracks and the gate landing
T1, T2 = 0.385, 0.82
T4, T5 = CELL - T2, CELL - T1
TN, TP = snap(N_TOP + PAD_LICON), snap(P_BOTTOM - PAD_LICON)
GATE = 1.65


def nmos(cell, x, w, l, fingers):
    return mos(cell, "n", x, snap(N_TOP - w / fingers), w, l, fingers, gate="top")


def pmos(cell, x, w, l, fingers):
    return mos(cell, "p", x, P_BOTTOM, w, l, fingers, gate="bottom")


def centre(device):
    return snap((device.gates[0][0] + device.gates[-1][1]) / 2)


def contact(cell, device, index, y):
    x = device.sd[index]
    rect(cell, LI, x - 0.085, min(device.bottom, y - 0.085), x + 0.085, max(device.top, y + 0.085))
    cut(cell, MCON, x, y)


def supply(cell, device, indices, kind):
    for index in indices:
        contact(cell, device, index, 0 if kind == "n" else CELL)


def pins(cell, devices, y):
    """Contacts of (device, column) pairs at height y; returns the x extent of the columns."""
    xs = []
    for device, index in devices:
        contact(cell, device, index, y)
        xs.append(device.sd[index])
    return min(xs), max(xs)


def jumper(cell, x):
    """Metal 1 joining an n gate pad below the middle and a p gate pad above it."""
    cut(cell, MCON, x, TN)
    cut(cell, MCON, x, TP)
    rect(cell, MET1, x - TRACK, TN - 0.16, x + TRACK, TP + 0.16)


def tap_gap(cell, x, strap=None):
    """P-tap on the VSS rail and n-tap on the VDD rail, optionally with a metal 2 strap to one of them."""
    tap(cell, "p", x - 0.3, -0.145, x + 0.3, 0.145)
    tap(cell, "n", x - 0.3, CELL - 0.145, x + 0.3, CELL + 0.145)
    cut(cell, MCON, x, 0)
    cut(cell, MCON, x, CELL)
    if strap is not None:
        rail = 0 if strap == "VSS" else CELL
        rect(cell, MET2, x - STRAP, -0.16, x + STRAP, CELL + 0.16)
        rect(cell, MET1, x - 0.16, rail - TRACK, x + 0.16, rail + TRACK)
        cut(cell, VIA, x, rail)
    return [(x - 0.425, -0.27, x + 0.425, 0.27), (x - 0.425, CELL - 0.27, x + 0.425, CELL + 0.27)]


def frame(cell, right_edge, taps):
    """Rails, n-well, implants and the poly contact cut layer of a predecode or WDEN cell."""
    rect(cell, MET1, 0, -0.115, right_edge, 0.115)
    rect(cell, MET1, 0, CELL - 0.115, right_edge, CELL + 0.115)
    rect(cell, NWELL, 0, MIDDLE, right_edge, CELL + 0.2)
    rect(cell, NPC, GAP, TN - 0.185, right_edge - GAP, TP + 0.185)
    cut_out = [gdstk.rectangle(corner[:2], corner[2:]) for corner in taps]
    band_height = N_TOP + 0.14
    for layer, y0, y1 in ((NSDM, -0.14, band_height), (PSDM, CELL - band_height, CELL + 0.14)):
        band = gdstk.rectangle((GAP / 2, y0), (right_edge - GAP / 2, y1))
        cell.add(*gdstk.boolean(band, cut_out, "not", layer=layer[0], datatype=layer[1]))


def inverter(cell, x, p_size, n_size):
    """Inverter with the p device at x; returns the gate x, the output x and the next free x."""
    (pw, pl, pf), (nw, nl, nf) = p_size, n_size
    p = pmos(cell, x, pw, pl, pf)
    n = nmos(cell, centre(p) - footprint(nl, nf) / 2, nw, nl, nf)
    supply(cell, p, range(0, pf + 1, 2), "p")
    supply(cell, n, range(0, nf + 1, 2), "n")
    out = max(p.bbox[2], n.bbox[2]) + 0.1
    left, _ = pins(cell, [(p, index) for index in range(1, pf + 1, 2)], T4)
    m1(cell, left, out, T4)
    left, _ = pins(cell, [(n, index) for index in range(1, nf + 1, 2)], T2)
    m1(cell, left, out, T2)
    cut(cell, VIA, out, T2)
    cut(cell, VIA, out, T4)
    jumper(cell, centre(p))
    cut(cell, VIA, centre(p), GATE)
    return centre(p), out, out + 0.27


def nand(cell, x):
    """Predecode nand2, a input on the left gate; returns the gate xs, the output x and the next free x."""
    pa = pmos(cell, x, 0.42, 0.25, 1)
    pb = pmos(cell, pa.bbox[2] + 0.3, 0.42, 0.25, 1)
    na = nmos(cell, centre(pa) - footprint(0.15) / 2, 0.5, 0.15, 1)
    nb = nmos(cell, centre(pb) - footprint(0.15) / 2, 0.5, 0.15, 1)
    supply(cell, pa, (0,), "p")
    supply(cell, pb, (1,), "p")
    supply(cell, nb, (1,), "n")
    m1(cell, *pins(cell, [(na, 1), (nb, 0)], T1), T1)
    out = nb.sd[1] + 0.4
    left, _ = pins(cell, [(na, 0)], T2)
    m1(cell, left, out, T2)
    left, _ = pins(cell, [(pa, 1), (pb, 0)], T4)
    m1(cell, left, out, T4)
    cut(cell, VIA, out, T2)
    cut(cell, VIA, out, T4)
    for device in (pa, pb):
        jumper(cell, centre(device))
        cut(cell, VIA, centre(device), GATE)
    return (centre(pa), centre(pb)), out, max(pb.bbox[2], out + 0.14) + 0.27


def predecode():
    """Two address inverters and four nand2 gates; inputs drop to metal 2 below, outputs rise on metal 2 above."""
    cell = gdstk.Cell("hl_decoder_predecode")
    taps = tap_gap(cell, GAP / 2, "VSS")
    straps = [(GAP / 2, "VSS")]
    x = GAP
    gates = {}
    outputs = {}
    gates["AL"], outputs["ALB"], x = inverter(cell, x, (0.42, 0.25, 1), (0.42, 0.15, 1))
    gates["AH"], outputs["AHB"], x = inverter(cell, x + 0.3, (0.42, 0.25, 1), (0.42, 0.15, 1))
    inputs = {0: ("ALB", "AHB"), 1: ("AL", "AHB"), 2: ("ALB", "AH"), 3: ("AL", "AH")}
    for k in range(4):
        if k == 2:
            taps += tap_gap(cell, x + GAP / 2 - 0.27, "VDD")
            straps.append((x + GAP / 2 - 0.27, "VDD"))
            x += GAP - 0.27
        (a, b), outputs[f"PD{k}B"], x = nand(cell, x + 0.3)
        gates[f"{inputs[k][0]}:{k}"] = a
        gates[f"{inputs[k][1]}:{k}"] = b
    taps += tap_gap(cell, x + GAP / 2 - 0.27, "VSS")
    straps.append((x + GAP / 2 - 0.27, "VSS"))
    right_edge = x + GAP - 0.27
    frame(cell, right_edge, taps)

    # address lines below the cell on metal 3, one metal 2 drop to each gate
    tracks = {name: -0.9 - 0.65 * index for index, name in enumerate(("AL", "ALB", "AH", "AHB"))}
    for name, y in tracks.items():
        m3(cell, 0.2, right_edge - 0.2, y)
    for key, x in gates.items():
        y = tracks[key.split(":")[0]]
        cut(cell, VIA2, x, y)
        m2(cell, x, y, GATE)
    for name in ("ALB", "AHB"):
        cut(cell, VIA2, outputs[name], tracks[name])
        m2(cell, outputs[name], tracks[name], T4)
    for k in range(4):
        m2(cell, outputs[f"PD{k}B"], T2, CELL + 0.4)
    return cell, right_edge, tracks, outputs, straps


def wden():
    """The WDEN inverter for all rows, in the row frame."""
    cell = gdstk.Cell("hl_decoder_wden")
    taps = tap_gap(cell, GAP / 2, "VSS")
    n_size = (3, 0.15, 3)
    # the p device sits over the middle of the wider n device, clear of the tap on the left
    start = GAP + 0.12 + max(0, (footprint(n_size[1], n_size[2]) - footprint(0.25, 2)) / 2)
    gate, out, x = inverter(cell, snap(start), (2, 0.25, 2), n_size)
    taps += tap_gap(cell, x + GAP / 2 - 0.27, "VDD")
    right_edge = x + GAP - 0.27
    frame(cell, right_edge, taps)
    m2(cell, out, T2, CELL + 0.4)
    m2(cell, gate, -0.6, GATE)
    straps = [(GAP / 2, "VSS"), (x + GAP / 2 - 0.27, "VDD")]
    return cell, right_edge, gate, out, straps


def place(top, cell, x, y, mirror=False):
    """Reference with the cell's frame origin at (x, y), or its top edge there when mirrored."""
    top.add(gdstk.Reference(cell, (x, y + CELL) if mirror else (x, y), x_reflection=mirror))

    def to_top(local_x, local_y):
        return snap(x + local_x), snap(y + (CELL - local_y if mirror else local_y))
    return to_top


def decoder():
    library = gdstk.Library("hl_decoder", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("hl_decoder")
    row, width, lanes, row_straps = row_cell()
    pre, pre_width, tracks, outputs, pre_straps = predecode()
    inv, inv_width, inv_gate, inv_out, inv_straps = wden()
    library.add(row, pre, inv, top)

    # address lanes on the left, rows stacked at twice the array pitch, their top row level with the array's
    lane = {f"PL{k}B": 0.45 + PITCH * k for k in range(4)}
    lane.update({f"PH{k}B": 0.45 + PITCH * (4 + k) for k in range(4)})
    left = 0.45 + PITCH * 7 + 0.6
    bottom = ROWS * ROW_PITCH - ROWS * CELL
    fan = left + width
    right = fan + 0.45 + PITCH * (2 * ROWS - 1) + 0.75
    words, grounds = [], []
    for index in range(ROWS):
        to_top = place(top, row, left, bottom + index * CELL, index % 2 == 1)
        low, high = f"PL{index % 4}B", f"PH{index // 4}B"
        _, y = to_top(0, LOW)
        rect(top, MET1, lane[low] - 0.16, y - TRACK, left + 0.3, y + TRACK)
        cut(top, VIA, lane[low], y)
        _, y = to_top(0, R_PHB)
        m3(top, lane[high], left + 0.3, y)
        cut(top, VIA2, lane[high], y)
        words.append(to_top(width, LOW)[1])
        grounds.append(to_top(width, R_RWLB)[1])

    # fan-out to the array's rows: WL on metal 1 and RWLB on metal 3, each with one metal 2 jog, the
    # top row taking the columns closest to the rows
    for index in range(ROWS):
        word = index * ROW_PITCH + (0.385 if index % 2 == 0 else ROW_PITCH - 0.385)
        ground = index * ROW_PITCH + ROW_PITCH / 2
        column = fan + 0.45 + PITCH * 2 * (ROWS - 1 - index)
        source = words[index]
        rect(top, MET1, fan - 0.1, source - TRACK, column + 0.16, source + TRACK)
        rect(top, MET1, column - 0.16, word - TRACK, right, word + TRACK)
        cut(top, VIA, column, source)
        cut(top, VIA, column, word)
        m2(top, column, source, word)
        column += PITCH
        source = grounds[index]
        if abs(ground - source) < 0.8:
            rect(top, MET3, fan - 0.2, source - 0.165, column + 0.165, source + 0.165)
            rect(top, MET3, column - 0.165, ground - 0.165, right, ground + 0.165)
            rect(top, MET3, column - 0.165, min(source, ground), column + 0.165, max(source, ground))
        else:
            rect(top, MET3, fan - 0.2, source - 0.165, column + 0.2, source + 0.165)
            rect(top, MET3, column - 0.2, ground - 0.165, right, ground + 0.165)
            cut(top, VIA2, column, source)
            cut(top, VIA2, column, ground)
            m2(top, column, source, ground)
        label(top, MET1, f"WL{index}", right - 0.1, word)
        label(top, MET3, f"RWLB{index}", right - 0.2, ground)

    # supply straps under the rows
    ground_strap, supply_strap = bottom - 0.7, bottom - 1.6
    rect(top, MET3, 0, ground_strap - 0.3, right, ground_strap + 0.3)
    rect(top, MET3, 0, supply_strap - 0.3, right, supply_strap + 0.3)
    label(top, MET3, "VSS", 0.3, ground_strap)
    label(top, MET3, "VDD", 0.3, supply_strap)
    for x, net in row_straps:
        y = ground_strap if net == "VSS" else supply_strap
        rect(top, MET2, left + x - STRAP, y - 0.185, left + x + STRAP, bottom)
        cut(top, VIA2, left + x, y)

    # predecoders and the WDEN inverter in one band below, outputs to the lanes through a channel
    channel = [bottom - 2.5 - 0.65 * k for k in range(4)]
    band = channel[-1] - 0.9 - CELL
    # the inverter's output sits under the WDENB lane where the WLEN_R lane leaves room, else it is
    # joined to the lane by metal 1 above the band
    inv_left = max(left + lanes["WDENB"] - inv_out, left + lanes["WLEN_R"] + 0.45)
    place(top, inv, inv_left, band)
    joint = band + CELL + 0.4
    if inv_left + inv_out != left + lanes["WDENB"]:
        m1(top, left + lanes["WDENB"], inv_left + inv_out, joint)
        cut(top, VIA, left + lanes["WDENB"], joint)
        cut(top, VIA, inv_left + inv_out, joint)
    low_left = inv_left + inv_width + 1.5
    high_left = low_left + pre_width + 1.5
    for name, origin in (("PL", low_left), ("PH", high_left)):
        place(top, pre, origin, band)
        for k in range(4):
            # PL on metal 3 at the channel's tracks, PH on metal 1 halfway between them
            x = origin + outputs[f"PD{k}B"]
            y = channel[k] if name == "PL" else channel[k] + 0.325
            target = lane[f"{name}{k}B"]
            m2(top, x, band + CELL + 0.4, y)
            # each lane stops at the last row it serves
            last = k + 4 * (ROWS // 4 - 1) if name == "PL" else 4 * k + 3
            m2(top, target, y, bottom + (last + 1) * CELL)
            if name == "PL":
                m3(top, target, x, y)
                cut(top, VIA2, x, y)
                cut(top, VIA2, target, y)
            else:
                rect(top, MET1, target - 0.16, y - TRACK, x + 0.16, y + TRACK)
                cut(top, VIA, x, y)
                cut(top, VIA, target, y)
        ports = ("A0", "A1") if name == "PL" else ("A2", "A3")
        label(top, MET3, ports[0], origin + 0.3, band + tracks["AL"])
        label(top, MET3, ports[1], origin + 0.3, band + tracks["AH"])
    for origin, straps in ((inv_left, inv_straps), (low_left, pre_straps), (high_left, pre_straps)):
        for x, net in straps:
            y = ground_strap if net == "VSS" else supply_strap
            rect(top, MET2, origin + x - STRAP, band + CELL, origin + x + STRAP, y + 0.185)
            cut(top, VIA2, origin + x, y)

    # shared inputs: WDEN into the inverter, whose output meets the WDENB lane; the enables run down to the edge
    base = band - 3.6
    m2(top, left + lanes["WDENB"], joint, bottom + CELL)
    m2(top, inv_left + inv_gate, base, band)
    label(top, MET2, "WDEN", inv_left + inv_gate, base)
    for name in ("WLEN_W", "WLEN_R"):
        m2(top, left + lanes[name], base, bottom + CELL)
        label(top, MET2, name, left + lanes[name], base)
    return library


if __name__ == "__main__":
    save("hl_decoder", decoder().cells, sys.argv)
