import argparse
import os
import sys

import numpy

from .figures import report, run_inputs
from .waveform import check_number, check_trace, load, read_table, rising_edges

LOADS = ("0.15", "3")
TONE_POINTS = {"1mhz": 1e6, "10mhz": 10e6}
BAND_TOP = 10e6
DC_POINT = 1e3
RATIO = 20 / 17
RING_CYCLES = 8
REFERENCE_HZ = 75e6
EDGES_A_PERIOD = 3
# the long run's events, as the bench sets them
STEP_DOWN_S = 3e-6
STEP_UP_S = 4e-6
STOP_S = 5.5e-6
RESTART_S = 7.5e-6
PUMP_WINDOW_S = (4.6e-6, 5.4e-6)


def arguments():
    parser = argparse.ArgumentParser(prog="python3 -m measure.regulator")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--band", type=float, default=0.01, help="settling band, share of final")
    return parser.parse_args()


def column(waves, name, path):
    if name not in waves:
        raise ValueError(f"{path.name}: no column {name}")
    return waves[name]


def read_point(path):
    # an operating point as wrdata writes it: a header and one row
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from error
    if len(lines) != 2:
        raise ValueError(f"{path}: expected a header and one row, found {len(lines)} lines")
    names, values = lines
    if len(names) != len(values):
        raise ValueError(f"{path}: {len(values)} values under {len(names)} names")
    try:
        numbers = [float(value) for value in values]
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from error
    if not all(numpy.isfinite(numbers)):
        raise ValueError(f"{path}: non-finite value")
    point = dict(zip(names, numbers))
    missing = [name for name in ("v(vreg)", "v(vref)", "i(vsup)") if name not in point]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    return point


def operating_figures(point, load_amps):
    vreg = point["v(vreg)"]
    vref = point["v(vref)"]
    if vref <= 0:
        raise ValueError(f"vref is {vref:g} V")
    # a second operating point with the pass device fully on would sit far from the ratio
    if abs(vreg / vref - RATIO) > 0.05 * RATIO:
        raise ValueError(f"vreg {vreg:.4g} V is not {RATIO:.4f} x vref {vref:.4g} V")
    # the source's current is negative while it delivers power; it feeds the regulator, its doubler
    # and the clock buffer, and the bandgap has its own
    own = -point["i(vsup)"] - load_amps
    if own <= 0:
        raise ValueError(f"the regulator draws {own:g} A")
    return vreg, own


def loop_gain(voltage_run, current_run):
    # double injection at the break: run 1 drives the series source, run 2 the shunt current.
    # at the break, v_fb = h v_fbin - z i and i + i_inj = y v_fbin, with i from fb to fbin
    d1, l1, i1 = voltage_run
    d2, l2, i2 = current_run
    if numpy.any(l1 == 0):
        raise ValueError("voltage injection leaves fbin at zero")
    admittance = i1 / l1
    determinant = -l1 * i2 + i1 * l2
    if numpy.any(determinant == 0):
        raise ValueError("double injection runs are not independent")
    forward = (-d1 * i2 + i1 * d2) / determinant
    source = (l1 * d2 - d1 * l2) / determinant
    return -forward / (1 + source * admittance)


def phase_margin(frequency, gain):
    frequency, magnitude = check_trace(frequency, numpy.abs(gain))
    if magnitude[0] <= 1:
        raise ValueError(f"loop gain is {20 * numpy.log10(magnitude[0]):.1f} dB at "
                         f"{frequency[0]:g} Hz, under unity")
    below = numpy.flatnonzero(magnitude <= 1)
    if below.size == 0:
        raise ValueError(f"loop gain stays above unity up to {frequency[-1]:g} Hz")
    k = below[0]
    # log-linear crossing, then the phase there unwrapped from the start of the sweep
    span = numpy.log(magnitude[k - 1]) - numpy.log(magnitude[k])
    share = numpy.log(magnitude[k - 1]) / span
    crossing = numpy.exp(numpy.log(frequency[k - 1]) + share *
                         (numpy.log(frequency[k]) - numpy.log(frequency[k - 1])))
    phase = numpy.degrees(numpy.unwrap(numpy.angle(gain)))
    phase -= 360 * numpy.round(phase[0] / 360)
    # in this form a negative-feedback loop starts near 0 degrees
    if abs(phase[0]) > 90:
        raise ValueError(f"loop phase is {phase[0]:.0f} degrees at {frequency[0]:g} Hz; "
                         "the feedback is not negative")
    at_crossing = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return 180 + at_crossing, crossing


