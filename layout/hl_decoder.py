#!/usr/bin/env python3
"""Draw the 4-to-16 row decoder into build/gds/hl_decoder.gds (top cell hl_decoder)."""

import sys

import gdstk

from devices import (END_COLUMN, LI, MCON, MET1, MET2, MET3, NPC, NSDM, NWELL, PSDM, VIA, VIA2, cut, footprint,
                     label, mos, rect, save, snap, tap)
from hl_array import HEIGHT as ROW_PITCH

ROWS = 16

# row cell frame in um: VSS rail at y = 0, VDD rail at y = CELL, n devices below the middle, p devices above
CELL = 2 * ROW_PITCH
N_TOP = 0.99
P_BOTTOM = CELL - N_TOP
MIDDLE = CELL / 2

# metal 1 tracks and the gate landing, metal 3 tracks
T1, T2, TN, TP = 0.385, 0.82, 1.31, 1.85
T4, T5 = CELL - T2, CELL - T1
GATE = 1.65
R1, R2, R3 = 0.82, 1.65, 2.45

TRACK = 0.13
STRAP = 0.14
PITCH = 0.42
GAP = 1.14

# offset of a device that shares its neighbour's last source/drain column
SHARED = 2 * END_COLUMN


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


def m1(cell, x0, x1, y):
    rect(cell, MET1, x0 - 0.16, y - TRACK, x1 + 0.16, y + TRACK)


def m2(cell, x, y0, y1):
    rect(cell, MET2, x - STRAP, min(y0, y1) - 0.185, x + STRAP, max(y0, y1) + 0.185)


def m3(cell, x0, x1, y):
    rect(cell, MET3, x0 - 0.2, y - 0.165, x1 + 0.2, y + 0.165)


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


def pad(cell, x, y):
    cut(cell, MCON, x, y)
    rect(cell, MET1, x - TRACK, y - 0.17, x + TRACK, y + 0.17)


def land(cell, x, track, y=GATE):
    """A net on a metal 3 track dropped through metal 2 onto metal 1 at (x, y)."""
    cut(cell, VIA2, x, track)
    cut(cell, VIA, x, y)
    m2(cell, x, track, y)


def output(cell, x, low, high, track=None):
    """Drains on two metal 1 tracks joined through metal 2, optionally lifted onto a metal 3 track."""
    cut(cell, VIA, x, low)
    cut(cell, VIA, x, high)
    ends = [low, high] + ([track] if track is not None else [])
    m2(cell, x, min(ends), max(ends))
    if track is not None:
        cut(cell, VIA2, x, track)


def tap_gap(cell, x, strap=None):
    """P-tap on the VSS rail and n-tap on the VDD rail, both shared with the mirrored neighbours.

    Returns the two tap implants, which the cell's implant bands leave out.
    """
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


