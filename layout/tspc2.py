"""Layout of the divide-by-2 (circuits/tspc2.spice) for SKY130, written as GDS.

usage: tspc2.py OUT.gds
"""

import argparse
import math

import klayout.db as db

from ring import (DBU, DIFF, LI, LICON, MCON, MET1, MET2, NPC, NSDM, NWELL, POLY, PSDM,
                  Cell, taps)

L = 0.15
SD = 0.29
MID = 0.21
LINE_W = 0.2

# vertical plan (um): nmos below the channel, pmos above, each with its gate bars toward it
VSS_Y = (0.0, 0.48)
N_TOP = 2.1
TRACK_Y0 = 3.1
TRACK_PITCH = 0.5
RAIL_H = 0.48

# channel tracks from the bottom up. the clock runs on the two outer tracks, and the static
# output and a vss shield lie between it and the dynamic nodes
TRACKS = ["in_n", "vss", "x", "y", "qb", "out", "in_p"]


def track_y(tracks, name):
    return TRACK_Y0 + tracks.index(name) * TRACK_PITCH


def strip(cell, cx, y0, w, to):
    """Contacts of one source or drain strip, and its met1 run to height to."""
    count = int((w - 0.12 - 0.17) / 0.34) + 1
    stack = count * 0.17 + (count - 1) * 0.17
    first = y0 + (w - stack) / 2
    for i in range(count):
        cell.square(LICON, cx, first + 0.085 + i * 0.34, 0.17)
    cell.rect(LI, cx - 0.085, first - 0.08, cx + 0.085, first + stack + 0.08)
    vias = int((stack - 0.17) / 0.36) + 1
    start = first + (stack - (vias * 0.17 + (vias - 1) * 0.19)) / 2
    for i in range(vias):
        cell.square(MCON, cx, start + 0.085 + i * 0.36, 0.17)
    low, high = start - 0.06, start + vias * 0.36 - 0.19 + 0.06
    if to is not None:
        low, high = min(low, to), max(high, to)
    cell.rect(MET1, cx - 0.13, low, cx + 0.13, high)


def gate_pad(cell, pad_x, bar_y):
    pad_cx = (pad_x[0] + pad_x[1]) / 2
    pad_cy = (bar_y[0] + bar_y[1]) / 2
    cell.rect(POLY, pad_x[0], pad_cy - 0.185, pad_x[1], pad_cy + 0.185)
    cell.square(LICON, pad_cx, pad_cy, 0.17)
    cell.square(NPC, pad_cx, pad_cy, 0.37)
    cell.rect(LI, pad_cx - 0.165, pad_cy - 0.085, pad_cx + 0.165, pad_cy + 0.085)
    cell.mcon(pad_cx, pad_cy)
    return pad_cx, pad_cy


def device(cell, x0, y0, w, gates, bar, pad, left_to, right_to):
    """One transistor, or two in series on one diffusion with their midpoint uncontacted.

    bar is the side of the diffusion where the gate bars run ("top" or "bottom"). A single
    gate carries its pad on the side pad names; of two gates, the left one's pad is on the
    left and the right one's on the right. The end strips run on met1 to left_to and
    right_to. Returns the two strip centres and the pad centres, left to right.
    """
    length = 2 * SD + gates * L + (gates - 1) * MID
    cell.rect(DIFF, x0, y0, x0 + length, y0 + w)
    gap, bar_h = 0.15, 0.2
    if bar == "top":
        bar_y = (y0 + w + gap, y0 + w + gap + bar_h)
        span = (y0 - 0.13, bar_y[1])
    else:
        bar_y = (y0 - gap - bar_h, y0 - gap)
        span = (bar_y[0], y0 + w + 0.13)
    sides = [pad] if gates == 1 else ["left", "right"]
    pads = []
    for k, side in enumerate(sides):
        gx = x0 + SD + k * (L + MID)
        cell.rect(POLY, gx, span[0], gx + L, span[1])
        if side == "right":
            pad_x = (x0 + length + 0.22, x0 + length + 0.55)
            cell.rect(POLY, gx, bar_y[0], pad_x[1], bar_y[1])
        else:
            pad_x = (x0 - 0.55, x0 - 0.22)
            cell.rect(POLY, pad_x[0], bar_y[0], gx + L, bar_y[1])
        pads.append(gate_pad(cell, pad_x, bar_y))
    left, right = x0 + SD / 2, x0 + length - SD / 2
    strip(cell, left, y0, w, left_to)
    strip(cell, right, y0, w, right_to)
    return (left, right), pads