def log_interp(frequency, values, point):
    if not frequency[0] <= point <= frequency[-1]:
        raise ValueError(f"ac sweep {frequency[0]:g}..{frequency[-1]:g} Hz misses {point:g} Hz")
    return numpy.exp(numpy.interp(numpy.log(point), numpy.log(frequency), numpy.log(values)))


def rejection_figures(frequency, gain):
    frequency, gain = check_trace(frequency, gain)
    if numpy.any(gain <= 0):
        raise ValueError("supply-to-vreg gain is not positive")
    if frequency[0] > DC_POINT * 1.001:
        raise ValueError(f"ac sweep starts at {frequency[0]:g} Hz, above {DC_POINT:g} Hz")
    figures = {"dc": -20 * numpy.log10(gain[0])}
    for name, point in TONE_POINTS.items():
        figures[name] = -20 * numpy.log10(log_interp(frequency, gain, point))
    inside = frequency <= BAND_TOP * 1.001
    figures["band"] = -20 * numpy.log10(gain[inside].max())
    return figures


def settle_after(t, v, start, end, band):
    # time from start until v stays within band of its value at end, and the largest excursion
    window = (t >= start) & (t <= end)
    if numpy.count_nonzero(window) < 3:
        raise ValueError(f"no samples between {start:g} and {end:g} s")
    final = numpy.interp(end, t, v)
    times, values = t[window], v[window]
    outside = numpy.flatnonzero(abs(values - final) > band * abs(final))
    peak = abs(values - final).max()
    if outside.size == 0:
        return 0.0, peak
    last = outside[-1]
    if last == times.size - 1:
        raise ValueError(f"vreg still outside its band at {end:g} s")
    if times[-1] - times[last] < 0.2 * (end - start):
        raise ValueError(f"vreg still moves at {times[last]:g} s, near {end:g} s")
    return times[last + 1] - start, peak


def start_time(t, enable, vreg, loaded, vdd, band, end):
    # time from en until vreg stays within band of its loaded operating point
    t, vreg = check_trace(t, vreg)
    t, enable = check_trace(t, enable)
    rises = rising_edges(t, enable, vdd / 2)
    if rises.size != 1:
        raise ValueError(f"en rises {rises.size} times, expected once")
    if rises[0] >= end:
        raise ValueError(f"en rises at {rises[0]:g} s, not before {end:g} s")
    window = (t >= rises[0]) & (t <= end)
    outside = numpy.flatnonzero(abs(vreg[window] - loaded) > band * loaded)
    if outside.size == 0:
        return 0.0
    times = t[window]
    if outside[-1] == times.size - 1:
        raise ValueError(f"vreg is {vreg[window][-1]:.4g} V at {end:g} s, not within "
                         f"{100 * band:g} % of its loaded operating point {loaded:.4g} V")
    return times[outside[-1] + 1] - rises[0]


def step_figures(t, enable, vreg, load_set, loaded, vdd, band, end=STOP_S):
    t, vreg = check_trace(t, vreg)
    t, load_set = check_trace(t, load_set)
    middle = (load_set.max() + load_set.min()) / 2
    falls = rising_edges(t, -load_set, -middle)
    climbs = rising_edges(t, load_set, middle)
    if falls.size != 1 or climbs.size != 1 or not falls[0] < climbs[0] < end:
        raise ValueError(f"the load must step down once and then up once before {end:g} s")
    # each step settles before the next one, so the sample before a step is the level it left
    guard = 5e-9
    down, down_peak = settle_after(t, vreg, falls[0], climbs[0] - guard, band)
    up, up_peak = settle_after(t, vreg, climbs[0], end - guard, band)
    return {
        "start_ns": 1e9 * start_time(t, enable, vreg, loaded, vdd, band, falls[0] - guard),
        "settle_ns": 1e9 * max(down, up),
        "step_peak_mv": 1e3 * max(down_peak, up_peak),
    }


