#!/usr/bin/env python3
import argparse
import itertools
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import loop, params  # noqa: E402

F_REF = 75e6
RATIOS = (8, 10, 12, 14, 16)
SEARCH_PERIODS = 64
PRESCALE = 16
END_BAND_LIMIT = 0.15
CALIBRATION_SHORTFALL = 0.75
OVERRIDE_SHORTFALL = 0.975
OVERRIDE_BAND = 1
END_BANDS = ((7, 8, 1.0875), (0, 16, 0.9))
SEARCH_STOP_NS = 700
BAND_TOLERANCE = 1.5
REQUIRED = ["calfail_flagged", "monitor_error_counts", "lol_flag_us", "reset_unknown_outputs",
            "reset_unknown_outputs_gates"]
KIT = ("sky130A", "libs.ref", "sky130_fd_sc_hd")
CORNER_LIBERTY = "sky130_fd_sc_hd__tt_025C_1v80.lib"
CELL_PREFIX = "sky130_fd_sc_hd__"
LATCH_CELLS = re.compile(r"^sky130_fd_sc_hd__(dl[rx]|s?dlclkp|lpflow_inputisolatch)")
# clock-to-q of the kit's flop models, kept short because the testbench samples 1 ns after a clock edge
GATE_DELAY = "#0.1"
# yosys-abc echoes each command through readline, which scrolls a line wider than the screen when TERM is unset or
# dumb. yosys then misses the echo of its script command and waits on abc forever, so the screen is made wide.
SCREEN_COLUMNS = 10000


class BenchError(Exception):
    pass


def interpolate(grid, values, v):
    if v <= grid[0]:
        return values[0]
    if v >= grid[-1]:
        return values[-1]
    for k in range(1, len(grid)):
        if v <= grid[k]:
            weight = (v - grid[k - 1]) / (grid[k] - grid[k - 1])
            return values[k - 1] + weight * (values[k] - values[k - 1])
    raise BenchError(f"no grid interval holds {v}")


def band_curves(values):
    grid = params.table(values, "vco_v", values["vco_points"])
    curves = [params.table(values, f"vco_f_{band}", values["vco_points"]) for band in range(8)]
    if any(b <= a for a, b in zip(grid, grid[1:])):
        raise BenchError("vco_v is not ascending")
    return grid, curves


def search_counts(values):
    # counts of a 64-period search window with Vctrl held at mid-rail
    grid, curves = band_curves(values)
    scale = SEARCH_PERIODS / (PRESCALE * F_REF)
    return [interpolate(grid, curve, values["vmid_v"]) * scale for curve in curves]


def searched_bands(counts, n, tolerance=BAND_TOLERANCE):
    # lowest and highest band that the search's rule picks with every count moved by up to the
    # window's count resolution
    if len(counts) != 8:
        raise BenchError(f"{len(counts)} band counts, expected 8")
    picks = set()
    for shifts in itertools.product((-tolerance, 0.0, tolerance), repeat=8):
        moved = [count + shift for count, shift in zip(counts, shifts)]
        picks.add(loop.search(lambda band: moved[band], n))
    return min(picks), max(picks)


def reachable(counts, target):
    return min(abs(count - target) for count in counts) <= END_BAND_LIMIT * target


def scaled(values, factor):
    copy = dict(values)
    for name in values:
        if name.startswith("vco_f_"):
            copy[name] = values[name] * factor
    return copy


def calibration_set(values, n):
    # every band at least a quarter short of the target at mid-rail
    counts = search_counts(values)
    factor = CALIBRATION_SHORTFALL * 4 * n / max(counts)
    copy = scaled(values, factor)
    if reachable(search_counts(copy), 4 * n):
        raise BenchError("the scaled set still reaches the target")
    return copy


def end_band_set(values, n, band, ratio):
    # the end band alone picked, its count at mid-rail a given ratio of the target
    factor = ratio * 4 * n / search_counts(values)[band]
    copy = scaled(values, factor)
    if searched_bands(search_counts(copy), n) != (band, band):
        raise BenchError(f"band {band} is not the only band that the search picks on the scaled set")
    return copy


def override_set(values, n, band):
    # the forced band tops out 2.5 % under the target, so the loop slips about one cycle in 40
    _, curves = band_curves(values)
    factor = OVERRIDE_SHORTFALL * n * F_REF / max(curves[band])
    return scaled(values, factor)


