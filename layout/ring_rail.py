"""Layout of the ring on the regulated rail (circuits/ring_rail.spice) for SKY130, written as GDS.

usage: ring_rail.py OUT.gds
"""

import argparse

import klayout.db as db

from ring import (CAPM, COMB_H, DBU, MET1, MET2, MET3, MET4, NSDM, NWELL, PSDM, VIA3, Cell, comb,
                  mos, taps)

LVTN = (125, 44)

# stage pitch and vertical plan (um)
PITCH = 15.2
NBIAS_Y = 0.0
VSS_Y = (0.6, 1.2)
XNS_Y = 1.8
NV_Y = 14.1
TOP_Y = 18.75
XPI_Y = 29.2
PV_Y = 33.75
XPS_Y = 34.4
VREG_Y = (42.2, 42.8)
PBIAS_Y = 43.1
NWELL_Y = (26.75, 43.0)
LINE_W = 0.2

# channel lines; each node track lies between two quiet lines
CHANNEL_VSS_Y = (19.9, 20.3)
BANK_Y = {"bank%d" % j: 20.55 + 0.5 * (j - 1) for j in range(1, 8)}
TRACK_Y = {"n1": 24.25, "n2": 25.65, "n3": 27.05}
SHIELD_Y = {"vss": 24.95, "vreg": 26.35}
CHANNEL_VREG_Y = (27.75, 28.15)
SLOT_Y = 21.25
O3_Y = 30.75

# stage columns. the in line lies right of the out line, which shortens the wrap-around track
# and so the common length of all three
O_X = 0.3
INV_X = 0.55
OUT_X = 2.105
XNI_X = 2.85
IN_X = 4.405
XPI_X = 2.45
XPJ_X = 4.79
XNS_X = 1.3
XPS_X = 0.4
SWITCH_X = 5.455
SWITCH_PITCH = 2.0
LANE_X = (9.4, 11.8)
LANE_LINE_X = (10.5, 12.5)

# unit side and switch width by band line
UNITS = {"bank1": (3.1, 0.8), "bank2": (3.55, 1.05), "bank3": (4.05, 1.37), "bank4": (4.7, 1.84),
         "bank5": (5.45, 2.48), "bank6": (6.3, 3.31), "bank7": (7.3, 4.44)}

# bank rows from the top, and switch places in the top row or in the lane beside the nmos
# starving device
ROWS = [["bank3", "bank2", "bank1"], ["bank6", "bank5"], ["bank7", "bank4"]]
SWITCHES = {"bank3": ("row", 0), "bank6": ("row", 1), "bank2": ("row", 2), "bank5": ("row", 3),
            "bank1": ("row", 4), "bank7": ("lane", 0), "bank4": ("lane", 1)}

# plates keep 1.2 um apart. each carries its via2 in a 0.5 um rim above the unit, since magic
# grows the cut and keeps it 0.1 um from capm
BANK_X = 1.55
BANK_TOP = 19.75
PLATE_RIM = 0.14
CONTACT_RIM = 0.5
PLATE_GAP = 1.2
VIA3_PITCH = 0.8

RING_RIGHT = 3 * PITCH - 0.5
RESTORER_X = 3 * PITCH + 1.2


def lvt(cell, x, y, length, w):
    cell.rect(LVTN, x - 0.18, y - 0.18, x + length + 0.18, y + w + 0.18)


def rows():
    """Each bank row's top edge and its plates as (line, left edge)."""
    placed = []
    top = BANK_TOP
    for row in ROWS:
        x = BANK_X
        plates = []
        for line in row:
            plates.append((line, x))
            x += UNITS[line][0] + 2 * PLATE_RIM + PLATE_GAP
        placed.append((top, plates))
        top -= max(UNITS[line][0] for line in row) + PLATE_RIM + CONTACT_RIM + PLATE_GAP
    return placed