def tone_amplitude(t, v, frequency, start, stop):
    # amplitude of one frequency by least squares over a window, the mean removed
    periods = numpy.floor((stop - start) * frequency)
    if periods < 10:
        raise ValueError(f"{start:g} to {stop:g} s holds under ten periods of {frequency:g} Hz")
    # whole periods only, and a slope beside the mean, so that a drift leaks nothing into the tone
    window = (t >= start) & (t < start + periods / frequency)
    if numpy.count_nonzero(window) < 20:
        raise ValueError(f"no samples between {start:g} and {stop:g} s")
    times, values = t[window], v[window]
    basis = numpy.column_stack([numpy.ones_like(times), times - times.mean(),
                                numpy.cos(2 * numpy.pi * frequency * times),
                                numpy.sin(2 * numpy.pi * frequency * times)])
    coefficients = numpy.linalg.lstsq(basis, values, rcond=None)[0]
    return float(numpy.hypot(coefficients[2], coefficients[3]))


def pump_figures(t, vreg, vboost, clock_on):
    t, vreg = check_trace(t, vreg)
    t, vboost = check_trace(t, vboost)
    t, clock_on = check_trace(t, clock_on)
    start, stop = PUMP_WINDOW_S
    stopped = rising_edges(t, -clock_on, -0.5)
    restarted = rising_edges(t, clock_on, 0.5)
    if stopped.size != 1 or restarted.size != 1 or not stop < stopped[0] < restarted[0]:
        raise ValueError("the reference must run, stop once and return once")
    window = (t >= start) & (t <= stop)
    if numpy.count_nonzero(window) < 20:
        raise ValueError(f"no samples between {start:g} and {stop:g} s")
    before = vreg[window].mean()

    # the stop and the return, against vreg before the stop
    after = t >= stopped[0]
    sag = before - vreg[after].min()
    late = t >= restarted[0]
    outside = numpy.flatnonzero(abs(vreg[late] - before) > 0.005 * before)
    if outside.size and outside[-1] == numpy.count_nonzero(late) - 1:
        raise ValueError(f"vreg has not come back within 0.5 % of {before:.4g} V by {t[-1]:g} s")
    recovery = t[late][outside[-1] + 1] - restarted[0] if outside.size else 0.0
    return {
        "vboost_v": vboost[window].mean(),
        "vboost_ripple_mv": 1e3 * numpy.ptp(vboost[window]),
        "pump_ripple_uv": 1e6 * tone_amplitude(t, vreg, REFERENCE_HZ, start, stop),
        "stop_sag_mv": 1e3 * sag,
        "stop_vboost_min_v": vboost[(t >= stopped[0]) & (t <= restarted[0])].min(),
        "stop_recovery_ns": 1e9 * recovery,
    }


def running_mean(t, v, span, times):
    # mean of v over span centred on each of times, from its cumulative trapezoid integral
    area = numpy.concatenate(([0.0], numpy.cumsum(numpy.diff(t) * (v[1:] + v[:-1]) / 2)))
    after = numpy.interp(times + span / 2, t, area)
    before = numpy.interp(times - span / 2, t, area)
    return (after - before) / span


def ring_figures(t, vreg, edge, cycles_needed=RING_CYCLES):
    # the ring's edge currents: three pulses a ring period in edge (mA); the ripple is vreg less
    # its mean over one ring period, on the samples whose period lies between the first and last
    # pulses of the second half
    t, vreg = check_trace(t, vreg)
    t, edge = check_trace(t, edge)
    if edge.max() <= 0:
        raise ValueError("the edge load carries no current")
    late = t >= (t[0] + t[-1]) / 2
    pulses = rising_edges(t[late], edge[late], edge.max() / 2)
    cycles = (pulses.size - 1) // EDGES_A_PERIOD
    if cycles < cycles_needed // 2:
        raise ValueError(f"the edge load makes {max(cycles, 0)} ring periods in the second half, "
                         f"needs {cycles_needed // 2}")
    first = pulses[0]
    last = pulses[EDGES_A_PERIOD * cycles]
    period = (last - first) / cycles
    inner = (t >= first + period / 2) & (t <= last - period / 2)
    if numpy.count_nonzero(inner) < 10 * cycles:
        raise ValueError(f"fewer than 10 samples a ring period between {first:g} and {last:g} s")
    ripple = vreg[inner] - running_mean(t, vreg, period, t[inner])
    drawn = running_mean(t, edge, last - first, numpy.array([(first + last) / 2]))[0]
    return {"ripple_mv": 1e3 * numpy.ptp(ripple), "current_ma": drawn, "mhz": 1e-6 / period}


