"""Layout of the output buffer (circuits/outbuf.spice) for SKY130, written as GDS.

usage: outbuf.py OUT.gds
"""

import argparse
import math

import klayout.db as db

from ring import DBU, MET1, MET2, NSDM, NWELL, PSDM, Cell, mos, taps

# electromigration, from the kit's technology LEF at Tj = 90 C: met1 carries 2.8 mA/um
# average and 6.1 mA/um rms, mcon 0.36 mA average a contact, and no peak figure is given.
# the extracted cell at ff draws 1.58 mA average from each rail (0.5 pF x 1.89 V x 1200 MHz
# is 1.13 mA of it), 3.0 mA rms from vdd and 3.3 mA rms into vss, and drives 4.0 mA rms,
# 10 mA peak, into the output. the rails need 0.56 um (average) and the strap 0.66 um (rms,
# as its current reverses); both are 1.2 um, about twice that, for the peak the kit leaves open
RAIL = 1.2
STRAP = 1.2

# vertical plan (um)
VSS_Y = 0.0
N_Y = 1.9
OUT_Y = 4.75
P_Y = 6.3
VDD_Y = 12.0
NWELL_Y = (5.4, 13.4)
COMB_H = 0.34
LINE_W = 0.2

# stage origins; the last stage is split in two halves, each gate bar fed from its outer end
STAGE_X = (1.0, 2.8, 5.0)
HALF_GAP = 0.41


def gate_line(cell, pads):
    x = pads[0][0]
    for pad in pads:
        cell.via1(pad[0], pad[1])
    cell.vwire(MET2, x, min(p[1] for p in pads), max(p[1] for p in pads), LINE_W)
    return x


def outbuf(layout):
    cell = Cell(layout, "outbuf")
    middle = OUT_Y + STRAP / 2
    vss_to, vdd_to = VSS_Y + RAIL - 0.1, VDD_Y + 0.1

    # stage 1, one finger each
    x = STAGE_X[0]
    n1, n1_pad = mos(cell, x, N_Y, 1.0, 0.15, 1, "bottom", "left", vss_to, middle)
    p1, p1_pad = mos(cell, x, P_Y, 2.6, 0.15, 1, "top", "left", vdd_to, middle)
    in_x = gate_line(cell, [n1_pad, p1_pad])
    cell.label(MET2, in_x, middle + 1.5, "in")

    # stage 2, two fingers each
    x = STAGE_X[1]
    n2, n2_pad = mos(cell, x, N_Y, 2.0, 0.15, 2, "bottom", "left", vss_to, middle)
    p2, p2_pad = mos(cell, x, P_Y, 5.0, 0.15, 2, "top", "left", vdd_to, middle)
    a1_x = gate_line(cell, [n2_pad, p2_pad])
    cell.rect(MET1, n1[1] - 0.13, middle - COMB_H / 2, a1_x + 0.16, middle + COMB_H / 2)
    cell.via1(a1_x, middle)

    # stage 3. eight nmos fingers of 2.5 um, not four of 5 um, so that a 0.26 um strip carries
    # a quarter of the vss current (3.2 mA/um rms) and not half (6.3 mA/um, over the limit);
    # its six contacts then carry 0.07 mA average each
    x = STAGE_X[2]
    p_length = 5 * 0.15 + 6 * 0.29
    n_length = 4 * 0.15 + 5 * 0.29
    right = x + 2 * p_length + HALF_GAP
    nl, nl_pad = mos(cell, x, N_Y, 2.5, 0.15, 4, "bottom", "left", vss_to, middle)
    nr, nr_pad = mos(cell, right - n_length, N_Y, 2.5, 0.15, 4, "bottom", "right", vss_to, middle)
    pl, pl_pad = mos(cell, x, P_Y, 5.0, 0.15, 5, "top", "left", vdd_to, middle)
    pr, pr_pad = mos(cell, right - p_length, P_Y, 5.0, 0.15, 5, "top", "right", vdd_to, middle)
    a2_x = gate_line(cell, [nl_pad, pl_pad])
    a2_right = gate_line(cell, [nr_pad, pr_pad])
    cell.rect(MET1, n2[1] - 0.13, middle - COMB_H / 2, a2_x + 0.16, middle + COMB_H / 2)
    cell.via1(a2_x, middle)
    # the halves join at the nmos pads, clear of the output strap
    cell.hwire(MET2, a2_x, a2_right, nl_pad[1], LINE_W)

    drains = sorted(nl[1::2] + nr[1::2] + pl[1::2] + pr[1::2])
    cell.rect(MET1, drains[0] - 0.13, OUT_Y, drains[-1] + 0.13, OUT_Y + STRAP)
    cell.label(MET1, (drains[0] + drains[-1]) / 2, middle, "out")

    # rails, taps, well and implants; the width keeps every tap contact on the grid
    width = 0.6 + 0.5 * math.ceil(a2_right / 0.5)
    cell.rect(MET1, 0.0, VSS_Y, width, VSS_Y + RAIL)
    cell.label(MET1, 0.3, VSS_Y + RAIL / 2, "vss")
    cell.rect(MET1, 0.0, VDD_Y, width, VDD_Y + RAIL)
    cell.label(MET1, 0.3, VDD_Y + RAIL / 2, "vdd")
    taps(cell, 0.1, width - 0.1, VSS_Y + RAIL / 2 - 0.205)
    taps(cell, 0.1, width - 0.1, VDD_Y + RAIL / 2 - 0.205)
    cell.rect(NWELL, -0.2, NWELL_Y[0], width + 0.2, NWELL_Y[1])
    boundary = (VSS_Y + RAIL + 0.35, NWELL_Y[0] - 0.05, VDD_Y - 0.2)
    cell.rect(PSDM, -0.05, VSS_Y - 0.15, width + 0.05, boundary[0])
    cell.rect(NSDM, -0.05, boundary[0], width + 0.05, boundary[1])
    cell.rect(PSDM, -0.05, boundary[1], width + 0.05, boundary[2])
    cell.rect(NSDM, -0.05, boundary[2], width + 0.05, NWELL_Y[1] - 0.1)
    return cell


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    args = parser.parse_args()
    layout = db.Layout()
    layout.dbu = DBU
    outbuf(layout)
    layout.write(args.gds)


if __name__ == "__main__":
    main()
