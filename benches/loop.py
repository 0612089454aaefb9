#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.spice import run_deck, source_lines  # noqa: E402
from measure import bands, counts, frequency, phase, power, spur, waveform  # noqa: E402

F_REF = 75e6
N = 16
F_TARGET = F_REF * N
M_CODE = N // 2 - 1
TRIM_CODE = 4
PRESET_OFFSET_V = 0.02
OFFSET_V = 0.3
PHASE_OFFSET_S = 1.5e-9
RELEASE_S = 5e-9
STOP_S = 1.2e-6
LOCKED_CYCLES = 20
COUNT_CYCLES = 16


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"loop: {', '.join(missing)} not set")
    return Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])


def bits(value, names):
    return {name: (value >> index) & 1 for index, name in enumerate(names)}


def common_lines(vdd):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    return [
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/circuits/pfd.spice",
        f".include {ROOT}/circuits/divider.spice",
        f".include {ROOT}/circuits/pll.spice",
        f".param vdd={vdd}",
        "vdd vdd 0 {vdd}",
        "vdrive drive 0 {vdd}",
        ".options method=trap",
    ]


def oscillator_deck(vdd, band_list, vctrl_list, stop):
    # ring, V-to-I and bias alone, loaded as in the loop, pump and phase detector idle
    lines = ["oscillator gain at the loop's band"] + common_lines(vdd)
    controls = {"bias_en": 1, "en": 0, "rn": 1, "pin": 0, "mon_en": 1}
    controls.update(bits(M_CODE, ["m0", "m1", "m2"]))
    controls.update(bits(TRIM_CODE, ["trim0", "trim1", "trim2"]))
    controls.update({"band0": 0, "band1": 0, "band2": 0})
    lines += source_lines(controls, vdd)
    lines += [
        "vref ref_in 0 0",
        "vtune tune 0 0.9",
        "rtune tune vctrl 10",
        "xpll vdd 0 ref_in bias_en en rn pin mon_en band0 band1 band2 m0 m1 m2"
        " trim0 trim1 trim2 clk_out fb mon vctrl pll",
        "cload clk_out 0 0.5p",
        ".ic v(xpll.xring.n1)=0",
        f".tran {1 / (50 * 2.5e9):.4g} {stop:.4g}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for band in band_list:
        for vctrl in vctrl_list:
            lines += [f"alter vband{bit}s dc = {((band >> bit) & 1) * vdd}" for bit in range(3)]
            lines += [f"alter vtune dc = {vctrl:.4f}", "run",
                      f"wrdata osc_b{band}_v{round(vctrl * 1000):04d}.dat v(xpll.ring_out)",
                      "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure_oscillator(folder, vdd, band_list, vctrl_list):
    table = {}
    for band in band_list:
        for vctrl in vctrl_list:
            data = waveform.load(folder / f"osc_b{band}_v{round(vctrl * 1000):04d}.dat")
            table[band, vctrl] = frequency.frequency(data["time"], data["v(xpll.ring_out)"], vdd / 2, skip=3)
    return table


def loop_deck(vdd, band, vctrl_start, ref_delay, stop, name):
    lines = ["closed loop at N = 16 from a preset band and control voltage"] + common_lines(vdd)
    controls = {"bias_en": 1, "pin": 0, "mon_en": 1}
    controls.update(bits(M_CODE, ["m0", "m1", "m2"]))
    controls.update(bits(TRIM_CODE, ["trim0", "trim1", "trim2"]))
    controls.update(bits(band, ["band0", "band1", "band2"]))
    lines += source_lines(controls, vdd)
    period = 1 / F_REF
    lines += [
        # enable and divider reset released together, once the ring runs
        f"vrns rns 0 pwl(0 0 {RELEASE_S:.4g} 0 {RELEASE_S + 100e-12:.4g} {vdd})",
        "rrn rns rn 2k",
        "cwrn rn 0 5f",
        f"vens ens 0 pwl(0 0 {RELEASE_S:.4g} 0 {RELEASE_S + 100e-12:.4g} {vdd})",
        "ren ens en 2k",
        "cwen en 0 5f",
        f"vrefs refs 0 pulse(0 {vdd} {ref_delay:.6g} 100p 100p {period / 2 - 100e-12:.6g} {period:.6g})",
        "rrefs refs ref_in 200",
        "cwref ref_in 0 20f",
        "xpll vdd 0 ref_in bias_en en rn pin mon_en band0 band1 band2 m0 m1 m2"
        " trim0 trim1 trim2 clk_out fb mon vctrl pll",
        "cload clk_out 0 0.5p",
        f".ic v(vctrl)={vctrl_start:.4f} v(xpll.xfilter.z)={vctrl_start:.4f} v(xpll.xring.n1)=0",
        f".tran {1 / (50 * F_TARGET):.4g} {stop:.4g} 0 {1 / (50 * F_TARGET):.4g}",
        ".control",
        "set num_threads=1",
        "save time v(xpll.ref) v(fb) v(vctrl) v(mon) i(vdd)",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.dat v(xpll.ref) v(fb) v(vctrl) v(mon) i(vdd)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    folder, vdd = environment()
    threshold = vdd / 2

    mid = 0.9
    run_deck(oscillator_deck(vdd, range(8), [mid], 25e-9), folder, "oscillator_bands")
    table = measure_oscillator(folder, vdd, range(8), [mid])
    band = bands.nearest_band({band: table[band, mid] for band in range(8)}, F_TARGET)

    # first guess from I_ring = (Vctrl + I_x R_v)/R_v, then a line through two points
    guess = F_TARGET / table[band, mid] * (mid + OFFSET_V) - OFFSET_V
    points = [round(guess - 0.05, 3), round(guess + 0.05, 3)]
    run_deck(oscillator_deck(vdd, [band], points, 25e-9), folder, "oscillator_gain")
    table.update(measure_oscillator(folder, vdd, [band], points))
    vctrl_lock, kv = bands.lock_point(points[0], table[band, points[0]],
                                      points[1], table[band, points[1]], F_TARGET)

    vctrl_start = vctrl_lock + PRESET_OFFSET_V
    run_deck(loop_deck(vdd, band, vctrl_start, 1.0, 40e-9, "loop_start"), folder, "loop_start")
    start = waveform.load(folder / "loop_start.dat")
    first_fb = waveform.rising_edges(start["time"], start["v(fb)"], threshold)
    if first_fb.size == 0:
        sys.exit("loop: the divider gave no feedback edge after reset release")
    ref_delay = first_fb[0] + PHASE_OFFSET_S

    run_deck(loop_deck(vdd, band, vctrl_start, ref_delay, STOP_S, "loop"), folder, "loop")
    data = waveform.load(folder / "loop.dat")
    t = data["time"]
    ref_edges = waveform.rising_edges(t, data["v(xpll.ref)"], threshold)
    fb_edges = waveform.rising_edges(t, data["v(fb)"], threshold)
    ref_edges = ref_edges[ref_edges < t[-1] - 0.5 / F_REF]
    errors = phase.phase_errors(ref_edges, fb_edges, 1 / F_REF)
    figures = phase.lock_figures(errors, last=LOCKED_CYCLES)

    locked_start = ref_edges[-LOCKED_CYCLES - 1]
    locked_stop = ref_edges[-1]
    power_mw = power.supply_power_mw(t, data["i(vdd)"], vdd, locked_start, locked_stop)
    ripple = spur.tone_amplitude(t, data["v(vctrl)"], F_REF, locked_start, locked_stop)
    spur_dbc = spur.reference_spur_dbc(ripple, kv, F_REF)
    count_stop = locked_start + COUNT_CYCLES / F_REF
    monitor = counts.count_rising(t, data["v(mon)"], threshold, locked_start, count_stop)

    numpy.savetxt(folder / "phase_errors.csv",
                  numpy.column_stack([ref_edges, errors]), delimiter=",",
                  header="ref_edge_s,phase_error_s", comments="")

    print(f"band = {band}")
    print(f"vctrl_lock_v = {vctrl_lock:.4f}")
    print(f"vctrl_start_v = {vctrl_start:.4f}")
    print(f"kv_mhz_per_v = {kv / 1e6:.1f}")
    for name in ["initial_phase_ps", "final_phase_ps", "phase_drift_ps"]:
        print(f"{name} = {figures[name]:.1f}")
    print(f"power_mw = {power_mw:.3f}")
    print(f"vctrl_ripple_mv = {ripple * 1e3:.4f}")
    print(f"spur_dbc = {spur_dbc:.1f}")
    print(f"monitor_count = {monitor}")


if __name__ == "__main__":
    main()
