"""Layout of the monitor prescaler (circuits/prescaler.spice) for SKY130, written as GDS.

usage: prescaler.py OUT.gds
"""

import argparse

import klayout.db as db

from ring import DBU, Cell
from tspc2 import N_TOP, VSS_Y, clock, device, drop, finish, local, rail_y, stage, track_y

# the enable runs on a track of its own above the clock's upper track
TRACKS = ["in_n", "vss", "x", "y", "qb", "out", "in_p", "en"]
NAMES = {net: net for net in ("in_n", "in_p", "x", "y", "qb", "out", "en")}

FIRST = {"p1": 1.0, "p2": 1.0, "p3": 0.84, "p4": 0.84, "ph": 0.42, "bp": 1.26,
         "n1": 0.42, "n2": 0.84, "n3": 0.84, "n4": 0.84, "n5": 0.84, "bn": 0.64}
SECOND = {"p1": 0.64, "p2": 0.64, "p3": 0.42, "p4": 0.64, "ph": 0.42, "bp": 0.84,
          "n1": 0.42, "n2": 0.64, "n3": 0.64, "n4": 0.64, "n5": 0.64, "bn": 0.42}
LATER = {"p1": 0.42, "p2": 0.42, "p3": 0.42, "p4": 0.42, "ph": 0.42, "bp": 0.84,
         "n1": 0.42, "n2": 0.42, "n3": 0.42, "n4": 0.42, "n5": 0.42, "bn": 0.42}


def gate(cell, x, t, vdd_y):
    """The enable gate: ckb = not (in and en) and its inverter to ck1; returns the right edge."""
    p_bot = track_y(TRACKS, TRACKS[-1]) + 0.9
    ckb = t["y"]
    pins = {}

    # nand: in and en in series below, in parallel above
    (nb, nv), (n_in, n_en) = device(cell, x + 1.04, N_TOP - 1.26, 1.26, 2, "top", None,
                                    ckb, VSS_Y[0])
    drop(cell, pins, nb, N_TOP, ckb)
    drop(cell, pins, n_in[0], n_in[1], t["in_n"])
    drop(cell, pins, n_en[0], n_en[1], t["en"])
    (pv, pb), (p_in,) = device(cell, x + 0.6, p_bot, 1.26, 1, "bottom", "left", vdd_y, ckb)
    drop(cell, pins, pb, p_bot, ckb)
    drop(cell, pins, p_in[0], p_in[1], t["in_p"])
    (pb, pv), (p_en,) = device(cell, x + 2.9, p_bot, 0.42, 1, "bottom", "left", ckb, vdd_y)
    drop(cell, pins, pb, p_bot, ckb)
    drop(cell, pins, p_en[0], p_en[1], t["en"])

    # inverter to the first stage's clock
    (pv, po), (p_ckb,) = device(cell, x + 4.4, p_bot, 1.68, 1, "bottom", "left", vdd_y, t["out"])
    drop(cell, pins, po, p_bot, t["out"])
    drop(cell, pins, p_ckb[0], p_ckb[1], ckb)
    (nv, no), (n_ckb,) = device(cell, x + 4.4, N_TOP - 0.84, 0.84, 1, "top", "left",
                                VSS_Y[0], t["out"])
    drop(cell, pins, no, N_TOP, t["out"])
    drop(cell, pins, n_ckb[0], n_ckb[1], ckb)

    right = max(po, no) + 0.9
    clock(cell, x - 0.3, t, pins, right, False, True)
    local(cell, pins, ckb)
    return right


def prescaler(layout):
    cell = Cell(layout, "prescaler")
    vdd_y = rail_y(TRACKS)
    t = {net: track_y(TRACKS, track) for net, track in NAMES.items()}
    right = gate(cell, 0.6, t, vdd_y)
    for index, sizes in enumerate((FIRST, SECOND, LATER, LATER)):
        right = stage(cell, right + 0.8, sizes, NAMES, TRACKS, vdd_y, park=True, fed=True,
                      chained=index < 3)
    return finish(cell, right, vdd_y, TRACKS, {("in_p", 0.3): "in", ("in_n", 0.3): "in",
                                               ("en", 1.0): "en", ("out", right - 1.0): "out"})


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    args = parser.parse_args()
    layout = db.Layout()
    layout.dbu = DBU
    prescaler(layout)
    layout.write(args.gds)


if __name__ == "__main__":
    main()
