#!/usr/bin/env python3
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.pll_model import (F_REF, N_LOOP, POINTS_PER_CYCLE, RELEASE_S, SKIP_EDGES, TRIM_CODE,  # noqa: E402
                               BenchError, bits, committed_path, environment, operating_point,
                               print_figures, required_module)
from benches.spice import CPU_SECONDS, corner_includes, parent_includes, run_decks, source_lines  # noqa: E402
from measure import pushing  # noqa: E402
from model import params  # noqa: E402

# the row's supply range, whatever the corner's own supply
SUPPLIES_V = (1.71, 1.80, 1.89)
# one period of fb at N = 16, so that the divider's load on the ring repeats exactly within the window
PERIODS = 16
# over 16 cycles from 4 ns the ring read 0.04 % fast at tt, at 1.71 and 1.89 V alike; from 10 ns it
# read within 0.005 % of its frequency over the next 30 ns
SETTLE_S = 10e-9
# the ring may run this far below 1200 MHz at 1.71 V before the window runs short
LOW_SHARE = 0.8
# the committed lock point must give 1200 MHz at the corner's own supply within this share
LOCK_TOLERANCE = 0.03
# the pad swings rail to rail on vdd at every supply, and keeps its name when the ring moves to its own rail
OUTPUT = "v(clk_out)"


def supply_deck(supply, band, vctrl, name):
    lines = [f"ring at the N = 16 lock point with Vctrl held, supply {supply:.2f} V"] + corner_includes()
    lines += parent_includes()
    lines += [f"vdd vdd 0 {supply:.4g}", ".options method=trap"]
    # the monitor's prescaler stays on, as in the loop bench, so the ring drives the same loads
    controls = {"bias_en": 1, "en": 0, "pin": 0, "mon_en": 1, "ref_in": 0}
    controls.update(bits(N_LOOP // 2 - 1, ["m0", "m1", "m2"]))
    controls.update(bits(TRIM_CODE, ["trim0", "trim1", "trim2"]))
    controls.update(bits(band, ["band0", "band1", "band2"]))
    lines += source_lines(controls, supply)

    # the ring's period moves with the time step, so every supply runs at the lock point's step
    target = F_REF * N_LOOP
    step = 1 / (POINTS_PER_CYCLE * target)
    stop = SETTLE_S + (PERIODS + 2) / (LOW_SHARE * target)
    lines += [
        f"vrns rns 0 pulse(0 {supply:.4g} {RELEASE_S:.4g} 100p 100p 1 2)",
        "rrn rns rn 10k",
        "cwrn rn 0 5f",
        f"vhold vctrl 0 {vctrl:.4f}",
        "xpll vdd 0 ref_in bias_en en rn pin mon_en band0 band1 band2 m0 m1 m2"
        " trim0 trim1 trim2 clk_out fb mon vctrl pll",
        "cload clk_out 0 0.5p",
        "cmon mon 0 5f",
        ".ic v(xpll.xosc.xring.n1)=0",
        f".tran {step:.4g} {stop:.4g} 0 {step:.4g}",
        ".control",
        "set num_threads=1",
        f"save time {OUTPUT}",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.dat {OUTPUT}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_name(supply):
    return f"supply_{round(supply * 100):d}"


def lock_point(env):
    committed_file = committed_path(env["corner"], env["temp"])
    if not committed_file.exists():
        raise BenchError(f"no committed parameter set {committed_file.relative_to(ROOT)}")
    band = int(required_module("loop").search_band(params.read(committed_file), N_LOOP))
    vctrl, kv = operating_point(committed_file, band)
    print(f"{committed_file.relative_to(ROOT)}: band {band}, 1200 MHz at {vctrl:.4f} V, "
          f"Kv {kv / 1e6:.1f} MHz/V", file=sys.stderr)
    return band, vctrl


def measure(env):
    folder = env["folder"]
    started = time.process_time()
    if round(env["vdd"], 3) not in SUPPLIES_V:
        raise BenchError(f"the corner's supply {env['vdd']:g} V is none of {SUPPLIES_V}, so the committed "
                         f"lock point cannot be checked")
    band, vctrl = lock_point(env)
    run_decks([(supply_deck(supply, band, vctrl, run_name(supply)), run_name(supply))
               for supply in SUPPLIES_V], folder)

    frequencies = {}
    for supply in SUPPLIES_V:
        path = folder / f"{run_name(supply)}.dat"
        frequencies[supply] = pushing.run_frequency(path, OUTPUT, supply / 2, SKIP_EDGES, SETTLE_S, PERIODS)
        print(f"{supply:.2f} V: {frequencies[supply] / 1e6:.3f} MHz at clk_out", file=sys.stderr)

    # the corner's own supply is the one its committed set was fitted at
    corner_supply = round(env["vdd"], 3)
    error = frequencies[corner_supply] / (F_REF * N_LOOP) - 1
    if abs(error) > LOCK_TOLERANCE:
        raise BenchError(f"band {band} at {vctrl:.4f} V runs at {frequencies[corner_supply] / 1e6:.1f} MHz on "
                         f"{corner_supply:g} V, {100 * error:+.1f} % from the committed lock point")

    cpu = time.process_time() - started + sum(CPU_SECONDS.values())
    print(f"supply bench: {cpu:.0f} s of CPU ("
          + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in CPU_SECONDS.items()) + ")",
          file=sys.stderr)
    low, middle, high = SUPPLIES_V
    return {"pushing": pushing.pushing(frequencies), "f_low_mhz": frequencies[low] / 1e6,
            "f_nominal_mhz": frequencies[middle] / 1e6, "f_high_mhz": frequencies[high] / 1e6,
            "vctrl_v": vctrl, "band": band}


def main():
    try:
        results = measure(environment())
    except (RuntimeError, OSError, KeyError, ValueError) as error:
        sys.exit(f"supply: {error}")
    print_figures(results)


if __name__ == "__main__":
    main()
