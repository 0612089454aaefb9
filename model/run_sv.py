#!/usr/bin/env python3
import argparse
import json
import os
import re
import subprocess
import threading
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
BENCHES = ROOT / "benches" / "model_tb"
RTL = ROOT / "rtl"

MODEL_FILES = ["pll_params.sv", "bias.sv", "pfd.sv", "pump.sv", "filter.sv", "vco.sv",
               "divider.sv", "prescaler.sv", "outbuf.sv", "pll_analog.sv"]
RATIOS = (8, 10, 12, 14, 16)
TIMEOUT_S = 1800

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SimulationError(RuntimeError):
    pass


def model_sources():
    return [MODEL / name for name in MODEL_FILES]


def rtl_sources():
    files = sorted(RTL.glob("*.sv"))
    if not files:
        raise SimulationError(f"no control logic in {RTL}")
    return files


def compile_bench(top, sources, folder):
    # compiles once; a later call reuses the image while no source is newer
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{top}.vvp"
    missing = [str(path) for path in sources if not Path(path).is_file()]
    if missing:
        raise SimulationError(f"missing source: {', '.join(missing)}")
    if image.is_file() and all(image.stat().st_mtime > Path(path).stat().st_mtime for path in sources):
        return image
    # written aside and renamed, so that runs sharing the folder never see half an image
    partial = folder / f"{top}.vvp.{os.getpid()}.{threading.get_ident()}"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(partial)] + [str(path) for path in sources]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    except FileNotFoundError as error:
        raise SimulationError(f"iverilog not found: {error}") from error
    (folder / f"{top}.compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not partial.is_file():
        partial.unlink(missing_ok=True)
        raise SimulationError(f"iverilog failed on {top} (exit {result.returncode}):\n{result.stderr.strip()}")
    os.replace(partial, image)
    return image


def simulate(image, plusargs, folder, name):
    folder = Path(folder)
    command = ["vvp", "-n", str(image)] + [f"+{key}={value}" for key, value in plusargs.items()]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S, cwd=folder)
    except FileNotFoundError as error:
        raise SimulationError(f"vvp not found: {error}") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"vvp ran past {TIMEOUT_S} s on {name}") from error
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"vvp failed on {name} (exit {result.returncode}): "
                              f"{(result.stderr or result.stdout).strip()[-2000:]}")
    return result.stdout


def _numbers(fields, count, line_number, line):
    if len(fields) != count:
        raise SimulationError(f"line {line_number}: expected {count} fields: {line!r}")
    values = []
    for field in fields:
        if not re.fullmatch(NUMBER, field):
            raise SimulationError(f"line {line_number}: not a number {field!r}: {line!r}")
        values.append(float(field))
    return values


def _lines(text):
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise SimulationError("no output")
    return lines


def _done(result, name):
    if result.get("done_s") is None:
        raise SimulationError(f"{name}: the run ended without its 'done' line")


def parse_step(text):
    result = {"ref_edges": [], "ref_vctrl": [], "fb_edges": [], "done_s": None, "start": None}
    for number, fields in _lines(text):
        line = " ".join(fields)
        if result["done_s"] is not None:
            raise SimulationError(f"line {number}: output after 'done': {line!r}")
        tag = fields[0]
        if tag == "start":
            if len(fields) != 7 or fields[1] != "band" or fields[3] != "n" or fields[5] != "vctrl":
                raise SimulationError(f"line {number}: malformed start line: {line!r}")
            band, n, vctrl = _numbers([fields[2], fields[4], fields[6]], 3, number, line)
            result["start"] = {"band": int(band), "n": int(n), "vctrl": vctrl}
        elif tag == "ref":
            time, vctrl = _numbers(fields[1:], 2, number, line)
            result["ref_edges"].append(time)
            result["ref_vctrl"].append(vctrl)
        elif tag == "fb":
            result["fb_edges"].append(_numbers(fields[1:], 1, number, line)[0])
        elif tag == "done":
            result["done_s"] = _numbers(fields[1:], 1, number, line)[0]
        else:
            raise SimulationError(f"line {number}: unknown line {line!r}")
    if result["start"] is None:
        raise SimulationError("step: no start line")
    _done(result, "step")
    if not result["fb_edges"]:
        raise SimulationError("step: no fb edge")
    for name in ["ref_edges", "fb_edges"]:
        edges = result[name]
        if any(later <= earlier for earlier, later in zip(edges, edges[1:])):
            raise SimulationError(f"step: {name} not increasing")
    return result


