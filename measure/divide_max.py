import argparse
import os
import pathlib
import re
import sys

import numpy

from .waveform import check_number, load, rising_edges

NAME = re.compile(r"divide_(\d+)\.dat")


def arguments():
    parser = argparse.ArgumentParser(prog="python3 -m measure.divide_max")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--ratio", type=int, required=True)
    parser.add_argument("--periods", type=int, default=16)
    parser.add_argument("--settle", type=int, default=2)
    parser.add_argument("--step-mhz", type=float, default=50)
    parser.add_argument("--start-mhz", type=float, default=1200)
    parser.add_argument("--top-mhz", type=float, default=3600)
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--output", default="v(out)", help="column of the divided clock")
    return parser.parse_args()


def judge_run(t, v_in, v_out, f_hz, threshold, ratio, settle):
    """Output periods judged in one run at one frequency, and whether each spans ratio input periods."""
    input_edges = rising_edges(t, v_in, threshold)
    if input_edges.size < 3:
        raise ValueError(f"{f_hz / 1e6:.6g} MHz: fewer than 3 input edges")
    period = float(numpy.median(numpy.diff(input_edges)))
    if abs(period * f_hz - 1) > 0.02:
        raise ValueError(f"{f_hz / 1e6:.6g} MHz: input runs at {1e-6 / period:.6g} MHz")
    if input_edges.size <= (settle + 2) * ratio:
        raise ValueError(f"{f_hz / 1e6:.6g} MHz: {input_edges.size} input edges, too few to "
                         f"settle for {settle} output periods and judge one")

    # the block starts from rest and may take a few of its own periods to divide
    inside = input_edges[settle * ratio:]
    # an output that no longer falls below 30 % of the supply gives no edge
    output_edges = rising_edges(t, v_out, threshold, hysteresis=0.4 * threshold)
    output_edges = output_edges[(output_edges >= inside[0]) & (output_edges <= inside[-1])]
    expected = (inside.size - 1) // ratio - 1
    spans = numpy.rint(numpy.diff(output_edges) / period).astype(int)
    divides = spans.size >= expected and bool(numpy.all(spans == ratio))
    return expected, divides


def read_runs(folder, threshold, ratio, settle, output="v(out)"):
    runs = []
    for path in sorted(folder.glob("divide_*.dat")):
        match = NAME.fullmatch(path.name)
        if not match:
            raise ValueError(f"{path.name}: name is not divide_<MHz>.dat")
        waves = load(path)
        for name in ("time", "v(in)", output):
            if name not in waves:
                raise ValueError(f"{path.name}: no column {name}")
        f_hz = int(match[1]) * 1e6
        judged, divides = judge_run(waves["time"], waves["v(in)"], waves[output], f_hz,
                                    threshold, ratio, settle)
        runs.append((f_hz, judged, divides))
    if not runs:
        raise ValueError(f"{folder}: no divide_<MHz>.dat files")
    return sorted(runs)


def divide_max(runs, periods, step_hz, start_hz, top_hz):
    """Highest frequency of a full run below which every run divides, and the first failure."""
    if runs[0][0] > start_hz:
        raise ValueError(f"sweep starts at {runs[0][0] / 1e6:.6g} MHz, above {start_hz / 1e6:.6g} MHz")
    f_fail = next((f_hz for f_hz, _, divides in runs if not divides), None)
    below = [run for run in runs if f_fail is None or run[0] < f_fail]
    full = [f_hz for f_hz, judged, _ in below if judged >= periods]
    if below and not full:
        raise ValueError(f"no passing run holds {periods} output periods")
    if f_fail is None:
        if runs[-1][0] < top_hz:
            raise ValueError(f"sweep stops at {runs[-1][0] / 1e6:.6g} MHz with no failure, "
                             f"below {top_hz / 1e6:.6g} MHz")
        return full[-1], None
    if not below:
        return 0.0, f_fail
    if f_fail - full[-1] > step_hz * (1 + 1e-6):
        raise ValueError(f"sweep too coarse at the failure: last full pass {full[-1] / 1e6:.6g} MHz, "
                         f"first failure {f_fail / 1e6:.6g} MHz")
    return full[-1], f_fail


def main():
    options = arguments()
    try:
        if not options.dir:
            raise ValueError("no folder: give --dir or set SIGNOFF_DIR")
        if options.vdd is None:
            raise ValueError("no supply voltage: give --vdd or set SIGNOFF_VDD")
        folder = pathlib.Path(options.dir)
        if not folder.is_dir():
            raise ValueError(f"{folder}: not a folder")
        vdd = check_number(options.vdd, "supply voltage", positive=True)
        if options.ratio < 2:
            raise ValueError(f"divide ratio must be at least 2: {options.ratio}")
        if options.periods < 1 or options.settle < 0:
            raise ValueError("need at least one judged period and no negative settling")
        step = check_number(options.step_mhz, "step", positive=True) * 1e6
        start = check_number(options.start_mhz, "start", positive=True) * 1e6
        top = check_number(options.top_mhz, "top", positive=True) * 1e6

        runs = read_runs(folder, vdd / 2, options.ratio, options.settle, options.output)
        f_max, f_fail = divide_max(runs, options.periods, step, start, top)
    except (OSError, ValueError) as error:
        print(f"measure.divide_max: {error}", file=sys.stderr)
        return 1
    print(f"f_max_mhz = {f_max / 1e6:.8g}")
    if f_fail is not None:
        print(f"f_fail_mhz = {f_fail / 1e6:.8g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
