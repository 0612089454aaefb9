import argparse
import json
import math
import sys
from pathlib import Path

import numpy
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import params  # noqa: E402

BANDS = 8
TRIM_CODES = 8
PUMP_STEP_V = 0.1
PIN_SPAN_V = 0.05


def _array(values, name, size=None):
    values = numpy.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"{name}: expected a non-empty list")
    if size is not None and values.size != size:
        raise ValueError(f"{name}: {values.size} values, expected {size}")
    if not numpy.all(numpy.isfinite(values)):
        raise ValueError(f"{name}: non-finite value")
    return values


def _ascending(values, name):
    if numpy.any(numpy.diff(values) <= 0):
        raise ValueError(f"{name}: not strictly ascending")
    return values


def filter_values(frequency, admittance):
    """R_Z, C_Z and C_I from the filter's admittance, Y = sC_I + 1/(R_Z + 1/(sC_Z))."""
    frequency = _ascending(_array(frequency, "filter frequency"), "filter frequency")
    admittance = numpy.asarray(admittance, dtype=complex)
    if admittance.shape != frequency.shape or not numpy.all(numpy.isfinite(admittance)):
        raise ValueError("filter admittance: one finite value a frequency needed")
    if frequency.size < 6 or frequency[0] <= 0:
        raise ValueError("filter admittance: need six or more positive frequencies")
    omega = 2 * math.pi * frequency

    # starting point from the two ends of the sweep
    c_total = admittance[0].imag / omega[0]
    ci = admittance[-1].imag / omega[-1]
    rz = 1 / admittance[-1].real if admittance[-1].real > 0 else -1
    if c_total <= 0 or ci <= 0 or rz <= 0 or c_total <= ci:
        raise ValueError("filter admittance does not look like R_Z and C_Z shunted by C_I")

    def model(log_values):
        rz, cz, ci = numpy.exp(log_values)
        s = 1j * omega
        return s * ci + 1 / (rz + 1 / (s * cz))

    def residual(log_values):
        error = (model(log_values) - admittance) / numpy.abs(admittance)
        return numpy.concatenate((error.real, error.imag))

    start = numpy.log([rz, c_total - ci, ci])
    result = least_squares(residual, start, xtol=1e-12, ftol=1e-12, gtol=1e-12)
    worst = numpy.max(numpy.abs(residual(result.x)))
    if not result.success or worst > 0.02:
        raise ValueError(f"filter fit misses the admittance by {100 * worst:.2g} %")
    rz, cz, ci = numpy.exp(result.x)
    return float(rz), float(cz), float(ci)


def pole_hz(frequency, magnitude):
    # -3 dB point against the lowest frequency, interpolated on a log scale
    frequency = _ascending(_array(frequency, "pole frequency"), "pole frequency")
    magnitude = _array(magnitude, "pole magnitude", frequency.size)
    if frequency[0] <= 0 or numpy.any(magnitude <= 0):
        raise ValueError("pole: frequencies and magnitudes must be positive")
    level = 20 * numpy.log10(magnitude / magnitude[0])
    below = numpy.flatnonzero(level <= -3.0103)
    if below.size == 0:
        raise ValueError(f"pole: response falls by less than 3 dB up to {frequency[-1]:.3g} Hz")
    index = below[0]
    x0, x1 = numpy.log10(frequency[index - 1:index + 1])
    y0, y1 = level[index - 1:index + 1]
    return float(10 ** (x0 + (-3.0103 - y0) * (x1 - x0) / (y1 - y0)))


def pin_values(vctrl, current, vmid):
    """Output resistance near vmid and current limit of the buffer that pin connects.

    The points may come from a sweep or from the transient that pulls Vctrl to vmid; current is
    what the buffer delivers into Vctrl, positive below vmid.
    """
    vctrl = _array(vctrl, "pin vctrl")
    current = _array(current, "pin current", vctrl.size)
    near = numpy.abs(vctrl - vmid) <= PIN_SPAN_V + 1e-9
    if numpy.unique(numpy.round(vctrl[near], 6)).size < 3:
        raise ValueError(f"pin: fewer than three points within {PIN_SPAN_V} V of vmid")
    slope = numpy.polyfit(vctrl[near], current[near], 1)[0]
    if slope >= 0:
        raise ValueError("pin: the buffer current does not fall as Vctrl rises")
    limit = current[vctrl < vmid].max() if numpy.any(vctrl < vmid) else 0
    if limit <= 0:
        raise ValueError("pin: the buffer delivers no current below vmid")
    return float(-1 / slope), float(limit)


def pump_grid(vmax):
    count = int(math.floor(vmax / PUMP_STEP_V + 1e-9)) + 1
    return numpy.round(numpy.arange(count) * PUMP_STEP_V, 6)