def unit(cell, x, top, side):
    """A MIM unit on its own plate, with one row of top-plate contacts along its upper edge.

    Returns the contact row's height and its first and last contact. Magic charges each capm
    contact about 0.07 fF to the bottom plate, so a unit has one row rather than a full array.
    """
    cell.rect(MET3, x, top - side - PLATE_RIM - CONTACT_RIM, x + side + 2 * PLATE_RIM, top)
    left, upper = x + PLATE_RIM, top - CONTACT_RIM
    cell.rect(CAPM, left, upper - side, left + side, upper)
    count = int((side - 0.48) / VIA3_PITCH) + 1
    start = left + (side - (count - 1) * VIA3_PITCH) / 2
    y = upper - 0.24
    for i in range(count):
        cell.square(VIA3, start + i * VIA3_PITCH, y, 0.2)
    return y, start, start + (count - 1) * VIA3_PITCH


def bank(cell, x, node_x):
    """The stage's seven units and the met4 comb that joins their top plates to the node.

    Returns each band line's plate edges and contact height.
    """
    contacts = {}
    lowest = None
    for top, plates in rows():
        first = last = None
        for line, left in plates:
            y, start, end = unit(cell, x + left, top, UNITS[line][0])
            first = start if first is None else first
            last = end
            contacts[line] = (x + left, x + left + UNITS[line][0] + 2 * PLATE_RIM,
                              top - 0.25)
        cell.hwire(MET4, first, last, y, 0.4)
        lowest = y
    cell.rect(MET4, node_x - 0.25, lowest - 0.2, node_x + 0.25, SLOT_Y + 0.2)
    return contacts


def switch(cell, x, y0, w, line, contact, lane_line=None):
    """A band switch: drain to its plate's rim, source to vss, gate to its band line.

    The rim lies above the switch, or below it for the units of the middle row.
    """
    left, right, rim_y = contact
    below = rim_y < y0
    lane = lane_line is not None
    drain_to = y0 - 0.25 if below else rim_y
    vss_to = sum(VSS_Y) / 2 if lane else sum(CHANNEL_VSS_Y) / 2
    strips, pad = mos(cell, x, y0, w, 0.15, 1, "top", "left", drain_to, vss_to)
    drain = strips[0]

    # drain to the plate
    if below:
        cell.via1(drain, drain_to)
        cell.vwire(MET2, drain, rim_y, drain_to, LINE_W)
        cell.via2(drain, rim_y)
    elif left + 0.25 <= drain <= right - 0.25:
        cell.via1(drain, rim_y)
        cell.via2(drain, rim_y)
    else:
        cell.via1(drain, rim_y)
        cell.hwire(MET2, right - 0.25, drain, rim_y, LINE_W)
        cell.via2(right - 0.25, rim_y)

    # gate to its band line
    cell.via1(pad[0], pad[1])
    up_x = pad[0]
    if lane:
        cell.hwire(MET2, pad[0], lane_line, pad[1], LINE_W)
        up_x = lane_line
    line_y = BANK_Y[line] + LINE_W / 2
    cell.vwire(MET2, up_x, pad[1], line_y, LINE_W)
    cell.via1(up_x, line_y)