LINE = re.compile(r"^(CHECK (pass|fail) (\S+): .*|FIGURE (\S+) (\S+)|END (\S+) failures (\d+)|NOTE .*)$")


def parse(text, case):
    checks = []
    figures = {}
    ended = None
    for line in text.splitlines():
        if not line.startswith(("CHECK", "FIGURE", "END", "NOTE")):
            if line.startswith(("TIMEOUT", "FATAL")) or "error" in line.lower():
                raise BenchError(f"{case}: {line}")
            continue
        match = LINE.match(line)
        if not match:
            raise BenchError(f"{case}: unparsed line {line!r}")
        if match.group(2):
            checks.append((match.group(2) == "pass", line))
        elif match.group(4):
            try:
                value = float(match.group(5))
            except ValueError:
                raise BenchError(f"{case}: figure {match.group(4)} is not a number: {match.group(5)}") from None
            if not math.isfinite(value):
                raise BenchError(f"{case}: figure {match.group(4)} is not finite")
            figures.setdefault(match.group(4), []).append(value)
        elif match.group(6):
            ended = int(match.group(7))
    if ended is None:
        raise BenchError(f"{case}: the case did not finish")
    failed = sum(1 for ok, _ in checks if not ok)
    if not checks or failed != ended:
        raise BenchError(f"{case}: {len(checks)} checks with {failed} failures, the testbench counted {ended}")
    return checks, figures


def synthesis_cells(log):
    cells = re.findall(r"^\s*(\d+)\s+cells\s*$", log, re.MULTILINE)
    if not cells:
        raise BenchError("yosys: no cell count in the statistics")
    latches = re.findall(r"^\s*(\d+)\s+\S*(?:latch|LATCH)\S*\s*$", log, re.MULTILINE)
    inferred = re.findall(r"Latch inferred", log)
    return int(cells[-1]), sum(int(count) for count in latches) + len(inferred)


def mapped_cells(log):
    blocks = log.split("Printing statistics")
    if len(blocks) < 2:
        raise BenchError("yosys: no statistics of the gate netlist")
    lines = iter(blocks[-1].splitlines())
    total = None
    for line in lines:
        match = re.match(r"^\s*(\d+)\s+cells\s*$", line)
        if match:
            total = int(match.group(1))
            break
    if total is None:
        raise BenchError("yosys: no cell count in the statistics of the gate netlist")
    types = {}
    for line in lines:
        match = re.match(r"^\s*(\d+)\s+(\S+)\s*$", line)
        if not match:
            break
        types[match.group(2)] = int(match.group(1))
    if sum(types.values()) != total:
        raise BenchError(f"yosys: {sum(types.values())} cells by type against {total} in all")
    foreign = sorted(name for name in types if not name.startswith(CELL_PREFIX))
    if foreign:
        raise BenchError(f"yosys: cells outside the kit in the gate netlist: {', '.join(foreign)}")
    latches = sorted(name for name in types if LATCH_CELLS.match(name))
    if latches:
        raise BenchError(f"yosys: latches in the gate netlist: {', '.join(latches)}")
    return total


def compile_messages(text, step):
    # the gate netlist and the kit's models compile without a word, so any message fails
    for line in text.splitlines():
        if line.strip():
            raise BenchError(f"{step}: {line.strip()}")


def kit_files():
    if not os.environ.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT not set")
    library = Path(os.environ["PDK_ROOT"]).joinpath(*KIT)
    files = {
        "liberty": library / "lib" / CORNER_LIBERTY,
        "primitives": library / "verilog" / "primitives.v",
        "cells": library / "verilog" / "sky130_fd_sc_hd.v",
    }
    missing = [str(path) for path in files.values() if not path.is_file()]
    if missing:
        raise BenchError(f"kit files missing: {', '.join(missing)}")
    return files


def run(command, folder, log_name, environment=None):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, env=environment)
    (folder / log_name).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} ended with code {result.returncode}, see {log_name}")
    return result.stdout


def yosys_environment(scratch=None):
    environment = {**os.environ, "COLUMNS": str(SCREEN_COLUMNS)}
    if scratch is not None:
        environment["TMPDIR"] = str(scratch)
    return environment


