import argparse
import os
import sys

import numpy

from .figures import report, run_inputs
from .waveform import check_number, check_trace, load, rising_edges

SUPPLY_RANGE = (1.71, 1.89)
TEMPERATURE_RANGE = (-40.0, 125.0)
TEMPERATURE_STEP = 15.0
TONE_FREQUENCIES = {"1mhz": 1e6, "10mhz": 10e6}


def arguments():
    parser = argparse.ArgumentParser(prog="python3 -m measure.reference")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--nominal", required=True, help="vref at tt, 27 C and 1.8 V, in V")
    parser.add_argument("--tone", type=float, default=0.01, help="tone on vdd, in V")
    parser.add_argument("--band", type=float, default=0.01, help="settling band, share of final")
    return parser.parse_args()


def column(waves, name, path):
    if name not in waves:
        raise ValueError(f"{path.name}: no column {name}")
    return waves[name]


def at_supply(sweep, values, vdd):
    sweep, values = check_trace(sweep, values)
    index = int(numpy.argmin(abs(sweep - vdd)))
    if abs(sweep[index] - vdd) > 1e-3:
        raise ValueError(f"supply sweep has no point at {vdd} V")
    return values[index]


def supply_figures(sweep, vref, current, vdd):
    sweep, vref = check_trace(sweep, vref)
    if sweep[0] > SUPPLY_RANGE[0] + 1e-6 or sweep[-1] < SUPPLY_RANGE[1] - 1e-6:
        raise ValueError(f"supply sweep {sweep[0]:g}..{sweep[-1]:g} V misses "
                         f"{SUPPLY_RANGE[0]}..{SUPPLY_RANGE[1]} V")
    value = at_supply(sweep, vref, vdd)
    if value <= 0:
        raise ValueError(f"vref is {value:g} V at {vdd} V")
    low = at_supply(sweep, vref, SUPPLY_RANGE[0])
    high = at_supply(sweep, vref, SUPPLY_RANGE[1])
    slope = (high - low) / (SUPPLY_RANGE[1] - SUPPLY_RANGE[0])
    # the source's current is negative while it delivers power
    drawn = -at_supply(sweep, current, vdd)
    if drawn <= 0:
        raise ValueError(f"the supply delivers {drawn:g} A")
    return {
        "vref_v": value,
        "supply_ppm_per_v": abs(slope) / value * 1e6,
        "current_ua": drawn * 1e6,
    }


def off_figures(sweep, vref, current):
    sweep, vref = check_trace(sweep, vref)
    sweep, current = check_trace(sweep, current)
    return {"off_current_na": max(0.0, -current.min()) * 1e9, "off_vref_mv": abs(vref).max() * 1e3}


def tone_figures(frequency, gain, tone):
    frequency, gain = check_trace(frequency, gain)
    tone = check_number(tone, "tone", positive=True)
    if numpy.any(gain <= 0):
        raise ValueError("supply-to-vref gain is not positive")
    figures = {}
    for name, point in TONE_FREQUENCIES.items():
        if not frequency[0] <= point <= frequency[-1]:
            raise ValueError(f"ac sweep {frequency[0]:g}..{frequency[-1]:g} Hz misses {point:g} Hz")
        magnitude = numpy.exp(numpy.interp(numpy.log(point), numpy.log(frequency),
                                           numpy.log(gain)))
        figures[f"psrr_{name}_db"] = -20 * numpy.log10(magnitude)
        figures[f"tone_{name}_uv"] = tone * magnitude * 1e6
    figures["psrr_dc_db"] = -20 * numpy.log10(gain[0])
    return figures


def start_time(t, enable, vref, vdd, settled, band):
    t, vref = check_trace(t, vref)
    t, enable = check_trace(t, enable)
    rises = rising_edges(t, enable, vdd / 2)
    if rises.size != 1:
        raise ValueError(f"en rises {rises.size} times, expected once")
    rise = rises[0]

    # the run must end on the operating point, so that a block stuck at zero current never passes
    final = vref[-1]
    if abs(final - settled) > band * abs(settled):
        raise ValueError(f"vref ends at {final:.4g} V, its operating point is {settled:.4g} V")
    outside = numpy.flatnonzero((t >= rise) & (abs(vref - final) > band * abs(final)))
    if outside.size == 0:
        raise ValueError("vref never left its final band after en rose")
    last = outside[-1]
    if t[-1] - t[last] < 0.2 * (t[-1] - rise):
        raise ValueError(f"vref still moves at {t[last]:g} s, near the run's end")

    # the crossing into the band, between the last sample outside and the next
    edge = final + numpy.sign(vref[last] - final) * band * abs(final)
    crossing = t[last] + (edge - vref[last]) * (t[last + 1] - t[last]) / (vref[last + 1] - vref[last])
    return crossing - rise


def drift_figures(sweeps, nominal):
    nominal = check_number(nominal, "nominal", positive=True)
    if not sweeps:
        raise ValueError("no temperature sweep")
    lowest = numpy.inf
    highest = -numpy.inf
    for temperature, vref in sweeps:
        temperature, vref = check_trace(temperature, vref)
        if temperature[0] > TEMPERATURE_RANGE[0] or temperature[-1] < TEMPERATURE_RANGE[1]:
            raise ValueError(f"temperature sweep {temperature[0]:g}..{temperature[-1]:g} C misses "
                             f"{TEMPERATURE_RANGE[0]:g}..{TEMPERATURE_RANGE[1]:g} C")
        if numpy.diff(temperature).max() > TEMPERATURE_STEP:
            raise ValueError(f"temperature steps exceed {TEMPERATURE_STEP:g} C")
        lowest = min(lowest, vref.min())
        highest = max(highest, vref.max())
    return {
        "drift_pct": 100 * max(highest - nominal, nominal - lowest) / nominal,
        "vref_min_v": lowest,
        "vref_max_v": highest,
    }


def measure(options):
    folder, vdd = run_inputs(options)

    path = folder / "supply.dat"
    waves = load(path)
    figures = supply_figures(column(waves, "v-sweep", path), column(waves, "v(vref)", path),
                             column(waves, "i(vsup)", path), vdd)

    path = folder / "off.dat"
    waves = load(path)
    figures.update(off_figures(column(waves, "v-sweep", path), column(waves, "v(vref)", path),
                               column(waves, "i(vsup)", path)))

    path = folder / "tone.dat"
    waves = load(path)
    figures.update(tone_figures(column(waves, "frequency", path),
                                column(waves, "vm(vref)", path), options.tone))

    sweeps = []
    for name in ("drift_low.dat", "drift_high.dat"):
        path = folder / name
        waves = load(path)
        sweeps.append((column(waves, "temp-sweep", path), column(waves, "v(vref)", path)))
    figures.update(drift_figures(sweeps, options.nominal))

    # each start-up run must end where the sweeps put vref at its temperature
    runs = [("start.dat", figures["vref_v"])]
    for name, end in (("start_cold.dat", 0), ("start_hot.dat", -1)):
        runs.append((name, numpy.mean([vref[end] for _, vref in sweeps])))
    times = []
    for name, settled in runs:
        path = folder / name
        waves = load(path)
        times.append(1e9 * start_time(column(waves, "time", path), column(waves, "v(en)", path),
                                      column(waves, "v(vref)", path), vdd, settled, options.band))
    figures["start_ns"] = times[0]
    figures["start_worst_ns"] = max(times)
    return figures


if __name__ == "__main__":
    arguments_given = arguments()
    sys.exit(report("measure.reference", lambda: measure(arguments_given)))