def parse_charge(text):
    result = {"charge_c": None, "done_s": None}
    for number, fields in _lines(text):
        line = " ".join(fields)
        if result["done_s"] is not None:
            raise SimulationError(f"line {number}: output after 'done': {line!r}")
        if fields[0] == "charge" and result["charge_c"] is None:
            result["charge_c"] = _numbers(fields[1:], 1, number, line)[0]
        elif fields[0] == "done":
            result["done_s"] = _numbers(fields[1:], 1, number, line)[0]
        else:
            raise SimulationError(f"line {number}: unknown line {line!r}")
    if result["charge_c"] is None:
        raise SimulationError("charge: no charge line")
    _done(result, "charge")
    return result


def parse_lock(text):
    result = {"n": None, "release_s": None, "close_s": None, "lock_s": None, "timeout_s": None,
              "done_s": None, "band": None, "states": [], "hold": None,
              "trace": {"time_s": [], "vctrl": [], "ring_hz": [], "state": [], "band": []}}
    for number, fields in _lines(text):
        line = " ".join(fields)
        if result["done_s"] is not None:
            raise SimulationError(f"line {number}: output after 'done': {line!r}")
        tag = fields[0]
        if tag == "start":
            if len(fields) != 3 or fields[1] != "n":
                raise SimulationError(f"line {number}: malformed start line: {line!r}")
            result["n"] = int(_numbers(fields[2:], 1, number, line)[0])
        elif tag in ("release", "close", "lock", "timeout"):
            if result[f"{tag}_s"] is not None:
                raise SimulationError(f"line {number}: second {tag} line: {line!r}")
            result[f"{tag}_s"] = _numbers(fields[1:], 1, number, line)[0]
        elif tag == "state":
            if len(fields) == 3 and fields[2].lower() in ("x", "z"):
                raise SimulationError(f"line {number}: the sequencer state is unknown: {line!r}")
            time, code = _numbers(fields[1:], 2, number, line)
            result["states"].append((time, int(code)))
        elif tag == "trace":
            if len(fields) == 6 and fields[5].lower() in ("x", "z"):
                raise SimulationError(f"line {number}: the band is unknown: {line!r}")
            time, vctrl, ring, state, band = _numbers(fields[1:], 5, number, line)
            trace = result["trace"]
            trace["time_s"].append(time)
            trace["vctrl"].append(vctrl)
            trace["ring_hz"].append(ring)
            trace["state"].append(int(state))
            trace["band"].append(int(band))
        elif tag == "hold":
            if len(fields) != 6 or any(field.lower() in ("x", "z") for field in fields[1:]):
                raise SimulationError(f"line {number}: malformed hold line: {line!r}")
            low, high, searches, losses, lol = _numbers(fields[1:], 5, number, line)
            result["hold"] = {"vctrl_low": low, "vctrl_high": high, "searches": int(searches),
                              "lock_losses": int(losses), "lol": int(lol)}
        elif tag == "done":
            if len(fields) != 3 or fields[2].lower() in ("x", "z"):
                raise SimulationError(f"line {number}: malformed done line: {line!r}")
            time, band = _numbers(fields[1:], 2, number, line)
            result["done_s"] = time
            result["band"] = int(band)
        else:
            raise SimulationError(f"line {number}: unknown line {line!r}")
    if result["n"] is None:
        raise SimulationError("lock: no start line")
    _done(result, "lock")
    if result["release_s"] is None:
        raise SimulationError("lock: no reset release")
    if not result["trace"]["time_s"]:
        raise SimulationError("lock: no trace")
    return result


def _check_ratio(n):
    if n not in RATIOS:
        raise ValueError(f"N = {n} is not one of {RATIOS}")


def _params(path):
    path = Path(path).resolve()
    if not path.is_file():
        raise SimulationError(f"no parameter file {path}")
    return path


def lock_from_reset(params_path, n, folder, stop_us=20.0, trace_ns=50.0):
    _check_ratio(n)
    sources = model_sources() + rtl_sources() + [BENCHES / "tb_lock.sv"]
    image = compile_bench("tb_lock", sources, folder)
    text = simulate(image, {"params": _params(params_path), "n": n, "stop_us": stop_us, "trace_ns": trace_ns},
                    folder, f"lock_n{n}")
    result = parse_lock(text)
    if result["n"] != n:
        raise SimulationError(f"lock: the bench ran N = {result['n']}, asked for {n}")
    return result


