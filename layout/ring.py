"""Layout of the banded ring (circuits/ring.spice) for SKY130, written as GDS.

usage: ring.py OUT.gds
"""

import argparse

import klayout.db as db

DBU = 0.001

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# column pitch and the vertical plan of one stage (um)
PITCH = 14.7
SD = 0.29
# each node's track lies between two quiet lines, so no two nodes couple
BUS_Y = {"band0": 0.35, "n1": 0.95, "band1": 1.55, "n2": 2.15, "band2": 2.75, "n3": 3.35, "ring_nbias": 3.95}
BUS_H = 0.2
JOG_Y = {"b2": 4.6, "b1": 5.1, "b0": 5.6}
SWITCH_Y = 6.3
VSS_Y = (8.6, 9.2)
XNS_Y = 9.8
NV_Y = 12.3
XNI_Y = 13.1
NODE_Y = 15.6
NWELL_Y = (16.2, 27.0)
XPI_Y = 16.6
PV_Y = 20.6
XPS_Y = 21.4
VDD_Y = (26.2, 26.8)
PBIAS_Y = 27.3
COMB_H = 0.34

# left margin lines on met2; the band lines sit between the input and the node,
# so that the two nodes do not couple
LINE_X = {"in": 0.3, "b2": 0.8, "b1": 1.3, "b0": 1.8, "node": 2.3}
LINE_W = 0.2
DEVICE_X = 3.3

# capacitor bank, met3 bottom plates under met4 top plates. plates stay 1.2 um
# apart, and no other met3 comes within 1.34 um of a unit, which sets the pitch
CAP = 5.0
CAPM_GAP = 0.84
PLATE_RIM = 0.14
PLATE_GAP = 1.2
PLATE_X = 2.9
BANK_Y = 3.4
TAB_Y = {"b2": 8.0, "b1": 18.0, "b0": 22.6}
SLOT = (9.6, 25.8)