def synthesise(folder):
    sources = " ".join(str(path) for path in sorted((ROOT / "rtl").glob("*.sv")))
    script = folder / "synth.ys"
    script.write_text(f"read_slang {sources} --top pll_ctrl\nsynth -top pll_ctrl\ncheck -assert\nstat\n")
    run(["yosys", "-l", "yosys.log", "-s", str(script)], folder, "yosys.out", yosys_environment())
    cells, latches = synthesis_cells((folder / "yosys.log").read_text())
    if latches:
        raise BenchError(f"yosys: {latches} latches inferred")
    return cells


def synthesise_gates(folder, kit):
    sources = " ".join(str(path) for path in sorted((ROOT / "rtl").glob("*.sv")))
    liberty = kit["liberty"]
    script = folder / "gates.ys"
    script.write_text(f"read_liberty -lib {liberty}\n"
                      f"read_slang {sources} --top pll_ctrl\n"
                      "synth -top pll_ctrl\n"
                      f"dfflibmap -liberty {liberty}\n"
                      f"abc -liberty {liberty}\n"
                      "opt_clean\ncheck -assert\nstat\n"
                      "write_verilog -noattr pll_ctrl_gates.v\n")

    # abc keeps its converted liberty under TMPDIR, so it goes into the run folder
    scratch = folder / "yosys_tmp"
    scratch.mkdir(exist_ok=True)
    run(["yosys", "-l", "gates.log", "-s", str(script)], folder, "gates.out", yosys_environment(scratch))
    return mapped_cells((folder / "gates.log").read_text())


def compile_gates(folder, kit):
    models = sorted((ROOT / "model").glob("*.sv"))
    package = ROOT / "model" / "pll_params.sv"
    models.remove(package)
    command = ["iverilog", "-g2012", "-DGATE_NETLIST", "-DFUNCTIONAL", f"-DUNIT_DELAY={GATE_DELAY}",
               "-s", "tb_logic", "-o", "tb_logic_gates.vvp",
               str(ROOT / "benches" / "logic" / "tb_logic.sv"), str(folder / "pll_ctrl_gates.v"),
               str(package), *map(str, models), str(kit["primitives"]), str(kit["cells"])]
    run(command, folder, "tb_logic_gates.compile.log")
    compile_messages((folder / "tb_logic_gates.compile.log").read_text(), "iverilog on the gate netlist")


def compile_benches(folder):
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    models = sorted((ROOT / "model").glob("*.sv"))
    package = ROOT / "model" / "pll_params.sv"
    if package not in models:
        raise BenchError("model/pll_params.sv missing")
    models.remove(package)
    benches = {
        "tb_logic": [*rtl, package, *models],
        "tb_band_search": [ROOT / "rtl" / "band_search.sv"],
        "tb_lock_detect": [ROOT / "rtl" / "lock_detect.sv", ROOT / "rtl" / "synchronizer.sv"],
    }
    for top, sources in benches.items():
        command = ["iverilog", "-g2012", "-s", top, "-o", f"{top}.vvp",
                   str(ROOT / "benches" / "logic" / f"{top}.sv"), *map(str, sources)]
        run(command, folder, f"{top}.compile.log")


def cases(sets, folder):
    tt = sets["tt"]
    plan = [("band_search", None, ["+tables=2000"]), ("lock_detect", None, [])]
    for n in RATIOS:
        low, high = searched_bands(search_counts(params.read(tt)), n)
        plan.append((f"lock_tt_n{n}", tt, ["+case=lock", f"+n={n}", f"+band_low={low}", f"+band_high={high}"]))
    for corner, n in (("ff", 8), ("ss", 16)):
        low, high = searched_bands(search_counts(params.read(sets[corner])), n)
        plan.append((f"lock_{corner}_n{n}", sets[corner],
                     ["+case=lock", f"+n={n}", f"+band_low={low}", f"+band_high={high}", "+selftest=0"]))

    values = params.read(tt)
    for band, n, ratio in END_BANDS:
        path = folder / f"tt_end_band_{band}.txt"
        params.write(path, end_band_set(values, n, band, ratio),
                     f"tt set scaled so that band {band} counts {ratio:g} of the target at N = {n}")
        plan.append((f"lock_end{band}_n{n}", path,
                     ["+case=lock", f"+n={n}", f"+band_low={band}", f"+band_high={band}", "+selftest=0"]))

    failing = folder / "tt_unreachable.txt"
    params.write(failing, calibration_set(values, 16), "tt set with every ring frequency scaled so that no band reaches N = 16")
    plan.append(("calibration", failing, ["+case=calibration", "+n=16"]))

    short = folder / "tt_band_short.txt"
    params.write(short, override_set(values, 16, OVERRIDE_BAND),
                 f"tt set scaled so that band {OVERRIDE_BAND} tops out 2.5 % under N = 16")
    plan.append(("override", short, ["+case=override", "+n=16", f"+forced={OVERRIDE_BAND}"]))

    low, high = searched_bands(search_counts(values), 16)
    plan.append(("stop", tt, ["+case=stop", "+n=16"]))
    plan.append(("stop_search", tt, ["+case=stop_search", "+n=16", f"+stop_ns={SEARCH_STOP_NS}",
                                     f"+band_low={low}", f"+band_high={high}"]))
    plan.append(("drift", tt, ["+case=drift", "+n=16", "+forced=7"]))
    plan.append(("registers", tt, ["+case=registers"]))
    return plan