def stage(cell, x, node, previous, index, output):
    """One starved stage with its bank, its switches and its dummy or output inverter."""
    out_x, in_x = x + OUT_X, x + IN_X
    channel_vss = sum(CHANNEL_VSS_Y) / 2
    channel_vreg = sum(CHANNEL_VREG_Y) / 2

    # nmos starving device
    ns_strips, pad = mos(cell, x + XNS_X, XNS_Y, 12.0, 0.3, 12, "bottom", "right",
                         sum(VSS_Y) / 2, NV_Y + 0.1)
    cell.via1(pad[0], pad[1])
    cell.vwire(MET2, pad[0], NBIAS_Y + 0.15, pad[1], LINE_W)
    cell.via1(pad[0], NBIAS_Y + 0.15)

    # input and inverter nmos
    ni_strips, ni_pad = mos(cell, x + XNI_X, TOP_Y - 4.0, 4.0, 0.15, 2, "top", "right",
                            NV_Y + 0.2, TOP_Y + 0.5)
    lvt(cell, x + XNI_X, TOP_Y - 4.0, 1.17, 4.0)
    bn_strips, bn_pad = mos(cell, x + INV_X, TOP_Y - 0.75, 0.75, 0.15, 2, "top", "right",
                            channel_vss, TOP_Y + 0.7)
    comb(cell, sorted(ns_strips[1::2] + ni_strips[0::2]), NV_Y)
    cell.rect(MET1, out_x - 0.16, TOP_Y + 0.4, ni_strips[1] + 0.13, TOP_Y + 0.74)

    # input pair and inverter pmos; the pair shares one gate pad
    pi_strips, pi_pad = mos(cell, x + XPI_X, XPI_Y, 3.5, 0.35, 2, "bottom", "right",
                            PV_Y + 0.2, XPI_Y - 0.8)
    lvt(cell, x + XPI_X, XPI_Y, 1.57, 3.5)
    pj_strips, _ = mos(cell, x + XPJ_X, XPI_Y, 4.25, 0.15, 4, "bottom", "left",
                       PV_Y + 0.2, XPI_Y - 0.8)
    bp_strips, bp_pad = mos(cell, x + INV_X, XPI_Y, 1.5, 0.15, 2, "bottom", "right",
                            channel_vreg, XPI_Y - 0.78)
    cell.rect(MET1, out_x - 0.16, XPI_Y - 0.89, pj_strips[3] + 0.13, XPI_Y - 0.55)
    cell.rect(MET1, out_x - 0.16, XPI_Y - 0.89, out_x + 0.16, bp_pad[1])

    # pmos starving device
    ps_strips, pad = mos(cell, x + XPS_X, XPS_Y, 7.2, 0.35, 20, "top", "right",
                         sum(VREG_Y) / 2, PV_Y + 0.1)
    lvt(cell, x + XPS_X, XPS_Y, 13.09, 7.2)
    cell.via1(pad[0], pad[1])
    cell.vwire(MET2, pad[0], pad[1], PBIAS_Y + 0.15, LINE_W)
    cell.via1(pad[0], PBIAS_Y + 0.15)
    comb(cell, sorted(ps_strips[1::2] + pi_strips[0::2] + pj_strips[0::2]), PV_Y)

    # node line and bank contact
    cell.vwire(MET2, out_x, bn_pad[1], bp_pad[1], LINE_W)
    cell.via1(out_x, bn_pad[1])
    cell.via1(out_x, bp_pad[1])
    cell.via1(out_x, TRACK_Y[node] + LINE_W / 2)
    cell.via2(out_x, SLOT_Y)
    cell.via3(out_x, SLOT_Y)
    cell.label(MET2, out_x, TOP_Y + 1.3, node)

    # input line
    cell.vwire(MET2, in_x, ni_pad[1], pi_pad[1], LINE_W)
    cell.via1(in_x, ni_pad[1])
    cell.via1(in_x, pi_pad[1])
    cell.via1(in_x, TRACK_Y[previous] + LINE_W / 2)

    # inverter output, 1.8 um from the node line
    o_x = x + O_X
    o_low, o_high = TOP_Y + 0.62, XPI_Y - 0.7
    cell.via1(bn_strips[1], o_low)
    cell.via1(bp_strips[1], o_high)
    cell.hwire(MET2, o_x, bn_strips[1], o_low, LINE_W)
    cell.hwire(MET2, o_x, bp_strips[1], o_high, LINE_W)
    o_top = O3_Y if output else o_high
    cell.vwire(MET2, o_x, o_low, o_top, LINE_W)
    cell.label(MET2, o_x, TOP_Y + 1.3, "o%d" % index)
    cell.label(MET1, x + XNS_X + 1.0, NV_Y + COMB_H / 2, "nv%d" % index)
    cell.label(MET1, x + XPS_X + 1.0, PV_Y + COMB_H / 2, "pv%d" % index)

    # bank and switches
    contacts = bank(cell, x, out_x)
    for line, (place, k) in SWITCHES.items():
        w = UNITS[line][1]
        if place == "row":
            switch(cell, x + SWITCH_X + k * SWITCH_PITCH, TOP_Y - w, w, line, contacts[line])
        else:
            switch(cell, x + LANE_X[k], XNS_Y, w, line, contacts[line], x + LANE_LINE_X[k])
    return o_x


