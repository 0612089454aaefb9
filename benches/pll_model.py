#!/usr/bin/env python3
import importlib.util
import json
import math
import os
import sys
import time
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.spice import (CPU_SECONDS, corner_includes, parent_includes, plain_deck,  # noqa: E402
                           run_deck, run_decks, source_lines)
from measure import counts, delay, drift, figures, phase, power, settle, spur, tables  # noqa: E402
from measure import waveform  # noqa: E402
from model import fit, params  # noqa: E402

F_REF = 75e6
RATIOS = (8, 10, 12, 14, 16)
BANDS = range(8)
GRID_V = (0.0, 0.45, 0.75, 1.05, 1.35)
# 35 points a ring cycle read band 0 at 0.45 V at tt 0.25 % below a run of 100 points (50 points: 0.12 %),
# and moved the transistor loop's final phase at tt by 0.2 ps and its drift by 0.8 ps against 50 points
POINTS_PER_CYCLE = 35
# the divide runs at N below 16 only count edges, as the ring bench's end runs do
COUNT_POINTS_PER_CYCLE = 20
SKIP_EDGES = 3
SETTLE_S = 4e-9
PERIODS = 2
RELEASE_S = 1e-9
FIRST_GUESS_HZ = {"tt": 1.65e9, "ss": 1.3e9, "ff": 2.1e9}
# ring frequency over its value at 0.9 V, for the first windows only
SHAPE_V = (0.0, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.5, 1.7)
SHAPE_RATIO = (0.3, 0.5, 0.68, 0.79, 0.9, 1.0, 1.09, 1.17, 1.25, 1.33, 1.45)
TEMPERATURE_SETS = {-40.0: "cold", 125.0: "hot"}
NOMINAL_TEMP = {"tt": 27.0, "ss": 125.0, "ff": -40.0}
BIAS_STEP_S = 20e-9
BIAS_STOP_S = 3e-6
BIAS_TOLERANCE = 0.05

# transistor loop at N = 16
N_LOOP = 16
TRIM_CODE = 4
PRESET_OFFSET_V = 0.02
PHASE_OFFSET_S = 1.5e-9
LOOP_RELEASE_S = 5e-9
# fb's first edge came 2.3 ns after the release at tt; a run that shows none runs again to 40 ns
FIRST_EDGE_STOPS_S = (15e-9, 40e-9)
# the phase error falls within 2 % of its 1.6 ns start by 0.45 us at every corner, so the last
# 20 reference cycles of a 0.7 us run are locked
LOOP_STOP_S = 0.7e-6
# the frequency-step run for the settling ratio; the loop settles in under 1 us at every corner
SETTLE_STEP_S = 4e-6
# the temperature sets are held to a fresh run of every band at this grid point
SET_CHECK_V = 1.05
LOCKED_CYCLES = 20
COUNT_CYCLES = 16


class BenchError(RuntimeError):
    pass


class DivideError(BenchError):
    # the dividers miscount, so no delay, fit or model figure can follow, but the count of
    # failed ratios is itself the measurement that the divider row judges
    def __init__(self, failures, message):
        super().__init__(message)
        self.failures = failures


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER",
             "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    if not folder.is_dir():
        raise BenchError(f"{folder}: not a folder")
    return {"folder": folder, "vdd": float(os.environ["SIGNOFF_VDD"]),
            "corner": os.environ["SIGNOFF_CORNER"], "temp": float(os.environ["SIGNOFF_TEMP"])}


def bits(value, names):
    return {name: (value >> index) & 1 for index, name in enumerate(names)}


def committed_path(corner, temp):
    name = corner
    if corner in NOMINAL_TEMP and temp != NOMINAL_TEMP[corner]:
        if temp not in TEMPERATURE_SETS:
            raise BenchError(f"no committed parameter set for {corner} at {temp:g} C")
        name = f"{corner}_{TEMPERATURE_SETS[temp]}"
    return ROOT / "model" / "params" / f"{name}.txt"