class Cell:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def rect(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        box = db.Box(round(min(x1, x2) / DBU), round(min(y1, y2) / DBU),
                     round(max(x1, x2) / DBU), round(max(y1, y2) / DBU))
        self.cell.shapes(index).insert(box)

    def label(self, layer, x, y, text):
        index = self.layout.layer(*LABEL[layer])
        self.cell.shapes(index).insert(db.Text(text, db.Trans(round(x / DBU), round(y / DBU))))

    def square(self, layer, cx, cy, size):
        self.rect(layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)

    # contacts and vias with their landing pads
    def mcon(self, cx, cy):
        self.square(MCON, cx, cy, 0.17)
        self.square(MET1, cx, cy, 0.32)

    def via1(self, cx, cy):
        self.square(VIA1, cx, cy, 0.15)
        self.square(MET1, cx, cy, 0.32)
        self.square(MET2, cx, cy, 0.32)

    def via2(self, cx, cy):
        self.square(VIA2, cx, cy, 0.2)
        self.square(MET2, cx, cy, 0.38)
        self.square(MET3, cx, cy, 0.5)

    def via3(self, cx, cy):
        self.square(VIA3, cx, cy, 0.2)
        self.square(MET3, cx, cy, 0.5)
        self.square(MET4, cx, cy, 0.4)

    def hwire(self, layer, x1, x2, y, width):
        self.rect(layer, x1 - width / 2, y - width / 2, x2 + width / 2, y + width / 2)

    def vwire(self, layer, x, y1, y2, width):
        self.rect(layer, x - width / 2, y1 - width / 2, x + width / 2, y2 + width / 2)


def mos(cell, x0, y0, w, l, fingers, bar, pad, source_to, drain_to):
    """Draw a multi-finger transistor; strips alternate source, drain, source.

    bar is the side of the poly bar that joins the gates ("top" or "bottom"), pad
    the end that carries its contact ("left" or "right"). Source and drain strips
    run on met1 to the given heights, where the caller draws their combs. Returns
    the strip centres and the gate pad centre.
    """
    length = fingers * l + (fingers + 1) * SD
    cell.rect(DIFF, x0, y0, x0 + length, y0 + w)

    # poly fingers and the bar
    gap, bar_h = 0.15, 0.2
    if bar == "top":
        bar_y = (y0 + w + gap, y0 + w + gap + bar_h)
        span = (y0 - 0.13, bar_y[1])
    else:
        bar_y = (y0 - gap - bar_h, y0 - gap)
        span = (bar_y[0], y0 + w + 0.13)
    gates = [x0 + SD + k * (l + SD) for k in range(fingers)]
    for x in gates:
        cell.rect(POLY, x, span[0], x + l, span[1])
    pad_w = 0.33
    if pad == "right":
        pad_x = (x0 + length + 0.22, x0 + length + 0.22 + pad_w)
        cell.rect(POLY, gates[0], bar_y[0], pad_x[1], bar_y[1])
    else:
        pad_x = (x0 - 0.22 - pad_w, x0 - 0.22)
        cell.rect(POLY, pad_x[0], bar_y[0], gates[-1] + l, bar_y[1])
    pad_cx = (pad_x[0] + pad_x[1]) / 2
    pad_cy = (bar_y[0] + bar_y[1]) / 2
    cell.rect(POLY, pad_x[0], pad_cy - 0.185, pad_x[1], pad_cy + 0.185)
    cell.square(LICON, pad_cx, pad_cy, 0.17)
    cell.square(NPC, pad_cx, pad_cy, 0.37)
    cell.rect(LI, pad_cx - 0.165, pad_cy - 0.085, pad_cx + 0.165, pad_cy + 0.085)
    cell.mcon(pad_cx, pad_cy)

    # source and drain strips
    count = int((w - 0.12 - 0.17) / 0.34) + 1
    stack = count * 0.17 + (count - 1) * 0.17
    first = y0 + (w - stack) / 2
    strips = []
    for j in range(fingers + 1):
        cx = x0 + SD / 2 + j * (l + SD)
        strips.append(cx)
        for i in range(count):
            cell.square(LICON, cx, first + 0.085 + i * 0.34, 0.17)
        cell.rect(LI, cx - 0.085, first - 0.08, cx + 0.085, first + stack + 0.08)
        vias = int((stack - 0.17) / 0.36) + 1
        start = first + (stack - (vias * 0.17 + (vias - 1) * 0.19)) / 2
        for i in range(vias):
            cell.square(MCON, cx, start + 0.085 + i * 0.36, 0.17)
        low, high = start - 0.06, start + vias * 0.36 - 0.19 + 0.06
        target = source_to if j % 2 == 0 else drain_to
        if target is not None:
            low, high = min(low, target), max(high, target)
        cell.rect(MET1, cx - 0.13, low, cx + 0.13, high)
    return strips, (pad_cx, pad_cy)


def comb(cell, strips, y, extend_left=None, extend_right=None):
    left = strips[0] - 0.13 if extend_left is None else extend_left
    right = strips[-1] + 0.13 if extend_right is None else extend_right
    cell.rect(MET1, left, y, right, y + COMB_H)


def taps(cell, x1, x2, y):
    """A tap row under a rail: 0.41 um of tap with contacts every 0.5 um."""
    cell.rect(TAP, x1, y, x2, y + 0.41)
    count = int((x2 - x1 - 0.4) / 0.5) + 1
    start = x1 + (x2 - x1 - (count - 1) * 0.5) / 2
    for i in range(count):
        cell.square(LICON, start + i * 0.5, y + 0.205, 0.17)
        cell.square(MCON, start + i * 0.5, y + 0.205, 0.17)
    cell.rect(LI, start - 0.165, y + 0.12, start + (count - 1) * 0.5 + 0.165, y + 0.29)


def plate(cell, x, y, columns, rows, line_x, tab_y):
    """A met3 bottom plate with columns x rows MIM units and a tab to its line."""
    width = columns * CAP + (columns - 1) * CAPM_GAP + 2 * PLATE_RIM
    height = rows * CAP + (rows - 1) * CAPM_GAP + 2 * PLATE_RIM
    cell.rect(MET3, x, y, x + width, y + height)
    for c in range(columns):
        for r in range(rows):
            cx = x + PLATE_RIM + c * (CAP + CAPM_GAP)
            cy = y + PLATE_RIM + r * (CAP + CAPM_GAP)
            cell.rect(CAPM, cx, cy, cx + CAP, cy + CAP)
            # top-plate contacts, 0.8 um pitch
            for i in range(6):
                for k in range(6):
                    cell.square(VIA3, cx + 0.5 + i * 0.8, cy + 0.5 + k * 0.8, 0.2)
    cell.rect(MET3, line_x - 0.25, tab_y, x, tab_y + 0.5)
    cell.via2(line_x, tab_y + 0.25)
    return width, height


def stage(cell, x, node, previous, output):
    """One starved stage with its band switches, bank and dummy or output inverter."""
    dx = x + DEVICE_X

    # band switches: 1, 2 and 4 units, sources to the vss rail, drains to the jogs
    sw_y = SWITCH_Y
    switch_x = [dx, dx + 1.8, dx + 4.0]
    for (bit, fingers, sx) in zip(("b0", "b1", "b2"), (1, 2, 4), switch_x):
        strips, pad = mos(cell, sx, sw_y, 1.5, 0.15, fingers, "top", "right",
                          VSS_Y[0] + 0.1, JOG_Y[bit] + 0.15)
        drains = strips[1::2]
        cell.hwire(MET1, x + LINE_X[bit], drains[-1], JOG_Y[bit] + 0.15, 0.3)
        cell.via1(x + LINE_X[bit], JOG_Y[bit] + 0.15)
        band = "band" + bit[1]
        cell.via1(pad[0], pad[1])
        cell.vwire(MET2, pad[0], BUS_Y[band] + BUS_H / 2, pad[1], LINE_W)
        cell.via1(pad[0], BUS_Y[band] + BUS_H / 2)

    # nmos starving device and input device
    strips, pad = mos(cell, dx, XNS_Y, 2.0, 0.3, 12, "bottom", "right", VSS_Y[0] + 0.1, NV_Y + 0.1)
    ns_strips = strips
    cell.via1(pad[0], pad[1])
    cell.vwire(MET2, pad[0], BUS_Y["ring_nbias"] + BUS_H / 2, pad[1], LINE_W)
    cell.via1(pad[0], BUS_Y["ring_nbias"] + BUS_H / 2)
    strips, ni_pad = mos(cell, dx, XNI_Y, 1.75, 0.15, 8, "top", "left", NV_Y + 0.2, NODE_Y + 0.1)
    comb(cell, sorted(ns_strips[1::2] + strips[0::2]), NV_Y)
    node_strips = strips[1::2]

    # pmos input device and starving device
    strips, pi_pad = mos(cell, dx, XPI_Y, 3.5, 0.15, 8, "bottom", "left", PV_Y + 0.2, NODE_Y + 0.2)
    node_strips += strips[1::2]
    pv_strips = strips[0::2]
    strips, pad = mos(cell, dx, XPS_Y, 4.0, 0.3, 12, "top", "right", VDD_Y[0] + 0.1, PV_Y + 0.1)
    cell.via1(pad[0], pad[1])
    cell.vwire(MET2, pad[0], pad[1], PBIAS_Y + BUS_H / 2, LINE_W)
    cell.via1(pad[0], PBIAS_Y + BUS_H / 2)
    comb(cell, sorted(pv_strips + strips[1::2]), PV_Y)

    # input line from the previous node's track to both input gates
    line = x + LINE_X["in"]
    cell.vwire(MET2, line, BUS_Y[previous] + BUS_H / 2, pi_pad[1], LINE_W)
    cell.via1(line, BUS_Y[previous] + BUS_H / 2)
    for pad in (ni_pad, pi_pad):
        cell.hwire(MET1, line, pad[0], pad[1], 0.32)
        cell.via1(line, pad[1])

    # dummy or output inverter, 2 x 3 um over 2 x 1.5 um
    ix = x + 11.8
    nstrips, npad = mos(cell, ix, XNS_Y, 1.5, 0.15, 2, "top", "right", VSS_Y[0] + 0.1, 12.2)
    pstrips, ppad = mos(cell, ix, 22.4, 3.0, 0.15, 2, "bottom", "right", VDD_Y[0] + 0.1, 21.8)
    drain_x = nstrips[1]
    cell.via1(drain_x, 12.2)
    cell.via1(drain_x, 21.8)
    cell.vwire(MET2, drain_x, 12.2, 21.8, LINE_W)
    gate_x = npad[0]
    cell.via1(gate_x, npad[1])
    cell.via1(gate_x, ppad[1])
    cell.vwire(MET2, gate_x, npad[1], ppad[1], LINE_W)
    if output:
        cell.label(MET2, drain_x, 17.0, "out")

    # the node: comb, line to its track and up to the bank's top plate
    line = x + LINE_X["node"]
    comb(cell, sorted(node_strips), NODE_Y, extend_left=line - 0.16, extend_right=gate_x + 0.16)
    cell.via1(gate_x, NODE_Y + COMB_H / 2)
    cell.via1(line, NODE_Y + COMB_H / 2)
    cell.label(MET1, line + 1.0, NODE_Y + COMB_H / 2, node)
    cell.vwire(MET2, line, BUS_Y[node] + BUS_H / 2, SLOT[1] + 0.25, LINE_W)
    cell.via1(line, BUS_Y[node] + BUS_H / 2)
    slot_x = x + SLOT[0] + 0.25
    cell.hwire(MET2, line, slot_x, SLOT[1] + 0.25, LINE_W)
    cell.via2(slot_x, SLOT[1] + 0.25)
    cell.via3(slot_x, SLOT[1] + 0.25)

    # bank: four units on b2, two on b1 and one on b0, each plate tabbed to its line
    px = x + PLATE_X
    width, height = plate(cell, px, BANK_Y, 2, 2, x + LINE_X["b2"], TAB_Y["b2"])
    y = BANK_Y + height + PLATE_GAP
    _, h1 = plate(cell, px, y, 2, 1, x + LINE_X["b1"], TAB_Y["b1"])
    y += h1 + PLATE_GAP
    _, h0 = plate(cell, px, y, 1, 1, x + LINE_X["b0"], TAB_Y["b0"])
    cell.rect(MET4, px, BANK_Y, px + width, y + h0)

    for bit in ("b2", "b1", "b0"):
        cell.vwire(MET2, x + LINE_X[bit], JOG_Y[bit] + 0.15, TAB_Y[bit] + 0.25, LINE_W)


def ring(layout):
    cell = Cell(layout, "ring")
    right = 3 * PITCH - 0.4

    # rails, buses and the tracks of the three nodes
    for name, y in BUS_Y.items():
        cell.rect(MET1, -0.2, y, right, y + BUS_H)
        if not name.startswith("n"):
            cell.label(MET1, 0.0, y + BUS_H / 2, name)
    cell.rect(MET1, -0.2, PBIAS_Y, right, PBIAS_Y + BUS_H)
    cell.label(MET1, 0.0, PBIAS_Y + BUS_H / 2, "ring_pbias")
    cell.rect(MET1, -0.2, VSS_Y[0], right, VSS_Y[1])
    cell.label(MET1, 0.0, sum(VSS_Y) / 2, "vss")
    cell.rect(MET1, -0.2, VDD_Y[0], right, VDD_Y[1])
    cell.label(MET1, 0.0, sum(VDD_Y) / 2, "vdd")

    # wells, implants and taps across the whole cell
    cell.rect(NWELL, -0.2, NWELL_Y[0], right, NWELL_Y[1])
    cell.rect(NSDM, -0.2, 5.9, right, VSS_Y[0] - 0.05)
    cell.rect(PSDM, -0.2, VSS_Y[0] - 0.05, right, VSS_Y[1] + 0.05)
    cell.rect(NSDM, -0.2, VSS_Y[1] + 0.05, right, NODE_Y)
    cell.rect(PSDM, -0.2, NODE_Y, right, VDD_Y[0])
    cell.rect(NSDM, -0.2, VDD_Y[0], right, NWELL_Y[1] - 0.1)
    taps(cell, 0.0, right - 0.2, VSS_Y[0] + 0.095)
    taps(cell, 0.0, right - 0.2, VDD_Y[0] + 0.15)

    nodes = ["n1", "n2", "n3"]
    for index in range(3):
        stage(cell, index * PITCH, nodes[index], nodes[index - 1], index == 2)
    return cell


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    args = parser.parse_args()
    layout = db.Layout()
    layout.dbu = DBU
    ring(layout)
    layout.write(args.gds)


if __name__ == "__main__":
    main()