def restorer(cell, x, o3_x):
    """The level restorer on vdd, in an n-well of its own, driven from o3 on met3."""
    channel_vss = sum(CHANNEL_VSS_Y) / 2
    vdd_y = (XPI_Y + 3.7, XPI_Y + 4.1)
    rn_strips, rn_pad = mos(cell, x, TOP_Y - 1.5, 1.5, 0.15, 2, "top", "left",
                            channel_vss, TOP_Y + 0.7)
    lvt(cell, x, TOP_Y - 1.5, 1.17, 1.5)
    _, rp_pad = mos(cell, x, XPI_Y, 3.0, 0.15, 2, "top", "left", sum(vdd_y) / 2, XPI_Y - 0.35)

    # vdd rail and well
    cell.rect(MET1, x - 0.6, vdd_y[0], x + 1.6, vdd_y[1])
    cell.label(MET1, x + 0.5, sum(vdd_y) / 2, "vdd")
    taps(cell, x - 0.2, x + 1.4, vdd_y[0] - 0.005)
    cell.rect(NWELL, x - 0.4, XPI_Y - 0.3, x + 1.6, vdd_y[1] + 0.3)
    cell.rect(PSDM, x - 0.4, XPI_Y - 0.6, x + 1.6, vdd_y[0] - 0.15)
    cell.rect(NSDM, x - 0.4, vdd_y[0] - 0.15, x + 1.6, vdd_y[1] + 0.2)

    # gates and output
    gate_x = rn_pad[0]
    cell.vwire(MET2, gate_x, rn_pad[1], rp_pad[1], LINE_W)
    cell.via1(gate_x, rn_pad[1])
    cell.via1(gate_x, rp_pad[1])
    cell.hwire(MET3, o3_x, gate_x, O3_Y, 0.3)
    cell.via2(o3_x, O3_Y)
    cell.via2(gate_x, O3_Y)
    drain_x = rn_strips[1]
    cell.via1(drain_x, TOP_Y + 0.62)
    cell.via1(drain_x, XPI_Y - 0.25)
    cell.vwire(MET2, drain_x, TOP_Y + 0.62, XPI_Y - 0.25, LINE_W)
    cell.label(MET2, drain_x, TOP_Y + 6.0, "out")


def tracks():
    """Each node's track, all of the length of the longest, so that the nodes load alike."""
    out_x = [k * PITCH + OUT_X for k in range(3)]
    in_x = [k * PITCH + IN_X for k in range(3)]
    spans = {}
    for k in range(3):
        ends = (out_x[k], in_x[(k + 1) % 3])
        spans["n%d" % (k + 1)] = (min(ends), max(ends))
    length = max(b - a for a, b in spans.values())
    middle = 1.5 * PITCH
    for name, (a, b) in spans.items():
        spans[name] = (a, a + length) if (a + b) / 2 < middle else (b - length, b)
    return spans


