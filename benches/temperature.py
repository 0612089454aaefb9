#!/usr/bin/env python3
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import run_sv  # noqa: E402

PROCESSES = ["tt", "ss", "ff"]
DIRECTIONS = ["cold_to_hot", "hot_to_cold"]
N = 16

# the model locks by 8.3 us; the tables then move over 20 us, far faster than a die warms
RAMP_START_US = 12.0
RAMP_US = 20.0
AFTER_US = 3.0


def worst(holds):
    if not holds:
        raise ValueError("no hold results")
    return {
        "vctrl_low_v": min(hold["vctrl_low"] for hold in holds),
        "vctrl_high_v": max(hold["vctrl_high"] for hold in holds),
        "searches": sum(hold["searches"] + hold["lock_losses"] + hold["lol"] for hold in holds),
    }


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        sys.exit("temperature: SIGNOFF_DIR not set")
    folder = Path(os.environ["SIGNOFF_DIR"]) / "temperature"
    folder.mkdir(parents=True, exist_ok=True)

    holds = []
    for process in PROCESSES:
        cold = ROOT / "model" / "params" / f"{process}_cold.txt"
        hot = ROOT / "model" / "params" / f"{process}_hot.txt"
        for direction in DIRECTIONS:
            try:
                result = run_sv.temperature_hold(str(cold), str(hot), N, direction, str(folder),
                                                 ramp_start_us=RAMP_START_US, ramp_us=RAMP_US, after_us=AFTER_US)
            except (run_sv.SimulationError, OSError, ValueError) as error:
                sys.exit(f"temperature: {process} {direction}: {error}")
            hold = result["hold"]
            holds.append(hold)
            name = f"{process}_{direction}"
            print(f"{name}_band = {result['band']}")
            print(f"{name}_vctrl_low_v = {hold['vctrl_low']:.4f}")
            print(f"{name}_vctrl_high_v = {hold['vctrl_high']:.4f}")

    for name, value in worst(holds).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
