import argparse
import os
import pathlib
import sys

import numpy

from .waveform import check_number, check_trace, falling_edges, load, rising_edges


def arguments():
    parser = argparse.ArgumentParser(prog="python3 -m measure.duty")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--settle", type=float, default=5e-9)
    parser.add_argument("--cycles", type=int, default=20)
    return parser.parse_args()


def duty_cycle(t, v, threshold, settle, cycles):
    t, v = check_trace(t, v)
    settle = check_number(settle, "settling time")
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 1:
        raise ValueError(f"cycles must be a positive whole number, not {cycles!r}")
    rises = rising_edges(t, v, threshold)
    falls = falling_edges(t, v, threshold)
    rises = rises[rises > settle]
    if rises.size < cycles + 1:
        raise ValueError(f"{rises.size} rising edges after {settle:g} s, need {cycles + 1}")
    rises = rises[: cycles + 1]

    # each cycle must hold exactly one falling edge
    inside = numpy.searchsorted(falls, rises)
    if not numpy.array_equal(numpy.diff(inside), numpy.ones(cycles, dtype=int)):
        raise ValueError("rising and falling edges do not alternate")
    high = falls[inside[:-1]] - rises[:-1]
    periods = numpy.diff(rises)
    return {
        "duty_pct": 100 * high.sum() / periods.sum(),
        "duty_min_pct": 100 * (high / periods).min(),
        "duty_max_pct": 100 * (high / periods).max(),
        "f_mhz": cycles / (rises[-1] - rises[0]) / 1e6,
    }


def main():
    options = arguments()
    try:
        if not options.dir:
            raise ValueError("no folder: give --dir or set SIGNOFF_DIR")
        if options.vdd is None:
            raise ValueError("no supply voltage: give --vdd or set SIGNOFF_VDD")
        vdd = check_number(options.vdd, "supply voltage", positive=True)
        path = pathlib.Path(options.dir) / "duty.dat"
        waves = load(path)
        for name in ("time", "v(out)", "v(clk_out)"):
            if name not in waves:
                raise ValueError(f"{path.name}: no column {name}")

        output = duty_cycle(waves["time"], waves["v(clk_out)"], vdd / 2, options.settle,
                            options.cycles)
        ring = duty_cycle(waves["time"], waves["v(out)"], vdd / 2, options.settle,
                          options.cycles)
    except (OSError, ValueError) as error:
        print(f"measure.duty: {error}", file=sys.stderr)
        return 1

    for name, value in output.items():
        print(f"{name} = {value:.6g}")
    print(f"ring_duty_pct = {ring['duty_pct']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
