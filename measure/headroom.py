import argparse
import os
import pathlib
import re
import sys

import numpy

from .waveform import check_number, load

OP_NAME = re.compile(r"op_v(\d{4})_r(\d{4})\.txt")
OP_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
RING_COLUMNS = ["time"] + [f"v(xosc.xring.{node}{stage})" for node in ("n", "pv", "nv")
                           for stage in (1, 2, 3)] + ["i(vring_i)"]
TARGET_MV = 100.0
REFERENCE_RAIL = 1.71
TOP_RAIL = 1.50

# each stack, as what it must hold: a diode its vgs, a current source its vdsat and the margin,
# and r_v the control voltage, which the converter puts across it
STACKS = {
    "xdp_xnc": [("xdp", "vgs"), ("xnc", "source")],
    "xdn_xpn": [("xdn", "vgs"), ("xpn", "source")],
    "ring": None,
    "xpa_rv": [("xpa", "source"), ("r_v", "level")],
    "xpr_xnm": [("xpr", "vgs"), ("xnm", "source")],
    "xpad_xdr": [("xpad", "source"), ("xdr", "vgs")],
    "xpac_xnr": [("xpac", "source"), ("xnr", "vgs")],
    "xpat_pump": [("xpat", "source"), ("pump", "vgs")],
}
NAMED = ("xdp_xnc", "xdn_xpn", "ring")
OUTPUTS = {"xdp_id": "i_pref", "xdn_id": "i_nref", "pump_id": "i_tune"}
OP_NAMES = {"rail", "vctrl", "x", "trip", "trip2", "trip3", "i_tune_level", "xdp_vdsat", "xdn_vdsat",
            *OUTPUTS}
for terms in STACKS.values():
    for device, kind in terms or []:
        if kind != "level":
            OP_NAMES.add(f"{device}_{'vdsat' if kind == 'source' else 'vgs'}")


def arguments():
    parser = argparse.ArgumentParser(prog="python3 -m measure.headroom")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--margin-mv", type=float, default=50.0,
                        help="added to each current source's vdsat")
    parser.add_argument("--skip-cycles", type=int, default=3)
    return parser.parse_args()


def read_op(path):
    values = {}
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from error
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        match = OP_LINE.match(line)
        if not match:
            raise ValueError(f"{path}: line {number} is not 'name = value': {line.strip()!r}")
        values[match[1]] = check_number(match[2], f"{path.name} {match[1]}")
    missing = sorted(OP_NAMES - set(values))
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    return values


def stack_spare(values, terms, margin):
    need = 0.0
    shares = {}
    for device, kind in terms:
        if kind == "level":
            share = abs(values["vctrl"])
        elif kind == "source":
            share = abs(values[f"{device}_vdsat"]) + margin
        else:
            share = abs(values[f"{device}_vgs"])
        shares[device] = share
        need += share
    return values["rail"] - need, max(shares, key=shares.get)


def crossings(t, v, level, rising):
    above = v >= level
    edges = numpy.flatnonzero(~above[:-1] & above[1:]) if rising else \
        numpy.flatnonzero(above[:-1] & ~above[1:])
    return edges, (level - v[edges]) / (v[edges + 1] - v[edges])


def at_edges(v, edges, fraction):
    return v[edges] + fraction * (v[edges + 1] - v[edges])