def summary(results, cells):
    figures = {"failures": sum(1 for checks, _ in results.values() for ok, _ in checks if not ok)}
    figures["checks"] = sum(len(checks) for checks, _ in results.values())
    found = {}
    for case, (_, values) in results.items():
        for name, numbers in values.items():
            found.setdefault(name, []).extend(numbers)
            if name in ("lock_time_us", "band"):
                label = case.removeprefix("lock_").removeprefix("tt_")
                if case.startswith("lock_"):
                    figures[f"{name.removesuffix('_us')}_{label}{'_us' if name.endswith('_us') else ''}"] = numbers[0]
    if "calfail_flagged" in found:
        figures["calfail_flagged"] = min(found["calfail_flagged"])
    if "monitor_error_counts" in found and len(found["monitor_error_counts"]) == len(RATIOS):
        figures["monitor_error_counts"] = max(found["monitor_error_counts"])
    for name in ("lol_flag_us", "relock_us", "relock_drift_us"):
        if name in found:
            figures[name] = max(found[name])
    if "reset_unknown_outputs" in found:
        figures["reset_unknown_outputs"] = max(found["reset_unknown_outputs"])
    gates = results.get("registers_gates")
    if gates and "reset_unknown_outputs" in gates[1]:
        figures["reset_unknown_outputs_gates"] = max(gates[1]["reset_unknown_outputs"])
    figures["yosys_cells"] = cells
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", default=str(ROOT / "model" / "params"), help="folder of the corner parameter sets")
    arguments = parser.parse_args()
    if not os.environ.get("SIGNOFF_DIR"):
        sys.exit("logic: SIGNOFF_DIR not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)

    sets = {corner: Path(arguments.params) / f"{corner}.txt" for corner in ("tt", "ss", "ff")}
    missing = [str(path) for path in sets.values() if not path.is_file()]
    if missing:
        sys.exit(f"logic: parameter sets missing: {', '.join(missing)}")

    try:
        cells = synthesise(folder)
        kit = kit_files()
        gate_cells = synthesise_gates(folder, kit)
        compile_benches(folder)
        compile_gates(folder, kit)
        results = {}
        for case, parameter_file, arguments_list in cases(sets, folder):
            if parameter_file is None:
                command = ["vvp", "-n", f"tb_{case}.vvp", *arguments_list]
            else:
                command = ["vvp", "-n", "tb_logic.vvp", f"+params={parameter_file}", "+max_periods=5000",
                           *arguments_list]
            output = run(command, folder, f"{case}.log")
            results[case] = parse(output, case)
            failed = [line for ok, line in results[case][0] if not ok]
            for line in failed:
                print(f"# {line}", file=sys.stderr)

        # reset and registers on the mapped netlist
        output = run(["vvp", "-n", "tb_logic_gates.vvp", f"+params={sets['tt']}", "+max_periods=5000",
                      "+case=registers"], folder, "registers_gates.log")
        results["registers_gates"] = parse(output, "registers_gates")
        for ok, line in results["registers_gates"][0]:
            if not ok:
                print(f"# gates: {line}", file=sys.stderr)
    except (BenchError, OSError, ValueError, KeyError) as error:
        sys.exit(f"logic: {error}")

    figures = summary(results, cells)
    figures["gate_cells"] = gate_cells
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    absent = [name for name in REQUIRED if name not in figures]
    if absent:
        sys.exit(f"logic: no figure for {', '.join(absent)}")


if __name__ == "__main__":
    main()