def row_cell():
    """One row: nor2 select, the two nand2 stages, WL driver, tail inverter, pull-up gate and RWLB drivers."""
    cell = gdstk.Cell("hl_decoder_row")
    taps = []
    lanes = {}
    straps = []

    # nor2 select: PLB and PHB, SEL out on R2
    taps += tap_gap(cell, GAP / 2)
    x = GAP
    psa = pmos(cell, x, 2, 0.25, 4)
    psb = pmos(cell, x + psa.width - SHARED, 2, 0.25, 4)
    nsa = nmos(cell, centre(psa) - footprint(0.15) / 2, 0.65, 0.15, 1)
    nsb = nmos(cell, centre(psb) - footprint(0.15) / 2, 0.65, 0.15, 1)
    supply(cell, psa, (1, 3), "p")
    supply(cell, nsa, (0,), "n")
    supply(cell, nsb, (1,), "n")
    m1(cell, *pins(cell, [(psa, 0), (psa, 2), (psa, 4), (psb, 2), (psb, 4)], T4), T4)
    select = psb.sd[3]
    left, _ = pins(cell, [(psb, 1), (psb, 3)], T5)
    m1(cell, left, select, T5)
    left, _ = pins(cell, [(nsa, 1), (nsb, 0)], T2)
    m1(cell, left, select, T2)
    output(cell, select, T2, T5, R2)
    jumper(cell, centre(psa))
    jumper(cell, centre(psb))
    pin_plb, pin_phb = centre(psa), centre(psb)

    # PLB enters on metal 1, PHB on metal 3 and then metal 2 over the PLB gate link
    m1(cell, 0.16, pin_plb, TN)
    rect(cell, MET2, 0, GATE - STRAP, pin_phb + 0.17, GATE + STRAP)
    cut(cell, VIA, pin_phb, GATE)
    cut(cell, VIA2, 0.2, GATE)
    m3(cell, 0, 0.5, GATE)
    x = psb.bbox[2] + 0.4

    # WL nand2: SEL and WLEN_W, WLB out on R3
    pwa = pmos(cell, x, 2.5, 0.15, 4)
    pwb = pmos(cell, x + pwa.width - SHARED, 2.5, 0.15, 4)
    nwb = nmos(cell, x, 3, 0.15, 4)
    nwa = nmos(cell, x + nwb.width - SHARED, 3, 0.15, 4)
    supply(cell, pwa, (0, 2, 4), "p")
    supply(cell, pwb, (2, 4), "p")
    supply(cell, nwb, (1, 3), "n")
    m1(cell, *pins(cell, [(nwb, 0), (nwb, 2), (nwb, 4), (nwa, 2), (nwa, 4)], T1), T1)
    word_bar = nwa.sd[3]
    m1(cell, *pins(cell, [(nwa, 1), (nwa, 3)], T2), T2)
    m1(cell, *pins(cell, [(pwa, 1), (pwa, 3), (pwb, 1), (pwb, 3)], T4), T4)
    output(cell, word_bar, T2, T4, R3)
    jumper(cell, centre(pwa))
    jumper(cell, centre(pwb))
    cut(cell, VIA2, centre(pwa), R2)
    cut(cell, VIA, centre(pwa), GATE)
    m2(cell, centre(pwa), GATE, GATE)
    lanes["WLEN_W"] = centre(pwb)
    x = pwb.bbox[2] + 0.27

    # read nand2: SEL and WLEN_R, RDB out on R1
    taps += tap_gap(cell, x + GAP / 2 - 0.27, "VDD")
    straps.append((x + GAP / 2 - 0.27, "VDD"))
    x += GAP - 0.27
    nrb = nmos(cell, x, 2, 0.15, 4)
    nra = nmos(cell, x + nrb.width - SHARED, 2, 0.15, 4)
    pra = pmos(cell, centre(nrb) - footprint(0.15, 2) / 2, 1.5, 0.15, 2)
    prb = pmos(cell, centre(nra) - footprint(0.15, 2) / 2, 1.5, 0.15, 2)
    supply(cell, pra, (0, 2), "p")
    supply(cell, prb, (0, 2), "p")
    supply(cell, nrb, (1, 3), "n")
    m1(cell, *pins(cell, [(nrb, 0), (nrb, 2), (nrb, 4), (nra, 2), (nra, 4)], T1), T1)
    read_bar = nra.sd[3]
    m1(cell, *pins(cell, [(nra, 1), (nra, 3)], T2), T2)
    left, _ = pins(cell, [(pra, 1), (prb, 1)], T4)
    m1(cell, left, read_bar, T4)
    output(cell, read_bar, T2, T4, R1)
    jumper(cell, centre(nrb))
    jumper(cell, centre(nra))
    cut(cell, VIA2, centre(nrb), R2)
    cut(cell, VIA, centre(nrb), GATE)
    m2(cell, centre(nrb), GATE, GATE)
    m3(cell, select, centre(nrb), R2)
    lanes["WLEN_R"] = centre(nra)
    x = nra.bbox[2] + 0.4

    # pull-up gate nand2: RDB and WDENB, PUG out on R2
    pua = pmos(cell, x, 1, 0.25, 2)
    pub = pmos(cell, x + pua.width - SHARED, 2, 0.25, 4)
    nub = nmos(cell, centre(pua) - footprint(0.15, 2) / 2, 1.5, 0.15, 2)
    nua = nmos(cell, centre(pub) - footprint(0.15, 2) / 2, 1.5, 0.15, 2)
    supply(cell, pua, (0, 2), "p")
    supply(cell, pub, (2, 4), "p")
    supply(cell, nub, (0, 2), "n")
    m1(cell, *pins(cell, [(nub, 1), (nua, 0), (nua, 2)], T1), T1)
    pull_gate = pub.sd[3]
    left, _ = pins(cell, [(nua, 1)], T2)
    m1(cell, left, pull_gate, T2)
    m1(cell, *pins(cell, [(pua, 1), (pub, 1), (pub, 3)], T4), T4)
    output(cell, pull_gate, T2, T4, R2)
    jumper(cell, centre(pua))
    jumper(cell, centre(pub))
    land(cell, centre(pua), R1)
    lanes["WDENB"] = centre(pub)
    x = max(pub.bbox[2], nua.bbox[2]) + 0.27

    # tail inverter: RDB in, TG out on TN
    taps += tap_gap(cell, x + GAP / 2 - 0.27, "VDD")
    straps.append((x + GAP / 2 - 0.27, "VDD"))
    x += GAP - 0.27
    ptg = pmos(cell, x, 6, 0.25, 8)
    ntg = nmos(cell, centre(ptg) - footprint(0.15, 8) / 2, 4, 0.15, 8)
    supply(cell, ptg, range(0, 9, 2), "p")
    supply(cell, ntg, range(0, 9, 2), "n")
    tail_gate = ptg.sd[8]
    left, _ = pins(cell, [(ptg, index) for index in range(1, 9, 2)], T4)
    m1(cell, left, tail_gate, T4)
    left, _ = pins(cell, [(ntg, index) for index in range(1, 9, 2)], T2)
    m1(cell, left, tail_gate, T2)
    output(cell, tail_gate, T2, T4)
    cut(cell, VIA, tail_gate, TN)
    jumper(cell, centre(ptg))
    land(cell, centre(ptg), R1)
    m3(cell, read_bar, centre(ptg), R1)
    x = ptg.bbox[2] + 0.27

    # RWLB pull-down in four parts between p-taps, with the pull-up, keeper and WL pull-up above it
    parts = []
    for part in range(4):
        net = "VSS" if part else "VDD"
        taps += tap_gap(cell, x + GAP / 2 - 0.27, net)
        straps.append((x + GAP / 2 - 0.27, net))
        x += GAP - 0.27
        parts.append(nmos(cell, x, 3.36, 0.5, 8))
        x = parts[-1].bbox[2] + 0.27
    for device in parts:
        supply(cell, device, range(0, 9, 2), "n")
        left, right = pins(cell, [(device, index) for index in range(1, 9, 2)], T2)
        m1(cell, left, right, T2)
        for index in range(1, 9, 2):
            cut(cell, VIA, device.sd[index], R1)
            cut(cell, VIA2, device.sd[index], R1)
            m2(cell, device.sd[index], R1, R1)
        cut(cell, MCON, centre(device), TN)
    m1(cell, tail_gate, centre(parts[-1]), TN)
    m3(cell, parts[0].sd[1], x, R1)


    # RWLB pull-up and keeper over the first part
    pup = pmos(cell, parts[0].bbox[0] + 0.1, 6, 0.15, 8)
    keeper = pmos(cell, pup.bbox[2] + 0.27, 0.42, 1, 1)
    supply(cell, pup, range(0, 9, 2), "p")
    supply(cell, keeper, (0,), "p")
    left, right = pins(cell, [(pup, index) for index in range(1, 9, 2)] + [(keeper, 1)], T4)
    m1(cell, left, right, T4)
    drop = parts[0].sd[5]
    cut(cell, VIA, drop, T4)
    m2(cell, drop, R1, T4)
    pad(cell, centre(pup), TP)
    land(cell, centre(pup), R2, TP)
    m3(cell, pull_gate, centre(pup), R2)

    # keeper gate to the VSS rail through metal 2, which passes the TG track on metal 1
    pad(cell, centre(keeper), TP)
    cut(cell, VIA, centre(keeper), TP)
    cut(cell, VIA, centre(keeper), 0)
    m2(cell, centre(keeper), 0, TP)
    rect(cell, MET1, centre(keeper) - 0.16, -TRACK, centre(keeper) + 0.16, TRACK)

    # WL pull-up in two parts over the middle of the pull-down
    pulls = [pmos(cell, device.bbox[0] + 1.0, 5, 0.25, 8) for device in parts[1:3]]
    for device in pulls:
        supply(cell, device, range(0, 9, 2), "p")
        pad(cell, centre(device), TP)
        land(cell, centre(device), R3, TP)

    # WL pull-down at the right edge; WL leaves on T2 in metal 1, RWLB on R1 in metal 3
    nwl = nmos(cell, x, 2, 0.15, 4)
    supply(cell, nwl, (0, 2, 4), "n")
    word = nwl.sd[3] + 0.3
    left, _ = pins(cell, [(nwl, 1), (nwl, 3)], T2)
    right_edge = nwl.bbox[2] + GAP
    m1(cell, left, right_edge - 0.16, T2)
    left, _ = pins(cell, [(device, index) for device in pulls for index in range(1, 9, 2)], T4)
    m1(cell, left, word, T4)
    output(cell, word, T2, T4)
    pad(cell, centre(nwl), TN)
    land(cell, centre(nwl), R3, TN)
    m3(cell, word_bar, centre(nwl), R3)
    taps += tap_gap(cell, nwl.bbox[2] + GAP / 2, "VSS")
    straps.append((nwl.bbox[2] + GAP / 2, "VSS"))
    m3(cell, x, right_edge - 0.2, R1)

    frame(cell, right_edge, taps)

    # lanes of the shared inputs cross every row on metal 2 above their own gates
    for x in lanes.values():
        rect(cell, MET2, x - STRAP, 0, x + STRAP, CELL)
        cut(cell, VIA, x, GATE)

    return cell, right_edge, lanes, straps