def ring_spare(path, values, margin, skip_cycles):
    # the starving pmos does the work up to the rising crossing of its stage's switching
    # threshold, and the starving nmos up to the falling one; both take the v-to-i's replica
    # vdsat, since each shares its gate and source with xdp or xdn
    waves = load(path)
    for name in RING_COLUMNS:
        if name not in waves:
            raise ValueError(f"{path.name}: no column {name}")
    t = waves["time"]
    rail = values["rail"]
    trips = [values["trip"], values["trip2"], values["trip3"]]

    edges, fraction = crossings(t, waves["v(xosc.xring.n1)"], trips[0], rising=True)
    if edges.size < skip_cycles + 3:
        raise ValueError(f"{path.name}: the ring makes {edges.size} cycles, "
                         f"needs {skip_cycles + 3}")
    times = t[edges] + fraction * (t[edges + 1] - t[edges])
    start, stop = times[skip_cycles], times[-1]
    cycles = edges.size - 1 - skip_cycles
    frequency = cycles / (stop - start)
    window = (t >= start) & (t <= stop)
    span = t[window][-1] - t[window][0]
    current = numpy.trapezoid(waves["i(vring_i)"][window], t[window]) / span

    worst = {}
    for stage, trip in enumerate(trips, start=1):
        out = waves[f"v(xosc.xring.n{stage})"]
        for rising, node, device in ((True, "pv", "xps"), (False, "nv", "xns")):
            edges, fraction = crossings(t, out, trip, rising)
            keep = t[edges] >= start
            if keep.sum() < 2:
                raise ValueError(f"{path.name}: stage {stage} has {keep.sum()} "
                                 f"{'rising' if rising else 'falling'} crossings after settling")
            level = at_edges(waves[f"v(xosc.xring.{node}{stage})"], edges[keep], fraction[keep])
            if rising:
                spare = rail - level - abs(values["xdp_vdsat"]) - margin
            else:
                spare = level - abs(values["xdn_vdsat"]) - margin
            low = float(spare.min())
            if device not in worst or low < worst[device]:
                worst[device] = low
    limit = min(worst, key=worst.get)
    return worst[limit], limit, frequency, current


def read_run(folder, margin, skip_cycles):
    names = sorted(path.name for path in folder.glob("op_v*_r*.txt"))
    if not names:
        raise ValueError(f"{folder}: no op_v<millivolts>_r<millivolts>.txt files")
    points = {}
    for name in names:
        match = OP_NAME.fullmatch(name)
        if match is None:
            raise ValueError(f"{name}: name is not op_v<millivolts>_r<millivolts>.txt")
        vctrl_mv, rail_mv = int(match[1]), int(match[2])
        values = read_op(folder / name)
        held = (round(values["rail"] * 1000), round(values["vctrl"] * 1000))
        if held != (rail_mv, vctrl_mv):
            raise ValueError(
                f"{name}: holds rail {values['rail']} V and vctrl {values['vctrl']} V")
        row = {"values": values, "spare": {}, "limit": {}}
        for stack, terms in STACKS.items():
            if terms is None:
                ring_path = folder / f"ring_v{vctrl_mv:04d}_r{rail_mv:04d}.dat"
                spare, limit, frequency, current = ring_spare(ring_path, values, margin,
                                                              skip_cycles)
                row["frequency"] = frequency
                row["i_ring"] = current
            else:
                spare, limit = stack_spare(values, terms, margin)
            row["spare"][stack] = spare
            row["limit"][stack] = limit
        points.setdefault(vctrl_mv, {})[rail_mv] = row
    reference_mv = round(REFERENCE_RAIL * 1000)
    for vctrl_mv, rows in points.items():
        if reference_mv not in rows:
            raise ValueError(f"vctrl {vctrl_mv} mV: no point at the {REFERENCE_RAIL} V rail")
        if len(rows) < 3:
            raise ValueError(f"vctrl {vctrl_mv} mV: {len(rows)} rails, needs at least 3")
    return points


def needed_rail(rails, spares, target):
    # the lowest rail from which the spare holds the target at every rail above it, by straight
    # lines between rails; past the top rail the last segment is extended
    rails = numpy.asarray(rails, dtype=float)
    spares = numpy.asarray(spares, dtype=float)
    if rails.size < 2 or rails.size != spares.size:
        raise ValueError(f"{rails.size} rails and {spares.size} spares, need two or more of each")
    order = numpy.argsort(rails)
    rails, spares = rails[order], spares[order]
    short = numpy.flatnonzero(spares < target)
    if short.size == 0:
        return rails[0], "below"
    index = short[-1]
    if index < rails.size - 1:
        low, high = spares[index], spares[index + 1]
        step = rails[index + 1] - rails[index]
        return rails[index] + (target - low) * step / (high - low), "within"
    slope = (spares[-1] - spares[-2]) / (rails[-1] - rails[-2])
    if slope <= 0:
        return None, "never"
    return rails[-1] + (target - spares[-1]) / slope, "extrapolated"