def ring_rail(layout):
    cell = Cell(layout, "ring_rail")
    left = -0.7

    # rails and tracks
    cell.rect(MET1, left, NBIAS_Y, RING_RIGHT + 0.5, NBIAS_Y + 0.3)
    cell.label(MET1, left + 0.2, NBIAS_Y + 0.15, "ring_nbias")
    cell.rect(MET1, left, VSS_Y[0], RING_RIGHT + 0.5, VSS_Y[1])
    cell.label(MET1, left + 0.2, sum(VSS_Y) / 2, "vss")
    cell.rect(MET1, left, CHANNEL_VSS_Y[0], RESTORER_X + 1.6, CHANNEL_VSS_Y[1])
    for name, y in BANK_Y.items():
        cell.rect(MET1, left, y, RING_RIGHT - 0.6, y + LINE_W)
        cell.label(MET1, left + 0.2, y + LINE_W / 2, name)
    for y in SHIELD_Y.values():
        cell.rect(MET1, left, y, RING_RIGHT - 0.1, y + LINE_W)
    cell.rect(MET1, left, CHANNEL_VREG_Y[0], RING_RIGHT - 0.1, CHANNEL_VREG_Y[1])
    cell.rect(MET1, left, VREG_Y[0], RING_RIGHT - 0.1, VREG_Y[1])
    cell.label(MET1, left + 0.2, sum(VREG_Y) / 2, "vreg")
    cell.rect(MET1, left, PBIAS_Y, RING_RIGHT - 0.1, PBIAS_Y + 0.3)
    cell.label(MET1, left + 0.2, PBIAS_Y + 0.15, "ring_pbias")
    for name, (a, b) in tracks().items():
        cell.hwire(MET1, a, b, TRACK_Y[name] + LINE_W / 2, LINE_W)

    # supply straps
    strap_x = left + 0.25
    vss_lines = [sum(VSS_Y) / 2, sum(CHANNEL_VSS_Y) / 2, SHIELD_Y["vss"] + LINE_W / 2]
    vreg_lines = [SHIELD_Y["vreg"] + LINE_W / 2, sum(CHANNEL_VREG_Y) / 2, sum(VREG_Y) / 2]
    for lines in (vss_lines, vreg_lines):
        cell.vwire(MET2, strap_x, lines[0], lines[-1], LINE_W)
        for y in lines:
            cell.via1(strap_x, y)

    # wells, implants and taps
    cell.rect(NWELL, left - 0.1, NWELL_Y[0], RING_RIGHT, NWELL_Y[1])
    cell.rect(PSDM, left - 0.1, 0.45, RING_RIGHT + 0.5, 1.35)
    cell.rect(NSDM, left - 0.1, 1.35, RESTORER_X + 1.7, 19.4)
    cell.rect(PSDM, left - 0.1, 19.4, RESTORER_X + 1.7, 20.8)
    cell.rect(NSDM, left - 0.1, 27.5, RING_RIGHT + 0.1, 28.6)
    cell.rect(PSDM, left - 0.1, 28.6, RING_RIGHT + 0.1, 42.05)
    cell.rect(NSDM, left - 0.1, 42.05, RING_RIGHT + 0.1, NWELL_Y[1] - 0.05)
    taps(cell, left + 0.2, RING_RIGHT + 0.2, sum(VSS_Y) / 2 - 0.205)
    taps(cell, left + 0.2, RESTORER_X + 1.4, sum(CHANNEL_VSS_Y) / 2 - 0.205)
    taps(cell, left + 0.2, RING_RIGHT - 0.3, sum(CHANNEL_VREG_Y) / 2 - 0.205)
    taps(cell, left + 0.2, RING_RIGHT - 0.3, sum(VREG_Y) / 2 - 0.205)

    o_x = None
    for index in range(3):
        node = "n%d" % (index + 1)
        previous = "n%d" % ((index + 2) % 3 + 1)
        o_x = stage(cell, index * PITCH, node, previous, index + 1, index == 2)
    restorer(cell, RESTORER_X, o_x)
    return cell


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    args = parser.parse_args()
    layout = db.Layout()
    layout.dbu = DBU
    ring_rail(layout)
    layout.write(args.gds)


if __name__ == "__main__":
    main()
