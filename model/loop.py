import math
from pathlib import Path

import numpy
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq, minimize_scalar

from model import params as parameter_file

F_REF = 75e6
RATIOS = (8, 10, 12, 14, 16)
BANDS = 8
TRIM_RESET = 4
SEARCH_CYCLES = 64
PRESCALE = 16
# the faster band is kept while its count exceeds the target by at most 1/NEAR_SHARE of it
NEAR_SHARE = 5
BANDWIDTH_LIMITS = (2.5e6, 6e6)

REQUIRED = ["vco_points", "vco_pole_hz", "pump_points", "vmid_v", "filter_rz_ohm", "filter_cz_f",
            "filter_ci_f", "pfd_delay_s", "div_delay_s"]


def load(source):
    values = dict(source) if isinstance(source, dict) else parameter_file.read(Path(source))
    missing = [name for name in REQUIRED if name not in values]
    if missing:
        raise ValueError(f"parameter set lacks {', '.join(missing)}")
    for name in REQUIRED:
        if isinstance(values[name], str):
            raise ValueError(f"{name} is not a number: {values[name]!r}")
    for name in ["vco_pole_hz", "filter_rz_ohm", "filter_cz_f", "filter_ci_f"]:
        if values[name] <= 0:
            raise ValueError(f"{name} must be positive, got {values[name]}")
    for name in ["pfd_delay_s", "div_delay_s"]:
        if values[name] < 0:
            raise ValueError(f"{name} is negative")

    def column(prefix, count):
        try:
            entries = parameter_file.table(values, prefix, count)
        except KeyError as error:
            raise ValueError(f"parameter set lacks table entry {error}") from None
        for index, entry in enumerate(entries):
            if isinstance(entry, str):
                raise ValueError(f"{prefix}_{index} is not a number: {entry!r}")
        return numpy.array(entries, dtype=float)

    count = int(values["vco_points"])
    pump_count = int(values["pump_points"])
    vctrl = column("vco_v", count)
    itune = column("vco_itune", count)
    curves = numpy.array([column(f"vco_f_{band}", count) for band in range(BANDS)])
    pump_v = column("pump_v", pump_count)
    pump_up = column("pump_up", pump_count)
    pump_dn = column("pump_dn", pump_count)
    if count < 3 or pump_count < 2:
        raise ValueError("tables need at least three VCO points and two pump points")
    if numpy.any(numpy.diff(vctrl) <= 0) or numpy.any(numpy.diff(pump_v) <= 0):
        raise ValueError("control-voltage grid is not ascending")
    if numpy.any(curves <= 0):
        raise ValueError("a band's frequency is not positive")
    if numpy.any(numpy.diff(curves, axis=1) <= 0):
        raise ValueError("a band's frequency does not rise with the control voltage")

    values["_vctrl"] = vctrl
    values["_curves"] = [PchipInterpolator(vctrl, curve) for curve in curves]
    values["_itune"] = PchipInterpolator(vctrl, itune)
    values["_pump_v"] = pump_v
    values["_pump_up"] = pump_up
    values["_pump_dn"] = pump_dn
    values["_trim"] = float(values.get(f"pump_trim_{TRIM_RESET}", 1.0))
    return values


def _loaded(params):
    return params if "_curves" in params else load(params)


def _check_ratio(n):
    if n not in RATIOS:
        raise ValueError(f"N = {n} is not one of {RATIOS}")


def count_from_frequency(f_hz):
    # prescaled edges over the search window, as a real number
    return float(f_hz) / PRESCALE * SEARCH_CYCLES / F_REF


def monitor_count(params, band, vctrl=None):
    params = _loaded(params)
    vctrl = params["vmid_v"] if vctrl is None else vctrl
    return count_from_frequency(params["_curves"][band](vctrl))