def loop_run(path):
    waves = load(path)
    frequency = column(waves, "frequency", path)
    parts = []
    for name in ("fb", "fbin", "probe"):
        parts.append(column(waves, f"{name}_re", path) + 1j * column(waves, f"{name}_im", path))
    return frequency, parts


def measure(options):
    folder, vdd = run_inputs(options)
    band = check_number(options.band, "band", positive=True)
    figures = {}
    rejections = []
    margins = []
    for load_ma in LOADS:
        suffix = "light" if load_ma == LOADS[0] else "heavy"
        path = folder / f"op_{load_ma}.dat"
        vreg, own = operating_figures(read_point(path), float(load_ma) * 1e-3)
        figures[f"vreg_{suffix}_v"] = vreg
        figures[f"own_{suffix}_ua"] = own * 1e6

        voltage_path = folder / f"loop_v_{load_ma}.dat"
        current_path = folder / f"loop_i_{load_ma}.dat"
        frequency, voltage_run = loop_run(voltage_path)
        frequency_too, current_run = loop_run(current_path)
        if frequency.size != frequency_too.size or numpy.any(frequency != frequency_too):
            raise ValueError("the two injection runs have different frequencies")
        margin, crossing = phase_margin(frequency, loop_gain(voltage_run, current_run))
        figures[f"phase_margin_{suffix}_deg"] = margin
        figures[f"crossover_{suffix}_mhz"] = crossing / 1e6
        margins.append(margin)

        path = folder / f"tone_{load_ma}.dat"
        waves = load(path)
        rejection = rejection_figures(column(waves, "frequency", path),
                                      column(waves, "vm(vreg)", path))
        rejections.append(rejection)

    for name in ("dc", "1mhz", "10mhz", "band"):
        figures[f"rejection_{name}_db"] = min(rejection[name] for rejection in rejections)
    figures["rejection_db"] = min(figures[f"rejection_{name}_db"]
                                  for name in ("dc", "1mhz", "10mhz", "band"))
    figures["phase_margin_deg"] = min(margins)
    figures["vreg_v"] = figures["vreg_heavy_v"]
    figures["load_regulation_mv"] = 1e3 * (figures["vreg_light_v"] - figures["vreg_heavy_v"])

    path = folder / "long.dat"
    waves = load(path)
    t = column(waves, "time", path)
    loaded = figures["vreg_heavy_v"]
    figures.update(step_figures(t, column(waves, "v(en)", path), column(waves, "v(vreg)", path),
                                column(waves, "v(set)", path), loaded, vdd, band))
    figures.update(pump_figures(t, column(waves, "v(vreg)", path), column(waves, "v(vboost)", path),
                                column(waves, "v(clkon)", path)))
    figures["gate_max_v"] = column(waves, "v(xldo.gate)", path).max()

    cold = read_point(folder / "op_cold.dat")
    path = folder / "cold.dat"
    waves = load(path)
    t = column(waves, "time", path)
    figures["start_cold_ns"] = 1e9 * start_time(t, column(waves, "v(en)", path),
                                                column(waves, "v(vreg)", path), cold["v(vreg)"],
                                                vdd, band, t[-1])
    figures["start_us"] = 1e-3 * max(figures["start_ns"], figures["start_cold_ns"])

    ripples = []
    for end in ("light", "heavy"):
        path = folder / f"ring_{end}.dat"
        waves = load(path)
        ring = ring_figures(column(waves, "time", path), column(waves, "v(vreg)", path),
                            column(waves, "v(edge)", path))
        for name, value in ring.items():
            figures[f"ring_{end}_{name}"] = value
        ripples.append(ring["ripple_mv"])
    figures["ring_ripple_mv"] = max(ripples)
    return figures


if __name__ == "__main__":
    arguments_given = arguments()
    sys.exit(report("measure.regulator", lambda: measure(arguments_given)))