def fit(measured):
    values = {"corner": str(measured["corner"]),
              "vdd": float(measured["vdd"]),
              "temp": float(measured["temp"])}

    # oscillator table
    grid = _ascending(_array(measured["vco_v"], "vco_v"), "vco_v")
    if grid[0] != 0:
        raise ValueError("vco_v: the grid must start at 0 V")
    try:
        table = numpy.asarray(measured["vco_f"], dtype=float)
    except ValueError:
        raise ValueError(f"vco_f: need {BANDS} bands of {grid.size} frequencies") from None
    if table.shape != (BANDS, grid.size) or not numpy.all(numpy.isfinite(table)) or numpy.any(table <= 0):
        raise ValueError(f"vco_f: need {BANDS} bands of {grid.size} positive frequencies")
    itune = _array(measured["vco_itune"], "vco_itune", grid.size)
    if numpy.any(itune <= 0):
        raise ValueError("vco_itune: tuning current not positive")
    values["vco_points"] = grid.size
    for k, vctrl in enumerate(grid):
        values[f"vco_v_{k}"] = float(vctrl)
    for band in range(BANDS):
        for k in range(grid.size):
            values[f"vco_f_{band}_{k}"] = float(table[band, k])
    for k in range(grid.size):
        values[f"vco_itune_{k}"] = float(itune[k])
    values["vco_pole_hz"] = pole_hz(measured["pole"]["frequency"], measured["pole"]["magnitude"])

    # pump table from the fixed-itune sweep
    pump = measured["pump"]
    sweep = _ascending(_array(pump["v"], "pump v"), "pump v")
    reference = float(pump["itune"])
    if reference <= 0:
        raise ValueError("pump itune not positive")
    pump_v = pump_grid(min(sweep[-1], float(measured["vdd"])))
    up = numpy.interp(pump_v, sweep, _array(pump["up"], "pump up", sweep.size)) / reference
    down = numpy.interp(pump_v, sweep, _array(pump["dn"], "pump dn", sweep.size)) / reference
    values["pump_points"] = pump_v.size
    for k, vctrl in enumerate(pump_v):
        values[f"pump_v_{k}"] = float(vctrl)
    for k in range(pump_v.size):
        values[f"pump_up_{k}"] = float(up[k])
    for k in range(pump_v.size):
        values[f"pump_dn_{k}"] = float(down[k])
    trim = _array(pump["trim_pct"], "pump trim", TRIM_CODES)
    if abs(trim[4] - 100) > 1e-6 or numpy.any(numpy.diff(trim) <= 0):
        raise ValueError(f"pump trim: code 4 must read 100 % and the codes must rise: {list(trim)}")
    for code in range(TRIM_CODES):
        values[f"pump_trim_{code}"] = float(trim[code] / 100)
    if not 0 <= pump["vmin"] < pump["vmax"] <= measured["vdd"]:
        raise ValueError(f"pump range {pump['vmin']}..{pump['vmax']} V is not inside the supply")
    values["pump_vmin"] = float(pump["vmin"])
    values["pump_vmax"] = float(pump["vmax"])
    values["vmid_v"] = float(pump["vmid"])
    values["pin_r_ohm"], values["pin_i_a"] = pin_values(pump["pin_v"], pump["pin"], pump["vmid"])

    # edges and delays
    pfd = measured["pfd"]
    for name in ("reset_s", "up_delay_s", "dn_delay_s"):
        if not pfd[name] > 0:
            raise ValueError(f"pfd {name} not positive: {pfd[name]}")
    values["pfd_reset_s"] = float(pfd["reset_s"])
    values["pfd_delay_s"] = float((pfd["up_delay_s"] + pfd["dn_delay_s"]) / 2)

    admittance = (numpy.asarray(measured["filter"]["real"], dtype=float)
                  + 1j * numpy.asarray(measured["filter"]["imag"], dtype=float))
    rz, cz, ci = filter_values(measured["filter"]["frequency"], admittance)
    values["filter_rz_ohm"], values["filter_cz_f"], values["filter_ci_f"] = rz, cz, ci

    for name in ("div_delay_s", "prescaler_delay_s", "bias_start_s"):
        if not measured[name] > 0:
            raise ValueError(f"{name} not positive: {measured[name]}")
        values[name] = float(measured[name])
    values["ring_jitter_s"] = float(measured.get("ring_jitter_s", 0.0))
    return values


def title(measured):
    return (f"made by model/fit.py from the model bench at {measured['corner']}, "
            f"{measured['temp']:g} C, {measured['vdd']:g} V, on the extracted ring, divide-by-2, prescaler and output buffer "
            "and the other blocks' schematics with estimated wire loads")


def main():
    parser = argparse.ArgumentParser(prog="python3 model/fit.py")
    parser.add_argument("measurements", help="measurements.json written by the model bench")
    parser.add_argument("output", help="parameter file to write")
    options = parser.parse_args()
    try:
        measured = json.loads(Path(options.measurements).read_text())
        params.write(options.output, fit(measured), title(measured))
    except (OSError, KeyError, TypeError, ValueError) as error:
        print(f"model/fit.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
