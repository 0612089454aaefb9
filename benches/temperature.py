#!/usr/bin/env python3
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import run_sv  # noqa: E402

PROCESSES = ["tt", "ss", "ff"]
DIRECTIONS = ["cold_to_hot", "hot_to_cold"]
RATIOS = (8, 10, 12, 14, 16)
# two Icarus runs at a time
WORKERS = 2

# the model locks by 8.3 us; the tables then move over 10 us, far faster than a die warms, so the
# loop tracks a harsher ramp than any real one, and the hold goes on 2 us after it
RAMP_START_US = 12.0
RAMP_US = 10.0
AFTER_US = 2.0


def worst(holds):
    if not holds:
        raise ValueError("no hold results")
    return {
        "vctrl_low_v": min(hold["vctrl_low"] for hold in holds),
        "vctrl_high_v": max(hold["vctrl_high"] for hold in holds),
        "searches": sum(hold["searches"] + hold["lock_losses"] + hold["lol"] for hold in holds),
    }


def run_case(folder, process, direction, n):
    cold = ROOT / "model" / "params" / f"{process}_cold.txt"
    hot = ROOT / "model" / "params" / f"{process}_hot.txt"
    try:
        return run_sv.temperature_hold(str(cold), str(hot), n, direction, str(folder / process),
                                       ramp_start_us=RAMP_START_US, ramp_us=RAMP_US, after_us=AFTER_US)
    except (run_sv.SimulationError, OSError, ValueError) as error:
        sys.exit(f"temperature: {process} {direction} N = {n}: {error}")


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        sys.exit("temperature: SIGNOFF_DIR not set")
    folder = Path(os.environ["SIGNOFF_DIR"]) / "temperature"
    folder.mkdir(parents=True, exist_ok=True)

    cases = [(process, direction, n) for process in PROCESSES for direction in DIRECTIONS for n in RATIOS]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda case: run_case(folder, *case), cases))

    holds = []
    for (process, direction, n), result in zip(cases, results):
        hold = result["hold"]
        holds.append(hold)
        name = f"{process}_{direction}_n{n}"
        print(f"{name}_band = {result['band']}")
        print(f"{name}_vctrl_low_v = {hold['vctrl_low']:.4f}")
        print(f"{name}_vctrl_high_v = {hold['vctrl_high']:.4f}")

    for name, value in worst(holds).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