def frame(cell, right_edge, taps):
    """Rails, n-well, implants and the poly contact cut layer of a cell in the row frame."""
    rect(cell, MET1, 0, -0.115, right_edge, 0.115)
    rect(cell, MET1, 0, CELL - 0.115, right_edge, CELL + 0.115)
    rect(cell, NWELL, 0, MIDDLE, right_edge, CELL + 0.2)
    rect(cell, NPC, GAP, TN - 0.185, right_edge - GAP, TP + 0.185)
    cut_out = [gdstk.rectangle(corner[:2], corner[2:]) for corner in taps]
    for layer, y0, y1 in ((NSDM, 0, 1.12), (PSDM, CELL - 1.12, CELL)):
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
    pa = pmos(cell, x, 1, 0.25, 2)
    pb = pmos(cell, pa.bbox[2] + 0.3, 1, 0.25, 2)
    na = nmos(cell, centre(pa) - footprint(0.15, 2) / 2, 1, 0.15, 2)
    nb = nmos(cell, centre(pb) - footprint(0.15, 2) / 2, 1, 0.15, 2)
    supply(cell, pa, (0, 2), "p")
    supply(cell, pb, (0, 2), "p")
    supply(cell, nb, (1,), "n")
    m1(cell, *pins(cell, [(na, 0), (na, 2), (nb, 0), (nb, 2)], T1), T1)
    out = nb.sd[2] + 0.4
    left, _ = pins(cell, [(na, 1)], T2)
    m1(cell, left, out, T2)
    left, _ = pins(cell, [(pa, 1), (pb, 1)], T4)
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
    gates["AL"], outputs["ALB"], x = inverter(cell, x, (0.84, 0.25, 2), (0.42, 0.15, 1))
    gates["AH"], outputs["AHB"], x = inverter(cell, x + 0.3, (0.84, 0.25, 2), (0.42, 0.15, 1))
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
    gate, out, x = inverter(cell, GAP, (2, 0.25, 4), (3, 0.15, 4))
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
    top_edge = ROWS * ROW_PITCH
    fan = left + width
    right = fan + 0.45 + PITCH * (2 * ROWS - 1) + 0.75
    sources = []
    for index in range(ROWS):
        to_top = place(top, row, left, bottom + index * CELL, index % 2 == 1)
        low, high = f"PL{index % 4}B", f"PH{index // 4}B"
        _, y = to_top(0, TN)
        rect(top, MET1, lane[low] - 0.16, y - TRACK, left + 0.3, y + TRACK)
        cut(top, VIA, lane[low], y)
        _, y = to_top(0, GATE)
        m3(top, lane[high], left + 0.3, y)
        cut(top, VIA2, lane[high], y)
        sources.append(to_top(width, T2)[1])

    # fan-out to the array's rows: WL on metal 1 and RWLB on metal 3, each with one metal 2 jog, the
    # top row taking the columns closest to the rows
    for index in range(ROWS):
        source = sources[index]
        word = index * ROW_PITCH + (0.385 if index % 2 == 0 else ROW_PITCH - 0.385)
        ground = index * ROW_PITCH + ROW_PITCH / 2
        column = fan + 0.45 + PITCH * 2 * (ROWS - 1 - index)
        rect(top, MET1, fan - 0.1, source - TRACK, column + 0.16, source + TRACK)
        rect(top, MET1, column - 0.16, word - TRACK, right, word + TRACK)
        cut(top, VIA, column, source)
        cut(top, VIA, column, word)
        m2(top, column, source, word)
        column += PITCH
        rect(top, MET3, fan - 0.2, source - 0.165, column + 0.2, source + 0.165)
        rect(top, MET3, column - 0.2, ground - 0.165, right, ground + 0.165)
        if abs(ground - source) < 0.6:
            rect(top, MET3, column - 0.165, min(source, ground), column + 0.165, max(source, ground))
        else:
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
    inv_left = left + lanes["WDENB"] - inv_out
    place(top, inv, inv_left, band)
    low_left = inv_left + inv_width + 1.5
    high_left = low_left + pre_width + 1.5
    for name, origin in (("PL", low_left), ("PH", high_left)):
        place(top, pre, origin, band)
        for k in range(4):
            x = origin + outputs[f"PD{k}B"]
            y = channel[k]
            target = lane[f"{name}{k}B"]
            m2(top, x, band + CELL + 0.4, y)
            m2(top, target, y, top_edge)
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
    m2(top, left + lanes["WDENB"], band + CELL, bottom + CELL)
    m2(top, inv_left + inv_gate, base, band)
    label(top, MET2, "WDEN", inv_left + inv_gate, base)
    for name in ("WLEN_W", "WLEN_R"):
        m2(top, left + lanes[name], base, bottom + CELL)
        label(top, MET2, name, left + lanes[name], base)
    return library


if __name__ == "__main__":
    save("hl_decoder", decoder().cells, sys.argv)