def drop(cell, pins, x, y_from, y_to):
    """A met1 run from a pin to its track, with the via onto the track."""
    cell.vwire(MET1, x, min(y_from, y_to), max(y_from, y_to), 0.26)
    cell.via1(x, y_to)
    pins.setdefault(y_to, []).append(x)


def stage(cell, x, sizes, names, tracks, vdd_y, park=False, fed=False, chained=False):
    """One TSPC divide-by-2 with its output inverter and its tracks; returns its right edge.

    sizes maps each device (p1 p2 p3 p4 bp n1 n2 n3 n4 n5 bn, and ph with park) to its
    width; names maps the stage's nets in_n, in_p, x, y, qb, out (and en) to track names.
    A fed stage takes its clock from the out track of the stage on its left, and a
    chained one runs its own out track on to the next.
    """
    p_bot = track_y(tracks, tracks[-1]) + 0.9
    t = {net: track_y(tracks, track) for net, track in names.items()}
    t["vss"] = track_y(tracks, "vss")
    pins = {}

    # column 1: the data stage, p2 and p1 in series over n1
    (px, pv), (pin_in, pin_qb) = device(cell, x + 0.6, p_bot, sizes["p2"], 2, "bottom", None,
                                        t["x"], vdd_y)
    drop(cell, pins, px, p_bot, t["x"])
    drop(cell, pins, pin_in[0], pin_in[1], t["in_p"])
    drop(cell, pins, pin_qb[0], pin_qb[1], t["qb"])
    (nx, nv), (n_qb,) = device(cell, x + 0.6, N_TOP - sizes["n1"], sizes["n1"], 1, "top", "left",
                               t["x"], VSS_Y[0])
    drop(cell, pins, nx, N_TOP, t["x"])
    drop(cell, pins, n_qb[0], n_qb[1], t["qb"])
    right = pin_qb[0] + 0.5

    # column 2: the precharge stage, p3 over n2 and n3 in series
    (py, pv), (p_in,) = device(cell, right + 0.6, p_bot, sizes["p3"], 1, "bottom", "left",
                               t["y"], vdd_y)
    drop(cell, pins, py, p_bot, t["y"])
    drop(cell, pins, p_in[0], p_in[1], t["in_p"])
    (ny, nv), (n_x, n_in) = device(cell, right + 0.6, N_TOP - sizes["n2"], sizes["n2"], 2, "top",
                                   None, t["y"], VSS_Y[0])
    drop(cell, pins, ny, N_TOP, t["y"])
    drop(cell, pins, n_x[0], n_x[1], t["x"])
    drop(cell, pins, n_in[0], n_in[1], t["in_n"])
    right = max(n_in[0], pv) + 0.5

    # column 3: the output stage, p4 (and the park device) over n4 and n5 in series
    (pq, pv), (p_y,) = device(cell, right + 0.6, p_bot, sizes["p4"], 1, "bottom", "left",
                              t["qb"], vdd_y)
    drop(cell, pins, pq, p_bot, t["qb"])
    drop(cell, pins, p_y[0], p_y[1], t["y"])
    (nq, nv), (n_in, n_y) = device(cell, right + 0.6, N_TOP - sizes["n4"], sizes["n4"], 2, "top",
                                   None, t["qb"], VSS_Y[0])
    drop(cell, pins, nq, N_TOP, t["qb"])
    drop(cell, pins, n_in[0], n_in[1], t["in_n"])
    drop(cell, pins, n_y[0], n_y[1], t["y"])
    right = max(p_y[0], n_y[0]) + 0.5
    if park:
        (pv, pq), (p_en,) = device(cell, right + 0.6, p_bot, sizes["ph"], 1, "bottom", "right",
                                   vdd_y, t["qb"])
        drop(cell, pins, pq, p_bot, t["qb"])
        drop(cell, pins, p_en[0], p_en[1], t["en"])
        right = p_en[0] + 0.5

    # column 4: the output inverter
    (pv, po), (p_qb,) = device(cell, right + 0.6, p_bot, sizes["bp"], 1, "bottom", "left",
                               vdd_y, t["out"])
    drop(cell, pins, po, p_bot, t["out"])
    drop(cell, pins, p_qb[0], p_qb[1], t["qb"])
    (nv, no), (n_qb,) = device(cell, right + 0.6, N_TOP - sizes["bn"], sizes["bn"], 1, "top",
                               "left", VSS_Y[0], t["out"])
    drop(cell, pins, no, N_TOP, t["out"])
    drop(cell, pins, n_qb[0], n_qb[1], t["qb"])
    right = max(po, no) + 0.9
    clock(cell, x - 0.3, t, pins, right, fed, chained)
    for net in ("x", "y", "qb"):
        local(cell, pins, t[net])
    return right


