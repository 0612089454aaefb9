import argparse
import os
import pathlib
import re
import sys

from .bands import band_figures
from .duty import duty_cycle
from .frequency import frequency
from .waveform import check_number, load, rising_edges

RUN_NAME = re.compile(r"stage_([clh])(\d)_(\d{4})\.dat")
NODE = "v(xosc.xring.n1)"
OUTPUT = "v(clk_out)"

# the runs that the criteria read at -40 and 125 c
ENDS = {"band0_top": (0, 1350), "band7_bottom": (7, 450)}
DRIFT = {"drift_band0": (0, 900), "drift_band7": (7, 900)}

# the product's output range with 10 % each side, where the duty cycle at clk_out counts
DUTY_RANGE_MHZ = (540, 1320)


def arguments():
    parser = argparse.ArgumentParser(prog="python3 -m measure.stage")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--rail", default=1.445)
    parser.add_argument("--settle", type=float, default=0.4,
                        help="share of each run skipped before reading")
    return parser.parse_args()


def read_run(path, rail, vdd, settle):
    waves = load(path)
    for name in ("time", NODE, OUTPUT):
        if name not in waves:
            raise ValueError(f"{path.name}: no column {name}")
    t = waves["time"]
    start = t[0] + settle * (t[-1] - t[0])
    try:
        node = waves[NODE][t >= start]
        edges = rising_edges(t[t >= start], node, rail / 2)
        output_rises = rising_edges(t, waves[OUTPUT], vdd / 2)
        cycles = int((output_rises > start).sum()) - 1
        if edges.size < 4 or cycles < 3:
            raise ValueError(f"under four ring cycles after {start:g} s")
        f_hz = frequency(t[t >= start], node, rail / 2, skip=0)
        duty = duty_cycle(t, waves[OUTPUT], vdd / 2, start, cycles)["duty_pct"]
    except ValueError as error:
        raise ValueError(f"{path.name}: {error}") from error
    return f_hz / 1e6, duty


def read_folder(folder, rail, vdd, settle):
    runs = {}
    for path in sorted(pathlib.Path(folder).glob("stage_*.dat")):
        match = RUN_NAME.fullmatch(path.name)
        if not match:
            raise ValueError(f"{path.name}: not a stage run")
        pass_name, band, mv = match.group(1), int(match.group(2)), int(match.group(3))
        runs[(pass_name, band, mv)] = read_run(path, rail, vdd, settle)
    needed = [("c", band, mv) for band in range(8) for mv in (450, 900, 1350)]
    for name in ("l", "h"):
        needed += [(name, band, mv) for band, mv in list(ENDS.values()) + list(DRIFT.values())]
    missing = [key for key in needed if key not in runs]
    if missing:
        raise ValueError("missing runs: " + ", ".join(f"stage_{p}{b}_{m:04d}.dat" for p, b, m in missing))
    return runs


def figures(runs):
    result = {}
    for name, (band, mv) in ENDS.items():
        result[f"{name}_cold_mhz"] = runs[("l", band, mv)][0]
        result[f"{name}_hot_mhz"] = runs[("h", band, mv)][0]
    for name, (band, mv) in DRIFT.items():
        cold, hot = runs[("l", band, mv)][0], runs[("h", band, mv)][0]
        result[f"{name}_pct"] = 100 * (hot / cold - 1)

    curves = {}
    for band in range(8):
        points = [(mv / 1000, runs[("c", band, mv)][0] * 1e6) for mv in (450, 900, 1350)]
        curves[band] = ([v for v, _ in points], [f for _, f in points])
    bands = band_figures(curves)
    result["f_low_mhz"] = bands["f_low_mhz"]
    result["f_high_mhz"] = bands["f_high_mhz"]
    result["overlap_min_pct"] = bands["overlap_min_pct"]

    duties = [(duty, f) for (name, _, _), (f, duty) in runs.items() if name == "c"]
    result["duty_min_pct"] = min(duty for duty, _ in duties)
    result["duty_max_pct"] = max(duty for duty, _ in duties)
    inside = [duty for duty, f in duties if DUTY_RANGE_MHZ[0] <= f <= DUTY_RANGE_MHZ[1]]
    if not inside:
        raise ValueError(f"no run between {DUTY_RANGE_MHZ[0]} and {DUTY_RANGE_MHZ[1]} MHz")
    result["duty_range_min_pct"] = min(inside)
    result["duty_range_max_pct"] = max(inside)
    return result


def table(runs):
    lines = ["| band | Vctrl (V) | f (MHz) | duty at clk_out (%) |", "|---|---|---|---|"]
    for (name, band, mv), (f, duty) in sorted(runs.items()):
        if name == "c":
            lines.append(f"| {band} | {mv / 1000:.2f} | {f:.0f} | {duty:.2f} |")
    return "\n".join(lines) + "\n"


def main():
    options = arguments()
    try:
        if not options.dir:
            raise ValueError("no folder: give --dir or set SIGNOFF_DIR")
        if options.vdd is None:
            raise ValueError("no supply voltage: give --vdd or set SIGNOFF_VDD")
        vdd = check_number(options.vdd, "supply voltage", positive=True)
        rail = check_number(options.rail, "rail", positive=True)
        settle = check_number(options.settle, "settling share")
        if not 0 <= settle < 1:
            raise ValueError(f"settling share must lie in 0..1, not {settle}")
        runs = read_folder(options.dir, rail, vdd, settle)
        result = figures(runs)
        (pathlib.Path(options.dir) / "stage_table.md").write_text(table(runs))
    except (OSError, ValueError) as error:
        print(f"measure.stage: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