def required_module(name):
    path = ROOT / "model" / f"{name}.py"
    if not path.exists():
        raise BenchError(f"{path.relative_to(ROOT)} is missing")
    spec = importlib.util.spec_from_file_location(f"model.{name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# block decks

def block_figures(log, names, deck):
    return figures.pick(figures.parse_figures(log), names, deck)


def pump_measurements(folder, log):
    found = block_figures(log, ["i_up_ua", "v_top_v", "v_bottom_v", "vctrl_pin_v", "trim_min_pct",
                                "trim_1_pct", "trim_2_pct", "trim_3_pct", "trim_5_pct", "trim_6_pct",
                                "trim_max_pct"], "pump bench")
    curve = waveform.load(folder / "pump_curve.txt")
    pin = waveform.load(folder / "pin_tran.txt")
    for name, columns in (("pump_curve.txt", curve), ("pin_tran.txt", pin)):
        for column in {"pump_curve.txt": ("v-sweep", "iup", "idn"), "pin_tran.txt": ("v(vp)", "i(vsp)")}[name]:
            if column not in columns:
                raise BenchError(f"{name}: no column {column}")
    return {"v": curve["v-sweep"].tolist(), "up": curve["iup"].tolist(), "dn": curve["idn"].tolist(),
            "pin_v": pin["v(vp)"].tolist(), "pin": pin["i(vsp)"].tolist(), "itune": 47e-6,
            "trim_pct": [found["trim_min_pct"], found["trim_1_pct"], found["trim_2_pct"],
                         found["trim_3_pct"], 100.0, found["trim_5_pct"], found["trim_6_pct"],
                         found["trim_max_pct"]],
            "vmin": found["v_bottom_v"], "vmax": found["v_top_v"], "vmid": found["vctrl_pin_v"]}


def pfd_measurements(log):
    found = block_figures(log, ["reset_width_ps", "up_delay_ps", "dn_delay_ps"], "pfd bench")
    return {"reset_s": found["reset_width_ps"] * 1e-12, "up_delay_s": found["up_delay_ps"] * 1e-12,
            "dn_delay_s": found["dn_delay_ps"] * 1e-12}


def divider_measurements(folder, log, vdd):
    found = block_figures(log, ["div_ok_1200", "pre_ok_1200"], "divider bench")
    failures = int(found["div_ok_1200"] != 1) + int(found["pre_ok_1200"] != 1)
    if failures:
        raise DivideError(failures, "divider bench: fb or mon does not divide at 1200 MHz")
    data = waveform.load(folder / "divider_edges.dat")
    half = "v(xloads.xdivider.half)"
    stages = [f"v(xloads.xprescaler.ck{stage})" for stage in range(1, 5)]
    edges = {name: waveform.rising_edges(data["time"], data[name], vdd / 2)
             for name in ["v(ring)", half, "v(fb7)", "v(mon)"] + stages}
    fb = delay.chain_delay([edges["v(ring)"], edges[half], edges["v(fb7)"]], first=1)
    mon = delay.chain_delay([edges["v(ring)"]] + [edges[name] for name in stages] + [edges["v(mon)"]], first=1)
    return fb, mon


# oscillator decks: the oscillator level that the pll instantiates, with an ammeter on itune

def oscillator_lines(vdd, title):
    lines = [title] + corner_includes() + parent_includes(["divider", "ring_loads", "tuning", "oscillator"])
    lines += ["vsup vdd 0 {vdd}"]
    controls = {"bias_en": 1, "mon_en": 1}
    controls.update(bits(7, ["m0", "m1", "m2"]))
    controls.update({"band0": 0, "band1": 0, "band2": 0})
    lines += source_lines(controls, vdd)
    lines += [
        f"vrns rns 0 pulse(0 {vdd} {RELEASE_S:.4g} 100p 100p 1 2)",
        "rrn rns rn 10k",
        "cwrn rn 0 5f",
        "vtune tune 0 0.9 ac 1",
        "rtune tune vctrl 10",
        "vitune itune itune_pump 0",
        # the pump's own input device terminates itune
        "xpumpin itune_pump itune_pump 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xosc vdd vdd vdd 0 bias_en vctrl tail_nbias vmid itune band0 band1 band2 rn m0 m1 m2 mon_en ring_out"
        " clk_out fb mon oscillator",
        # outside the oscillator: the pad, the phase detector's fb flip-flop, the logic's monitor input
        # and the pll's wire on vctrl
        "cload clk_out 0 0.5p",
        "xfbload vdd 0 vdd fb vdd fb_q dffr",
        "cmon mon 0 5f",
        "cwvctrl vctrl 0 20f",
        ".ic v(xosc.xring.n1)=0",
        # a 10 gohm shunt on every node lets each run's gmin stepping end in a few hundred iterations
        ".options method=trap rshunt=1e10",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    return lines


def oscillator_deck(vdd, runs, title, pole=False):
    lines = oscillator_lines(vdd, title)
    if pole:
        # v-to-i response at mid-rail with the ring's gates as its load
        lines += ["ac dec 20 1e6 1e10", "let pole_p = mag(v(xosc.ring_pbias))",
                  "let pole_n = mag(v(xosc.ring_nbias))", "wrdata pole.dat pole_p pole_n", "destroy all"]
    lines += ["save v(ring_out) v(fb)"]
    for run in runs:
        for bit in range(3):
            lines.append(f"alter vband{bit}s dc = {((run['band'] >> bit) & 1) * vdd}")
            lines.append(f"alter vm{bit}s dc = {((run['m'] >> bit) & 1) * vdd}")
        lines += [f"alter vtune dc = {run['vctrl']:.4f}",
                  f"tran {run['tmax']:.4g} {run['tstop']:.4g} 0 {run['tmax']:.4g}",
                  f"wrdata {run['name']}.dat v(ring_out) v(fb)",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def support_deck(vdd, vtop):
    # filter alone, the v-to-i's itune over vctrl, and a bias start-up from bias_en
    lines = ["filter, tuning current and bias start-up"] + corner_includes() + parent_includes(["tuning"])
    lines += [
        "vsup vdd 0 {vdd}",
        "vfilter fnode 0 dc 0.9 ac 1",
        "xfilter fnode 0 filter",
        "ven ens 0 {vdd}",
        "ren ens en 10k",
        "cwen en 0 5f",
        "vtune vctrl 0 0.9",
        "xtuning vdd 0 en vctrl tail_nbias vmid itune ring_pbias ring_nbias tuning",
        "vitune itune itune_pump 0",
        "xpumpin itune_pump itune_pump 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        f"vens sens 0 pwl(0 0 {BIAS_STEP_S:.4g} 0 {BIAS_STEP_S + 100e-12:.4g} {vdd})",
        "rens sens sen 10k",
        "cwsen sen 0 5f",
        "vstune svctrl 0 0.9",
        "xstuning vdd 0 sen svctrl stail_nbias svmid situne sring_pbias sring_nbias tuning",
        "vsitune situne situne_pump 0",
        "xspumpin situne_pump situne_pump 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        # a 10 gohm shunt on every node lets each run's gmin stepping end in a few hundred iterations
        ".options method=trap rshunt=1e10",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "ac dec 20 1e3 1e10",
        "let y_real = real(-i(vfilter))",
        "let y_imag = imag(-i(vfilter))",
        "wrdata filter_ac.dat y_real y_imag",
        "destroy all",
        f"dc vtune 0 {vtop + 0.005:.3f} 0.01",
        "let itune_a = i(vitune)",
        "wrdata itune_dc.dat itune_a",
        "destroy all",
        f"tran 1n {BIAS_STOP_S:.4g} 0 1n",
        "let start_a = i(vsitune)",
        "wrdata bias_start.dat start_a",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def prior_frequency(corner, committed):
    # window guesses: the committed set of this corner, else the typical set scaled, else a rough shape
    margins = (0.9, 1.12)
    scale = 1.0
    if committed is None:
        typical = ROOT / "model" / "params" / "tt.txt"
        if typical.exists():
            committed = params.read(typical)
            scale = FIRST_GUESS_HZ.get(corner, 1.65e9) / FIRST_GUESS_HZ["tt"]
            margins = (0.7, 1.4)
    if committed is not None:
        grid = numpy.array(params.table(committed, "vco_v", committed["vco_points"]))

        def guess(band, vctrl):
            curve = params.table(committed, f"vco_f_{band}", committed["vco_points"])
            return scale * float(numpy.interp(vctrl, grid, curve))
        return (guess,) + margins
    f0 = FIRST_GUESS_HZ.get(corner, 1.65e9)

    def guess(band, vctrl):
        return f0 * float(numpy.interp(vctrl, SHAPE_V, SHAPE_RATIO)) / (1 + 0.47 * band)
    return guess, 0.55, 1.7


def window(f_est, low, high, cycles, start=0.0, points=POINTS_PER_CYCLE):
    # the ring's bias takes a few nanoseconds to settle after the kick, whatever its frequency
    settle_s = max(SKIP_EDGES / (low * f_est), SETTLE_S + 1 / (low * f_est))
    stop = max(start + cycles / (low * f_est), settle_s + (PERIODS + 1) / (low * f_est))
    # the step follows the expected frequency alone, since the ring's period moves with the step
    return {"tmax": 1 / (points * f_est), "tstop": stop, "points": points,
            "f_est": f_est, "low": low, "high": high}


def plan_runs(grid, guess, low, high):
    runs = []
    # the run at N = 16 is also band 0's point at the top of the grid
    for n in RATIOS:
        run = {"name": f"divide_n{n}", "band": 0, "vctrl": grid[-1], "m": n // 2 - 1, "n": n}
        points = POINTS_PER_CYCLE if n == N_LOOP else COUNT_POINTS_PER_CYCLE
        run.update(window(guess(0, grid[-1]), low, high, 2 * n + 6, RELEASE_S, points))
        runs.append(run)
    for band in BANDS:
        for k, vctrl in enumerate(grid):
            if band == 0 and k == len(grid) - 1:
                continue
            run = {"name": f"ring_b{band}_k{k}", "band": band, "vctrl": vctrl, "m": 7, "k": k}
            run.update(window(guess(band, vctrl), low, high, 0))
            runs.append(run)
    return runs


def read_run(folder, run, vdd):
    # frequency of one run, or None where the window missed the ring's actual frequency
    data = waveform.load(folder / f"{run['name']}.dat")
    ring = waveform.rising_edges(data["time"], data["v(ring_out)"], vdd / 2)
    f_hz = tables.settled_frequency(ring, SKIP_EDGES, SETTLE_S, PERIODS)
    if f_hz is None or not run["low"] * run["f_est"] <= f_hz <= run["high"] * run["f_est"]:
        return None, ring, data
    return f_hz, ring, data


def measure_runs(folder, vdd, runs, prefix, pole=False, decks=2):
    # runs shared out over the decks, retried with a wider window where the ring ran outside its own
    results = {}
    for attempt in range(3):
        shares = [runs[index::decks] for index in range(decks)]
        jobs = [(oscillator_deck(vdd, share, "ring, v-to-i and bias loaded as in the loop",
                                 pole=(pole and attempt == 0 and index == 0)), f"{prefix}_{attempt}_{index}")
                for index, share in enumerate(shares) if share]
        run_decks(jobs, folder)
        again = []
        for run in runs:
            f_hz, ring, data = read_run(folder, run, vdd)
            if f_hz is None:
                measured = None
                if ring.size >= 3:
                    measured = (ring.size - 1) / (ring[-1] - ring[0])
                f_est = measured if measured else run["f_est"] * run["low"] / 2
                retry = dict(run)
                cycles = (2 * run["n"] + 6) if "n" in run else 0
                retry.update(window(f_est, 0.7 if measured else 0.4, 1.3 if measured else 1.5, cycles,
                                    RELEASE_S if "n" in run else 0.0, run["points"]))
                again.append(retry)
            else:
                results[run["name"]] = (run, f_hz, ring, data)
        if not again:
            return results
        runs = again
    raise BenchError("ring frequency out of every window for " + ", ".join(run["name"] for run in runs))


def vtoi_pole(folder):
    # the slower of the two starving references sets the pole
    pole = waveform.load(folder / "pole.dat")
    responses = [{"frequency": pole["frequency"].tolist(), "magnitude": pole[name].tolist()}
                 for name in ("pole_p", "pole_n")]
    return min(responses, key=lambda response: fit.pole_hz(**response))


def oscillator_measurements(folder, vdd, grid, guess, low, high):
    results = measure_runs(folder, vdd, plan_runs(grid, guess, low, high), "oscillator", pole=True)

    table = numpy.zeros((len(BANDS), len(grid)))
    for band in BANDS:
        for k in range(len(grid)):
            name = "divide_n16" if (band == 0 and k == len(grid) - 1) else f"ring_b{band}_k{k}"
            table[band, k] = results[name][1]

    divide_errors = 0
    for n in RATIOS:
        run, f_hz, ring, data = results[f"divide_n{n}"]
        fb = waveform.rising_edges(data["time"], data["v(fb)"], vdd / 2)
        fb = fb[fb > RELEASE_S]
        ratios = counts.cycles_between(ring, fb)
        if len(ratios) < 2 or any(ratio != n for ratio in ratios):
            divide_errors += 1
            print(f"fb divides by {ratios} at N = {n}, band 0, {grid[-1]:.2f} V", file=sys.stderr)
    return table, divide_errors, vtoi_pole(folder)


def searched_table(folder, vdd, grid, guess, low, high, vmid, committed):
    # the loop needs the band that the search picks and that band's table: every band is run at
    # vmid, as the search holds Vctrl, then the picked band over the grid. The other bands' rows
    # come from the committed set, since the loop never leaves the picked band
    if committed is None:
        raise BenchError("no committed parameter set for the bands that the loop bench does not measure")
    loop = required_module("loop")
    mid_runs = []
    for band in BANDS:
        run = {"name": f"mid_b{band}", "band": band, "vctrl": vmid, "m": 7}
        run.update(window(guess(band, vmid), low, high, 0))
        mid_runs.append(run)
    mid = measure_runs(folder, vdd, mid_runs, "mid", pole=True)
    band = int(loop.search(lambda b: loop.count_from_frequency(mid[f"mid_b{b}"][1]), N_LOOP))
    print("ring at vmid " + ", ".join(f"band {b} {mid[f'mid_b{b}'][1] / 1e6:.1f} MHz" for b in BANDS)
          + f"; search picks band {band}", file=sys.stderr)

    runs = []
    for k, vctrl in enumerate(grid):
        run = {"name": f"ring_b{band}_k{k}", "band": band, "vctrl": vctrl, "m": 7, "k": k}
        run.update(window(guess(band, vctrl), low, high, 0))
        runs.append(run)
    picked = measure_runs(folder, vdd, runs, "band")

    committed_grid = numpy.array(params.table(committed, "vco_v", committed["vco_points"]))
    table = numpy.array([numpy.interp(grid, committed_grid,
                                      params.table(committed, f"vco_f_{b}", committed["vco_points"]))
                         for b in BANDS])
    table[band] = [picked[f"ring_b{band}_k{k}"][1] for k in range(len(grid))]
    return table, band, vtoi_pole(folder)


def support_measurements(folder, grid):
    admittance = waveform.load(folder / "filter_ac.dat")
    itune = waveform.load(folder / "itune_dc.dat")
    start = waveform.load(folder / "bias_start.dat")
    itune_grid = numpy.interp(grid, itune["v-sweep"], itune["itune_a"])
    release = BIAS_STEP_S + 50e-12
    bias_start = settle.settling_time(start["time"], start["start_a"], release, BIAS_TOLERANCE)
    return ({"frequency": admittance["frequency"].tolist(), "real": admittance["y_real"].tolist(),
             "imag": admittance["y_imag"].tolist()}, itune_grid.tolist(), bias_start)


def measure_blocks(env, bench):
    folder, vdd = env["folder"], env["vdd"]
    started = time.process_time()
    committed_file = committed_path(env["corner"], env["temp"])
    committed = params.read(committed_file) if committed_file.exists() else None

    # dividers first: where they miscount, nothing else can be measured
    logs = run_decks([(plain_deck(ROOT / "benches" / "pump.sp"), "pump"),
                      (plain_deck(ROOT / "benches" / "divider.sp"), "divider")], folder)
    div_delay, prescaler_delay = divider_measurements(folder, logs[1], vdd)
    pump = pump_measurements(folder, logs[0])
    vtop = math.floor(pump["vmax"] * 100) / 100
    if vtop <= GRID_V[-1] + 0.05:
        raise BenchError(f"pump upper limit {pump['vmax']:.3f} V lies at the top of the ring grid")
    grid = numpy.array(GRID_V + (vtop,))

    logs = run_decks([(support_deck(vdd, vtop), "support"),
                      (plain_deck(ROOT / "benches" / "pfd.sp"), "pfd")], folder)
    filter_ac, itune, bias_start = support_measurements(folder, grid)
    pfd = pfd_measurements(logs[1])

    guess, low, high = prior_frequency(env["corner"], committed)
    if bench == "model":
        table, divide_errors, pole = oscillator_measurements(folder, vdd, grid, guess, low, high)
        extra = {"divide_errors": divide_errors}
        heading = fit.title({"corner": env["corner"], "temp": env["temp"], "vdd": vdd})
    else:
        table, band, pole = searched_table(folder, vdd, grid, guess, low, high, pump["vmid"], committed)
        extra = {"search_band": band}
        heading = (f"made by the loop bench at {env['corner']}, {env['temp']:g} C, {vdd:g} V: band {band} "
                   f"measured over the grid and every band at vmid; the other bands' rows are "
                   f"{committed_file.relative_to(ROOT)}'s")

    measured = {"corner": env["corner"], "vdd": vdd, "temp": env["temp"],
                "vco_v": grid.tolist(), "vco_f": table.tolist(), "vco_itune": itune, "pole": pole,
                "pump": pump, "pfd": pfd, "filter": filter_ac, "div_delay_s": div_delay,
                "prescaler_delay_s": prescaler_delay, "bias_start_s": bias_start}
    measured.update(extra)
    (folder / "measurements.json").write_text(json.dumps(measured, indent=1))
    values = fit.fit(measured)
    params.write(folder / "params.txt", values, heading)
    children = os.times()
    cpu = time.process_time() - started + children.children_user + children.children_system
    return measured, values, committed_file, committed, cpu


def set_drift_pct(fresh, committed, point):
    # largest difference of the fresh ring frequencies from the set's table at one grid point, in %
    count = int(committed["vco_points"])
    if not 0 <= point < count:
        raise BenchError(f"grid point {point} is not in the set's {count} points")
    if sorted(fresh) != list(BANDS):
        raise BenchError(f"fresh frequencies for bands {sorted(fresh)}, expected {list(BANDS)}")
    worst = 0.0
    for band in BANDS:
        stored = params.table(committed, f"vco_f_{band}", count)[point]
        if not isinstance(stored, float) or stored <= 0 or not fresh[band] > 0:
            raise BenchError(f"band {band}: no positive frequency to compare ({stored!r}, {fresh[band]!r})")
        worst = max(worst, abs(fresh[band] / stored - 1) * 100)
    return worst


def temperature_set_drift(env):
    # a temperature set's ring, run again at its temperature: every band at the grid point by which the
    # slower bands lock, compared with the set's table there
    committed_file = committed_path(env["corner"], env["temp"])
    if not committed_file.exists():
        raise BenchError(f"no committed parameter set {committed_file.relative_to(ROOT)}")
    committed = params.read(committed_file)
    grid = params.table(committed, "vco_v", int(committed["vco_points"]))
    if SET_CHECK_V not in grid:
        raise BenchError(f"{committed_file.relative_to(ROOT)} has no grid point at {SET_CHECK_V} V")
    point = grid.index(SET_CHECK_V)
    guess, low, high = prior_frequency(env["corner"], committed)
    runs = []
    for band in BANDS:
        run = {"name": f"set_b{band}", "band": band, "vctrl": SET_CHECK_V, "m": 7}
        run.update(window(guess(band, SET_CHECK_V), low, high, 0))
        runs.append(run)
    # one deck: each deck reads the kit's models and expands the netlist again, about 15 s of CPU,
    # and this bench is short enough to run on one core
    measured = measure_runs(env["folder"], env["vdd"], runs, "set", decks=1)
    fresh = {band: measured[f"set_b{band}"][1] for band in BANDS}
    print(f"{committed_file.relative_to(ROOT)} at {SET_CHECK_V} V: "
          + ", ".join(f"band {band} {fresh[band] / 1e6:.1f} MHz against "
                      f"{params.table(committed, f'vco_f_{band}', len(grid))[point] / 1e6:.1f}" for band in BANDS),
          file=sys.stderr)
    return {"set_drift_pct": set_drift_pct(fresh, committed, point)}


def print_figures(results):
    for name, value in results.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")


def model_figures(values, committed_file, committed):
    if committed is None:
        raise BenchError(f"no committed parameter set {committed_file.relative_to(ROOT)} to compare the fit with")
    drift_pct, key = drift.drift_pct(values, committed)
    print(f"largest drift against {committed_file.relative_to(ROOT)} at {key}", file=sys.stderr)
    return {"fit_drift_pct": drift_pct}


def loop_model_figures(env, measured):
    # the loop model, the reset-to-lock run and the jitter estimate
    results = {}
    folder = env["folder"]
    params_path = folder / "params.txt"
    loop = required_module("loop")
    bw_hz, peaking_db = loop.bandwidth_peaking(params.read(params_path))
    results["bw_mhz"] = bw_hz / 1e6
    results["peaking_db"] = peaking_db

    noise = required_module("noise")
    noise_folder = folder / "noise"
    noise_folder.mkdir(exist_ok=True)
    estimate = noise.estimate(noise_folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                              env["vdd"], params.read(params_path))
    results["rj_ps"] = estimate["rj_ps"]["total"]
    noise.write_table(estimate, folder / "phase_noise.csv")

    # the ring's jitter joins the parameter set before the model runs from reset
    measured["ring_jitter_s"] = float(estimate["ring_jitter_s"])
    (folder / "measurements.json").write_text(json.dumps(measured, indent=1))
    params.write(params_path, fit.fit(measured), fit.title(measured))

    run_sv = required_module("run_sv")
    sv_folder = folder / "lock_from_reset"
    sv_folder.mkdir(exist_ok=True)
    lock = run_sv.lock_from_reset(str(params_path), N_LOOP, str(sv_folder))
    if lock["lock_s"] is None:
        raise BenchError("the model did not lock from reset at N = 16")
    results["lock_us"] = (lock["lock_s"] - lock["release_s"]) * 1e6
    trace = lock["trace"]
    numpy.savetxt(folder / "lock_trace.csv",
                  numpy.column_stack([numpy.asarray(trace["time_s"]) - lock["release_s"], trace["vctrl"],
                                      trace["ring_hz"], trace["state"], trace["band"]]),
                  delimiter=",", header="time_s,vctrl,ring_hz,state,band", comments="", fmt="%.9g")
    step_folder = folder / "settling_step"
    step_folder.mkdir(exist_ok=True)
    results["settle_ratio"] = settle_ratio(run_sv, str(params_path), loop.load(params.read(params_path)), loop,
                                           str(step_folder))
    return results


def settle_ratio(run_sv, params_path, values, loop, folder):
    # the formula describes a frequency step, so the loop closes at vmid in the searched band with the
    # first reference edge on the first feedback edge, and settles with no initial phase error
    band = loop.search_band(values, N_LOOP)
    vmid = values["vmid_v"]
    probe = run_sv.step_response(params_path, band, vmid, 1.0, LOOP_RELEASE_S, LOOP_RELEASE_S + 40e-9,
                                 N_LOOP, folder)
    fb = numpy.asarray(probe["fb_edges"], dtype=float)
    fb = fb[fb > LOOP_RELEASE_S]
    if fb.size == 0:
        raise BenchError("the model's divider gave no feedback edge after reset release")
    first = float(fb[0])
    response = run_sv.step_response(params_path, band, vmid, first, LOOP_RELEASE_S,
                                     LOOP_RELEASE_S + SETTLE_STEP_S, N_LOOP, folder)
    target = F_REF * N_LOOP
    f_close = float(values["_curves"][band](vmid))
    t, f_ring = tables.divided_frequency(response["fb_edges"], N_LOOP, first, f_close)
    settling = settle.settling_time(t, f_ring, first, 1e-3, final=target)
    zeta, omega_n = loop.natural(values, N_LOOP)
    return tables.settle_ratio(settling, abs(f_close - target), 1e-3 * target, zeta, omega_n)


def operating_point(env_params, band):
    loop = required_module("loop")
    point = loop.operating_point(params.read(env_params), N_LOOP, band)
    return float(point["vctrl"]), float(point["kv_hz_per_v"])


# transistor loop

def loop_deck(vdd, band, vctrl_start, ref_delay, stop, name, tone=None, signals=()):
    lines = ["closed loop at N = 16 from a preset band and control voltage"] + corner_includes()
    lines += parent_includes()
    supply = "vdd vdd 0 {vdd}"
    if tone is not None:
        amplitude, frequency = tone
        supply = f"vdd vdd 0 sin({{vdd}} {amplitude:.6g} {frequency:.9g})"
    lines += [supply, ".options method=trap"]
    controls = {"bias_en": 1, "pin": 0, "mon_en": 1}
    controls.update(bits(N_LOOP // 2 - 1, ["m0", "m1", "m2"]))
    controls.update(bits(TRIM_CODE, ["trim0", "trim1", "trim2"]))
    controls.update(bits(band, ["band0", "band1", "band2"]))
    lines += source_lines(controls, vdd)
    period = 1 / F_REF
    step = 1 / (POINTS_PER_CYCLE * F_REF * N_LOOP)
    vectors = " ".join(["v(xpll.ref)", "v(fb)", "v(vctrl)", "v(mon)", "i(vdd)"] + list(signals))
    lines += [
        # enable and divider reset released together, once the ring runs
        f"vrns rns 0 pwl(0 0 {LOOP_RELEASE_S:.4g} 0 {LOOP_RELEASE_S + 100e-12:.4g} {vdd})",
        "rrn rns rn 2k",
        "cwrn rn 0 5f",
        f"vens ens 0 pwl(0 0 {LOOP_RELEASE_S:.4g} 0 {LOOP_RELEASE_S + 100e-12:.4g} {vdd})",
        "ren ens en 2k",
        "cwen en 0 5f",
        f"vrefs refs 0 pulse(0 {vdd} {ref_delay:.6g} 100p 100p {period / 2 - 100e-12:.6g} {period:.6g})",
        "rrefs refs ref_in 200",
        "cwref ref_in 0 20f",
        "xpll vdd 0 ref_in bias_en en rn pin mon_en band0 band1 band2 m0 m1 m2"
        " trim0 trim1 trim2 clk_out fb mon vctrl pll",
        "cload clk_out 0 0.5p",
        "cmon mon 0 5f",
        f".ic v(vctrl)={vctrl_start:.4f} v(xpll.xfilter.z)={vctrl_start:.4f} v(xpll.xosc.xring.n1)=0",
        f".tran {step:.4g} {stop:.4g} 0 {step:.4g}",
        ".control",
        "set num_threads=1",
        f"save time {vectors}",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.dat {vectors}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def first_feedback_edge(folder, vdd, band, vctrl_start, name, **options):
    # the reference stays low through these runs
    for stop in FIRST_EDGE_STOPS_S:
        run_deck(loop_deck(vdd, band, vctrl_start, 1.0, stop, name, **options), folder, name)
        start = waveform.load(folder / f"{name}.dat")
        first_fb = waveform.rising_edges(start["time"], start["v(fb)"], vdd / 2)
        if first_fb.size:
            return first_fb
    raise BenchError("the divider gave no feedback edge after reset release")


def transistor_loop(env, band):
    folder, vdd = env["folder"], env["vdd"]
    threshold = vdd / 2
    vctrl_lock, kv = operating_point(folder / "params.txt", band)
    print(f"band {band}, lock at {vctrl_lock:.4f} V and Kv {kv / 1e6:.1f} MHz/V from model/loop.py",
          file=sys.stderr)

    vctrl_start = vctrl_lock + PRESET_OFFSET_V
    first_fb = first_feedback_edge(folder, vdd, band, vctrl_start, "loop_start")
    ref_delay = first_fb[0] + PHASE_OFFSET_S

    run_deck(loop_deck(vdd, band, vctrl_start, ref_delay, LOOP_STOP_S, "loop"), folder, "loop")
    data = waveform.load(folder / "loop.dat")
    t = data["time"]
    ref_edges = waveform.rising_edges(t, data["v(xpll.ref)"], threshold)
    fb_edges = waveform.rising_edges(t, data["v(fb)"], threshold)
    ref_edges = ref_edges[ref_edges < t[-1] - 0.5 / F_REF]
    errors = phase.phase_errors(ref_edges, fb_edges, 1 / F_REF)
    lock = phase.lock_figures(errors, last=LOCKED_CYCLES)

    locked_start = ref_edges[-LOCKED_CYCLES - 1]
    locked_stop = ref_edges[-1]
    power_mw = power.supply_power_mw(t, data["i(vdd)"], vdd, locked_start, locked_stop)
    ripple = spur.tone_amplitude(t, data["v(vctrl)"], F_REF, locked_start, locked_stop)
    spur_dbc = spur.reference_spur_dbc(ripple, kv, F_REF)
    count_stop = locked_start + COUNT_CYCLES / F_REF
    monitor = counts.count_rising(t, data["v(mon)"], threshold, locked_start, count_stop)

    numpy.savetxt(folder / "phase_errors.csv", numpy.column_stack([ref_edges, errors]),
                  delimiter=",", header="ref_edge_s,phase_error_s", comments="")

    results = {"band": band, "vctrl_lock_v": vctrl_lock, "vctrl_start_v": vctrl_start,
               "kv_mhz_per_v": kv / 1e6}
    results.update(lock)
    results.update({"power_mw": power_mw, "vctrl_ripple_mv": ripple * 1e3, "spur_dbc": spur_dbc,
                    "monitor_count": monitor})
    preset = {"band": band, "vctrl_start": vctrl_start, "ref_delay": ref_delay,
              "first_fb": float(first_fb[0]), "ref_edges": ref_edges, "errors": errors}
    return results, preset


def model_comparison(env, preset):
    run_sv = required_module("run_sv")
    folder = env["folder"] / "step_response"
    folder.mkdir(exist_ok=True)
    params_path = str(env["folder"] / "params.txt")

    # the model's own first feedback edge, found as the transistor run found its own
    probe = run_sv.step_response(params_path, preset["band"], preset["vctrl_start"], 1.0,
                                 LOOP_RELEASE_S, LOOP_RELEASE_S + 40e-9, N_LOOP, str(folder))
    fb = numpy.asarray(probe["fb_edges"], dtype=float)
    fb = fb[fb > LOOP_RELEASE_S]
    if fb.size == 0:
        raise BenchError("the model's divider gave no feedback edge after reset release")

    # the same error at the detector's inputs on the first reference edge, which puts the
    # reference buffer's delay of the transistor run into the model's reference
    ref_delay = fb[0] - preset["errors"][0]
    shift = ref_delay - preset["ref_edges"][0]
    response = run_sv.step_response(params_path, preset["band"], preset["vctrl_start"], ref_delay,
                                    LOOP_RELEASE_S, LOOP_STOP_S + shift, N_LOOP, str(folder))
    ref_model = numpy.asarray(response["ref_edges"], dtype=float)
    fb_model = numpy.asarray(response["fb_edges"], dtype=float)
    ref_model = ref_model[ref_model < LOOP_STOP_S + shift - 0.5 / F_REF]
    errors_model = phase.phase_errors(ref_model, fb_model, 1 / F_REF)
    numpy.savetxt(env["folder"] / "model_phase_errors.csv", numpy.column_stack([ref_model, errors_model]),
                  delimiter=",", header="ref_edge_s,phase_error_s", comments="")
    print(f"initial phase error {preset['errors'][0] * 1e12:.1f} ps on transistors, "
          f"{errors_model[0] * 1e12:.1f} ps in the model", file=sys.stderr)
    return {"model_error_pct": tables.trajectory_error_pct(preset["errors"], errors_model)}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("model", "loop", "tempset"):
        print("usage: python3 benches/pll_model.py model|loop|tempset", file=sys.stderr)
        return 2
    bench = sys.argv[1]
    try:
        env = environment()
        if bench == "tempset":
            print_figures(temperature_set_drift(env))
            return 0
        measured, values, committed_file, committed, cpu = measure_blocks(env, bench)
        print(f"block measurements and fit: {cpu:.0f} s of CPU ("
              + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in CPU_SECONDS.items()) + ")",
              file=sys.stderr)
        if bench == "model":
            results = {"divide_errors": measured["divide_errors"]}
            results.update(loop_model_figures(env, measured))
            results.update(model_figures(values, committed_file, committed))
        else:
            results, preset = transistor_loop(env, measured["search_band"])
            results.update(model_comparison(env, preset))
    except DivideError as error:
        print(f"pll_model {bench}: {error}; no other figure can be measured", file=sys.stderr)
        if bench != "model":
            return 1
        print_figures({"divide_errors": error.failures})
        return 0
    except (RuntimeError, OSError, KeyError, ValueError) as error:
        print(f"pll_model {bench}: {error}", file=sys.stderr)
        return 1
    print_figures(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