def search(count, n):
    """Band that the logic's search picks, given the monitor count of each band at vmid."""
    _check_ratio(n)
    target = SEARCH_CYCLES * n / PRESCALE
    counts = {}

    def counted(band):
        if band not in counts:
            counts[band] = float(count(band))
        return counts[band]

    # binary search, band 0 fastest: a band at or above the target keeps its bit
    code = 0
    for bit in (4, 2, 1):
        if counted(code | bit) >= target:
            code |= bit

    # the faster band stays when it is within a fifth of the target: it locks below vmid, where the
    # curve is steep, and leaves the top of the window to the cold drift of the slow corner
    if code == BANDS - 1:
        return code
    if 0 <= NEAR_SHARE * (counted(code) - target) <= target:
        return code
    # else the next slower band if it is strictly closer
    slower = code + 1
    return slower if abs(counted(slower) - target) < abs(counted(code) - target) else code


def search_band(params, n):
    _check_ratio(n)
    params = _loaded(params)
    return search(lambda band: monitor_count(params, band), n)


def operating_point(params, n, band, trim=TRIM_RESET):
    _check_ratio(n)
    params = _loaded(params)
    if not 0 <= band < BANDS:
        raise ValueError(f"band {band} out of range")
    target = n * F_REF
    curve = params["_curves"][band]
    low, high = params["_vctrl"][0], params["_vctrl"][-1]
    if not curve(low) < target < curve(high):
        raise ValueError(f"band {band} does not reach {target / 1e6:.1f} MHz between {low} and {high} V")
    vctrl = brentq(lambda v: float(curve(v)) - target, low, high, xtol=1e-9)
    kv = float(curve.derivative()(vctrl))
    if kv <= 0:
        raise ValueError(f"oscillator gain not positive at {vctrl:.3f} V")
    itune = float(params["_itune"](vctrl))
    up = float(numpy.interp(vctrl, params["_pump_v"], params["_pump_up"]))
    down = float(numpy.interp(vctrl, params["_pump_v"], params["_pump_dn"]))
    # a set without a trim table runs at the reset code only
    if trim != TRIM_RESET and f"pump_trim_{trim}" not in params:
        raise ValueError(f"parameter set lacks pump_trim_{trim}")
    trim_ratio = float(params.get(f"pump_trim_{trim}", 1.0)) / params["_trim"]
    # in lock the smaller current flows for the longer pulse, so it sets the gain
    icp = itune * min(up, down) * trim_ratio
    if icp <= 0:
        # the pump runs out of headroom at the rails, where its ratios fall to zero
        raise ValueError(f"no pump current at {vctrl:.3f} V")
    rz = params["filter_rz_ohm"]
    fu = icp * rz * kv / (2 * math.pi * n)
    return {"n": n, "band": band, "vctrl": vctrl, "f_hz": target, "kv_hz_per_v": kv, "itune_a": itune,
            "icp_a": icp, "up_a": itune * up * trim_ratio, "dn_a": itune * down * trim_ratio, "fu_hz": fu}


