import argparse
import os
import pathlib
import sys

import numpy

from .duty import duty_cycle
from .waveform import check_number, check_trace, falling_edges, load, rising_edges


def arguments():
    parser = argparse.ArgumentParser(prog="python3 -m measure.edges")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--file", default="outbuf.dat")
    parser.add_argument("--signal", default="v(clk_out)")
    parser.add_argument("--input", help="column whose duty cycle is printed as input_duty_pct")
    parser.add_argument("--settle", type=float, default=3e-9)
    parser.add_argument("--cycles", type=int, default=10)
    return parser.parse_args()


def _durations(middles, starts, stops, opposite):
    durations = []
    for index, middle in enumerate(middles):
        before = starts[starts <= middle]
        after = stops[stops >= middle]

        # the trace may end during its last edge
        if after.size == 0 and index == middles.size - 1:
            break
        if before.size == 0 or after.size == 0:
            raise ValueError(f"edge at {middle:g} s does not cross both 20 and 80 %")
        start, stop = before[-1], after[0]
        if numpy.any((opposite > start) & (opposite < stop)):
            raise ValueError(f"edge at {middle:g} s turns back before it completes")
        durations.append(stop - start)
    return numpy.array(durations)


def transitions(t, v, vdd, settle, cycles):
    """20 to 80 % rise and fall times of the edges that cross mid-rail after settle."""
    t, v = check_trace(t, v)
    vdd = check_number(vdd, "supply voltage", positive=True)
    settle = check_number(settle, "settling time")
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 1:
        raise ValueError(f"cycles must be a positive whole number, not {cycles!r}")
    low, middle, high = 0.2 * vdd, 0.5 * vdd, 0.8 * vdd

    up = rising_edges(t, v, middle)
    down = falling_edges(t, v, middle)
    up_after, down_after = up[up > settle], down[down > settle]
    rise = _durations(up_after, rising_edges(t, v, low), rising_edges(t, v, high), down)
    fall = _durations(down_after, falling_edges(t, v, high), falling_edges(t, v, low), up)
    for name, found in (("rising", rise), ("falling", fall)):
        if found.size < cycles:
            raise ValueError(f"{found.size} whole {name} edges after {settle:g} s, need {cycles}")
    return rise, fall


def main():
    options = arguments()
    try:
        if not options.dir:
            raise ValueError("no folder: give --dir or set SIGNOFF_DIR")
        if options.vdd is None:
            raise ValueError("no supply voltage: give --vdd or set SIGNOFF_VDD")
        vdd = check_number(options.vdd, "supply voltage", positive=True)
        path = pathlib.Path(options.dir) / options.file
        waves = load(path)
        for name in ("time", options.signal, options.input):
            if name is not None and name not in waves:
                raise ValueError(f"{path.name}: no column {name}")

        t, v = waves["time"], waves[options.signal]
        rise, fall = transitions(t, v, vdd, options.settle, options.cycles)
        duty = duty_cycle(t, v, vdd / 2, options.settle, options.cycles)
        if options.input is not None:
            source = duty_cycle(t, waves[options.input], vdd / 2, options.settle, options.cycles)
    except (OSError, ValueError) as error:
        print(f"measure.edges: {error}", file=sys.stderr)
        return 1

    print(f"rise_ps = {rise.max() * 1e12:.6g}")
    print(f"fall_ps = {fall.max() * 1e12:.6g}")
    print(f"edge_ps = {max(rise.max(), fall.max()) * 1e12:.6g}")
    print(f"duty_pct = {duty['duty_pct']:.6g}")
    if options.input is not None:
        print(f"input_duty_pct = {source['duty_pct']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