def local(cell, pins, y):
    """A track of one stage, from its first pin to its last."""
    cell.hwire(MET2, min(pins[y]), max(pins[y]), y, LINE_W)


def clock(cell, join, t, pins, right, fed, chained):
    """The clock's two tracks joined at their left end, and the output track."""
    for net in ("in_n", "in_p"):
        cell.hwire(MET2, join, max(pins[t[net]]), t[net], LINE_W)
        cell.via1(join, t[net])
    cell.vwire(MET1, join, t["in_n"], t["in_p"], 0.26)
    if fed:
        cell.via1(join, t["out"])
    cell.hwire(MET2, min(pins[t["out"]]), right + 0.46 if chained else right - 0.3, t["out"], LINE_W)


def tspc2(layout):
    cell = Cell(layout, "tspc2")
    sizes = {"p1": 1.0, "p2": 1.0, "p3": 0.84, "p4": 1.26, "bp": 1.68,
             "n1": 0.42, "n2": 1.0, "n3": 1.0, "n4": 0.64, "n5": 0.64, "bn": 0.84}
    names = {net: net for net in ("in_n", "in_p", "x", "y", "qb", "out")}
    vdd_y = rail_y(TRACKS)
    right = stage(cell, 0.6, sizes, names, TRACKS, vdd_y)
    return finish(cell, right, vdd_y, TRACKS, {("in_p", 0.3): "in", ("in_n", 0.3): "in",
                                               ("out", right - 1.0): "out"})


def rail_y(tracks):
    return track_y(tracks, tracks[-1]) + 0.9 + 1.68 + 0.7


def finish(cell, right, vdd_y, tracks, ports):
    """Shared tracks, rails, wells and taps across the cell, and the port labels."""
    left = 0.0
    # on a 10 nm grid, so that the tap contacts fall on the 5 nm grid
    right = math.ceil(round(right * 100, 3)) / 100
    for name in ("vss", "en"):
        if name in tracks:
            cell.hwire(MET2, left + 0.3, right - 0.3, track_y(tracks, name), LINE_W)
    y_s = track_y(tracks, "vss")
    cell.via1(right - 0.35, y_s)
    cell.vwire(MET1, right - 0.35, VSS_Y[0], y_s, 0.26)

    top = vdd_y + RAIL_H
    cell.rect(MET1, left, VSS_Y[0], right, VSS_Y[1])
    cell.rect(MET1, left, vdd_y, right, top)
    cell.label(MET1, left + 0.2, sum(VSS_Y) / 2, "vss")
    cell.label(MET1, left + 0.2, vdd_y + RAIL_H / 2, "vdd")
    for (track, x), port in ports.items():
        cell.label(MET2, x, track_y(tracks, track), port)

    # wells, implants and taps
    p_low = track_y(tracks, tracks[-1]) + 0.35
    cell.rect(NWELL, left - 0.2, p_low, right + 0.2, top + 0.2)
    cell.rect(PSDM, left - 0.1, VSS_Y[0] - 0.15, right + 0.1, VSS_Y[1] + 0.12)
    cell.rect(NSDM, left - 0.1, VSS_Y[1] + 0.12, right + 0.1, p_low)
    cell.rect(PSDM, left - 0.1, p_low, right + 0.1, vdd_y - 0.1)
    cell.rect(NSDM, left - 0.1, vdd_y - 0.1, right + 0.1, top + 0.15)
    taps(cell, left + 0.1, right - 0.1, VSS_Y[0] + 0.035)
    taps(cell, left + 0.1, right - 0.1, vdd_y + 0.035)
    return cell


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    args = parser.parse_args()
    layout = db.Layout()
    layout.dbu = DBU
    tspc2(layout)
    layout.write(args.gds)


if __name__ == "__main__":
    main()