def step_response(params_path, band, vctrl_start, ref_delay_s, release_s, stop_s, n, folder):
    _check_ratio(n)
    if band not in range(8):
        raise ValueError(f"band {band} is not 0 to 7")
    sources = model_sources() + [BENCHES / "tb_step.sv"]
    image = compile_bench("tb_step", sources, folder)
    plusargs = {"params": _params(params_path), "band": band, "n": n, "vctrl0": f"{vctrl_start:.6f}",
                "ref_delay_s": f"{ref_delay_s:.9e}", "release_s": f"{release_s:.9e}", "stop_s": f"{stop_s:.9e}"}
    result = parse_step(simulate(image, plusargs, folder, f"step_b{band}_n{n}"))
    if ref_delay_s < stop_s and not result["ref_edges"]:
        raise SimulationError("step: no reference edge")
    start = result["start"]
    if start["band"] != band or start["n"] != n or abs(start["vctrl"] - vctrl_start) > 1e-6:
        raise SimulationError(f"step: the bench started with {start}, asked for band {band}, N = {n}, "
                              f"Vctrl {vctrl_start}")
    return result


def pump_charge(params_path, offset_s, folder, vctrl=0.9, itune=47e-6):
    # phase detector and pump alone, as the transistor pfd bench drives them: Vctrl held, itune forced,
    # charge over the third reference cycle; offset_s > 0 makes fb late
    sources = [MODEL / name for name in ["pll_params.sv", "pfd.sv", "pump.sv"]] + [BENCHES / "tb_charge.sv"]
    image = compile_bench("tb_charge", sources, folder)
    plusargs = {"params": _params(params_path), "offset_s": f"{offset_s:.6e}", "vctrl": f"{vctrl:.6f}",
                "itune": f"{itune:.6e}"}
    return parse_charge(simulate(image, plusargs, folder, "charge"))["charge_c"]


def temperature_hold(cold_path, hot_path, n, direction, folder, ramp_start_us=20.0, ramp_us=30.0, after_us=5.0):
    # searches and locks with the first set, then ramps the oscillator tables to the second while holding;
    # the ramp starts after the longest lock time allowed, and the hold runs from lock to the end
    _check_ratio(n)
    if direction == "cold_to_hot":
        first, second = cold_path, hot_path
    elif direction == "hot_to_cold":
        first, second = hot_path, cold_path
    else:
        raise ValueError(f"direction must be cold_to_hot or hot_to_cold, not {direction!r}")
    sources = model_sources() + rtl_sources() + [BENCHES / "tb_lock.sv"]
    image = compile_bench("tb_lock", sources, folder)
    stop_us = ramp_start_us + ramp_us + after_us
    plusargs = {"params": _params(first), "params_end": _params(second), "n": n, "stop_us": stop_us,
                "hold_us": stop_us, "trace_ns": 200.0, "ramp_start_us": ramp_start_us, "ramp_us": ramp_us}
    result = parse_lock(simulate(image, plusargs, folder, f"temperature_{direction}_n{n}"))
    if result["lock_s"] is None or result["lock_s"] > ramp_start_us * 1e-6:
        raise SimulationError(f"temperature: no lock with {first} before the ramp")
    if result["hold"] is None:
        raise SimulationError("temperature: the hold ended without its summary")
    result["ramp_start_s"] = ramp_start_us * 1e-6
    result["ramp_s"] = ramp_us * 1e-6
    return result


def main():
    parser = argparse.ArgumentParser(description="block-model runs in Icarus")
    parser.add_argument("case", choices=["lock", "step", "temperature"])
    parser.add_argument("--params", required=True)
    parser.add_argument("--hot")
    parser.add_argument("--n", type=int, default=16)
    parser.add_argument("--band", type=int, default=1)
    parser.add_argument("--vctrl", type=float, default=0.9)
    parser.add_argument("--ref-delay", type=float, default=10e-9)
    parser.add_argument("--direction", default="cold_to_hot")
    parser.add_argument("--folder", required=True)
    arguments = parser.parse_args()
    try:
        if arguments.case == "lock":
            result = lock_from_reset(arguments.params, arguments.n, arguments.folder)
        elif arguments.case == "step":
            result = step_response(arguments.params, arguments.band, arguments.vctrl, arguments.ref_delay,
                                   5e-9, 1.2e-6, arguments.n, arguments.folder)
        else:
            if not arguments.hot:
                sys.exit("run_sv: temperature needs --hot")
            result = temperature_hold(arguments.params, arguments.hot, arguments.n, arguments.direction,
                                      arguments.folder)
    except SimulationError as error:
        sys.exit(f"run_sv: {error}")
    summary = {key: value for key, value in result.items() if key not in ("trace", "ref_edges", "ref_vctrl", "fb_edges")}
    print(json.dumps(summary, indent=1))


if __name__ == "__main__":
    main()