class Loop:
    def __init__(self, params, n, band, trim=TRIM_RESET, f_ref=F_REF):
        params = _loaded(params)
        self.point = operating_point(params, n, band, trim)
        self.period = 1 / f_ref
        rz, cz, ci = params["filter_rz_ohm"], params["filter_cz_f"], params["filter_ci_f"]
        self.gain = self.point["icp_a"] * self.point["kv_hz_per_v"] / n / (cz + ci)
        self.tau_zero = rz * cz
        self.pole_filter = 1 / (rz * cz * ci / (cz + ci))
        self.pole_vtoi = 2 * math.pi * params["vco_pole_hz"]
        self.pump_delay = params["pfd_delay_s"]
        self.delay = params["pfd_delay_s"] + params["div_delay_s"]
        if self.delay >= self.period:
            raise ValueError("phase detector and divider delays exceed a reference period")
        # the partial fractions below assume distinct poles, so a coincident pair is split
        if abs(self.pole_filter / self.pole_vtoi - 1) < 1e-6:
            self.pole_vtoi *= 1 + 1e-5

    def open_loop(self, frequencies):
        # continuous loop gain in time units, the average of the sampled pump charge
        s = 2j * math.pi * numpy.asarray(frequencies, dtype=float)
        return (self.gain * (1 + s * self.tau_zero)
                / (s ** 2 * (1 + s / self.pole_filter) * (1 + s / self.pole_vtoi)))

    def sampled(self, frequencies):
        # exact z-transform of the charge-impulse response sampled at the reference edges
        a, b, period, delay = self.pole_filter, self.pole_vtoi, self.period, self.delay
        z_inv = numpy.exp(-2j * math.pi * numpy.asarray(frequencies, dtype=float) * period)
        residue_a = (1 - a * self.tau_zero) / (a * (1 - a / b))
        residue_b = (1 - b * self.tau_zero) / (b * (1 - b / a))
        constant = self.tau_zero - 1 / a - 1 / b
        ramp = period * z_inv / (1 - z_inv) ** 2
        step = (constant - delay) * z_inv / (1 - z_inv)
        decay_a = residue_a * math.exp(-a * (period - delay)) * z_inv / (1 - math.exp(-a * period) * z_inv)
        decay_b = residue_b * math.exp(-b * (period - delay)) * z_inv / (1 - math.exp(-b * period) * z_inv)
        return self.gain * period * (ramp + step + decay_a + decay_b)

    def reference_transfer(self, frequencies):
        # reference phase (or pump, detector and divider noise) to output phase
        frequencies = numpy.asarray(frequencies, dtype=float)
        return (self.open_loop(frequencies) * numpy.exp(-2j * math.pi * frequencies * self.pump_delay)
                / (1 + self.sampled(frequencies)))

    def oscillator_transfer(self, frequencies):
        # free-running oscillator phase to output phase, the loop's high-pass
        frequencies = numpy.asarray(frequencies, dtype=float)
        return 1 - (self.open_loop(frequencies) * numpy.exp(-2j * math.pi * frequencies * self.delay)
                    / (1 + self.sampled(frequencies)))

    def bandwidth_peaking(self):
        nyquist = 0.5 / self.period
        grid = numpy.geomspace(1e3, nyquist, 4000)
        magnitude = numpy.abs(self.reference_transfer(grid))
        peak_index = int(numpy.argmax(magnitude))
        low = grid[max(peak_index - 1, 0)]
        high = grid[min(peak_index + 1, grid.size - 1)]
        best = minimize_scalar(lambda f: -abs(self.reference_transfer(f)), bounds=(low, high),
                               method="bounded", options={"xatol": low * 1e-7})
        peak = max(-best.fun, magnitude[peak_index])
        below = numpy.nonzero((magnitude < 2 ** -0.5) & (grid > grid[peak_index]))[0]
        if below.size == 0:
            raise ValueError("closed-loop gain stays above -3 dB up to half the reference frequency")
        index = below[0]
        bandwidth = brentq(lambda f: abs(self.reference_transfer(f)) - 2 ** -0.5,
                           grid[index - 1], grid[index], xtol=1.0)
        return bandwidth, 20 * math.log10(max(peak, 1.0))

    def natural(self):
        omega = math.sqrt(self.gain)
        return self.tau_zero * omega / 2, omega


def response(params, n, band, frequencies):
    return Loop(params, n, band).reference_transfer(frequencies)


def sweep(params):
    params = _loaded(params)
    rows = []
    for n in RATIOS:
        band = search_band(params, n)
        loop = Loop(params, n, band)
        bandwidth, peaking = loop.bandwidth_peaking()
        zeta, omega = loop.natural()
        rows.append({**loop.point, "bw_hz": bandwidth, "peaking_db": peaking, "zeta": zeta,
                     "omega_n": omega})
    return rows


def worst(rows, limits=BANDWIDTH_LIMITS):
    # the bandwidth nearest either limit by ratio, and the largest peaking
    if not rows:
        raise ValueError("no loop figures")
    low, high = limits
    bandwidth = min((row["bw_hz"] for row in rows), key=lambda bw: min(bw / low, high / bw))
    peaking = max(row["peaking_db"] for row in rows)
    return bandwidth, peaking


def bandwidth_peaking(params, n=None):
    params = _loaded(params)
    if n is not None:
        return Loop(params, n, search_band(params, n)).bandwidth_peaking()
    return worst(sweep(params))


def natural(params, n):
    params = _loaded(params)
    return Loop(params, n, search_band(params, n)).natural()
