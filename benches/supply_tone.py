#!/usr/bin/env python3
import os
import sys
import time
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.pll_model import (F_REF, N_LOOP, BenchError, committed_path, environment,  # noqa: E402
                               first_feedback_edge, loop_deck, operating_point, print_figures,
                               required_module)
from benches.spice import CPU_SECONDS, run_deck  # noqa: E402
from measure import tone, waveform  # noqa: E402
from model import params  # noqa: E402

TONE_V = 0.01
TONE_HZ = 10e6
TONE_PERIODS = 4
# in runs of 22 settling cycles at tt and ss, the fit's residual fell to its floor of 3 to 4 ps rms by
# 10 reference cycles after the first edge, and the tone from there on stayed within 0.6 ps of its
# value after 22; the integrator's slow tail is left to the fitted drift
SETTLE_CYCLES = 10
# a few output periods past the window, so that its last edge is whole
END_PERIODS = 4


def lock_point(env):
    path = committed_path(env["corner"], env["temp"])
    if not path.exists():
        raise BenchError(f"no committed parameter set {path.relative_to(ROOT)}")
    loop = required_module("loop")
    band = int(loop.search_band(params.read(path), N_LOOP))
    vctrl, kv = operating_point(path, band)
    print(f"{path.relative_to(ROOT)}: band {band}, lock at {vctrl:.4f} V, Kv {kv / 1e6:.1f} MHz/V",
          file=sys.stderr)
    return band, vctrl


def supply_tone(env):
    folder, vdd = env["folder"], env["vdd"]
    band, vctrl = lock_point(env)
    options = {"tone": (TONE_V, TONE_HZ), "signals": ["v(clk_out)"]}

    # the reference's first edge on fb's first edge, the filter at the lock point
    ref_delay = float(first_feedback_edge(folder, vdd, band, vctrl, "tone_start", **options)[0])
    period = 1 / (N_LOOP * F_REF)
    start = ref_delay + SETTLE_CYCLES / F_REF
    stop = start + TONE_PERIODS / TONE_HZ
    run_deck(loop_deck(vdd, band, vctrl, ref_delay, stop + END_PERIODS * period, "tone", **options),
             folder, "tone")

    data = waveform.load(folder / "tone.dat")
    for name in ("v(clk_out)", "v(vctrl)"):
        if name not in data:
            raise BenchError(f"tone.dat has no column {name}")
    edges = waveform.rising_edges(data["time"], data["v(clk_out)"], vdd / 2)
    found = tone.tone_fit(edges, ref_delay, period, start, stop, TONE_HZ, F_REF)
    numpy.savetxt(folder / "edge_errors.csv", numpy.column_stack([found["grid"], found["errors"]]),
                  delimiter=",", header="grid_s,edge_error_s", comments="")

    t = data["time"]
    inside = (t >= start) & (t <= stop)
    print(f"vctrl over the window {data['v(vctrl)'][inside].min():.4f} to {data['v(vctrl)'][inside].max():.4f} V, "
          f"{found['edges']} edges", file=sys.stderr)
    return {"tone_ps": found["tone_s"] * 1e12, "tone_rms_ps": found["tone_rms_s"] * 1e12,
            "spur_75_ps": found["spur_s"] * 1e12, "drift_ps": found["drift_s"] * 1e12,
            "residual_ps": found["residual_rms_s"] * 1e12,
            "band": band, "vctrl_v": vctrl, "window_start_ns": start * 1e9, "window_stop_ns": stop * 1e9}


def main():
    started = time.process_time()
    try:
        results = supply_tone(environment())
    except (RuntimeError, OSError, KeyError, ValueError) as error:
        print(f"supply_tone: {error}", file=sys.stderr)
        return 1
    children = os.times()
    cpu = time.process_time() - started + children.children_user + children.children_system
    print(f"{cpu:.0f} s of CPU (" + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in CPU_SECONDS.items())
          + ")", file=sys.stderr)
    print_figures(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