def summary(points, target=TARGET_MV / 1000):
    results = {}
    floors = {}
    for vctrl_mv, rows in sorted(points.items()):
        rails_mv = sorted(rows)
        rails = [mv / 1000 for mv in rails_mv]
        named = []
        for stack in STACKS:
            spares = [rows[mv]["spare"][stack] for mv in rails_mv]
            rail, how = needed_rail(rails, spares, target)
            floors[(vctrl_mv, stack)] = (rail, how)
            if rail is not None:
                results[f"rail_v{vctrl_mv}_{stack}_v"] = rail
            if stack in NAMED:
                named.append(rail)

        # a stack whose spare shrinks as the rail rises has no floor, and then no floor is printed
        closed = all(rail is not None for rail in named)
        results[f"closed_v{vctrl_mv}"] = int(closed)
        if closed:
            results[f"floor_v{vctrl_mv}_v"] = max(named)

        reference = rows[round(REFERENCE_RAIL * 1000)]["values"]
        for mv in rails_mv:
            values = rows[mv]["values"]
            for name, label in OUTPUTS.items():
                if reference[name] == 0:
                    raise ValueError(f"vctrl {vctrl_mv} mV: {name} is zero at {REFERENCE_RAIL} V")
                rows[mv][f"{label}_fall_pct"] = 100 * (1 - values[name] / reference[name])
        top = round(TOP_RAIL * 1000)
        if top in rows:
            for stack in NAMED:
                results[f"short_v{vctrl_mv}_{stack}_mv"] = max(
                    0.0, 1000 * (target - rows[top]["spare"][stack]))
    return results, floors


def table(points, floors, margin):
    lines = [f"spare in mV (a current source holds its vdsat and {1000 * margin:.0f} mV), "
             f"limiting device in brackets; currents in uA, falls from the {REFERENCE_RAIL} V "
             "rail in %; V(x) is the control voltage as the converter puts it across r_v", ""]
    stacks = list(STACKS)
    for vctrl_mv, rows in sorted(points.items()):
        lines.append(f"Vctrl = {vctrl_mv / 1000:.3f} V")
        lines.append("")
        lines.append("| rail V | " + " | ".join(stacks) +
                     " | ring MHz | I_ring | I_tune | I_pref | I_nref | tuning level | V(x) |")
        lines.append("|" + "---|" * (len(stacks) + 8))
        for mv in sorted(rows):
            row = rows[mv]
            values = row["values"]
            cells = [f"{1000 * row['spare'][stack]:.0f} ({row['limit'][stack]})"
                     for stack in stacks]
            cells += [f"{row['frequency'] / 1e6:.0f}", f"{1e6 * row['i_ring']:.0f}",
                      f"{1e6 * values['pump_id']:.1f} ({row['i_tune_fall_pct']:+.1f})",
                      f"{1e6 * values['xdp_id']:.0f} ({row['i_pref_fall_pct']:+.1f})",
                      f"{1e6 * values['xdn_id']:.0f} ({row['i_nref_fall_pct']:+.1f})",
                      f"{1e6 * values['i_tune_level']:.0f}", f"{values['x']:.3f}"]
            lines.append(f"| {mv / 1000:.2f} | " + " | ".join(cells) + " |")
        lines.append("")
        needed = ", ".join(
            f"{stack} none, its spare shrinks as the rail rises" if rail is None else
            f"{stack} {rail:.3f}" + {"within": "", "below": " or lower",
                                     "extrapolated": " (extrapolated)"}[how]
            for (vc, stack), (rail, how) in floors.items() if vc == vctrl_mv)
        lines.append(f"rail for {TARGET_MV:.0f} mV in each stack, V: {needed}")
        lines.append("")
    return "\n".join(lines)


def measure(options):
    if not options.dir:
        raise ValueError("no folder: give --dir or set SIGNOFF_DIR")
    folder = pathlib.Path(options.dir)
    if not folder.is_dir():
        raise ValueError(f"{folder}: not a folder")
    margin = check_number(options.margin_mv, "margin") / 1000
    if margin < 0:
        raise ValueError(f"margin must not be negative: {options.margin_mv} mV")
    if options.skip_cycles < 1:
        raise ValueError(f"skip at least one cycle: {options.skip_cycles}")

    points = read_run(folder, margin, options.skip_cycles)
    results, floors = summary(points)
    (folder / "headroom_table.md").write_text(table(points, floors, margin))
    return results


def main():
    try:
        results = measure(arguments())
    except (OSError, ValueError) as error:
        sys.exit(f"measure.headroom: {error}")
    print("\n".join(f"{name} = {value:.6g}" for name, value in results.items()))


if __name__ == "__main__":
    main()
