import argparse
import os
import sys

import numpy

from .figures import report, run_inputs
from .waveform import check_trace, load, read_table

# the deck's points: sensitivity at the control window's ends and middle, operating points over
# the pump's whole range
CONTROLS = ("0.45", "0.9", "1.35")
OPERATING = ("0", "0.45", "0.9", "1.35", "1.55")
OUTPUTS = {"n": "i_copyn", "p": "i_copyp"}
SUPPLY_STEP = 0.01
TONE_HZ = 10e6
STEP_AT_S = 2e-9
STEP_SETTLED_S = 2e-9
STACKS = ("ref_stack", "nbias_stack", "pcopy_stack", "psink_stack", "itune_stack",
          "offset_stack", "cascode_bias_stack", "amplifier_tail")
OPERATING_NAMES = ("i_copyn", "i_copyp", "i_itune", "i_vdd", "i_xdn", "i_xdp", "i_xpa", "i_xpb",
                   "v(vctrl)")


def arguments():
    parser = argparse.ArgumentParser(prog="python3 -m measure.vtoi")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"))
    return parser.parse_args()


def millivolts(control):
    return f"{round(1000 * float(control))}mv"


def read_row(path, names):
    # a table that wrdata wrote from an operating point or a one-frequency ac: a header, one row
    header, table = read_table(path)
    if table.shape[0] != 1:
        raise ValueError(f"{path}: expected one row of data, found {table.shape[0]}")
    row = dict(zip(header, table[0]))
    missing = [name for name in names if name not in row]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    return row


def positive(value, what):
    if not value > 0:
        raise ValueError(f"{what} is {value:g}, not positive")
    return value


def dc_sensitivity(low, high, nominal):
    # relative change of a current over the relative change of vdd, each side given as
    # (current, vdd); the sign is kept
    (i_low, v_low), (i_high, v_high) = low, high
    positive(nominal[0], "the nominal current")
    if not v_high > v_low:
        raise ValueError(f"the supply steps from {v_low:g} to {v_high:g} V, not upwards")
    return ((i_high - i_low) / nominal[0]) / ((v_high - v_low) / nominal[1])


def tone_sensitivity(real, imaginary, nominal, vdd):
    # 1 V of tone on vdd: |delta i| / i over 1 / vdd
    positive(nominal, "the nominal current")
    return float(numpy.hypot(real, imaginary)) / nominal * vdd


def pole(frequency, magnitude):
    # the -3 dB frequency against the first point of the sweep, past any peak, and the peaking
    frequency, magnitude = check_trace(frequency, magnitude, minimum=3)
    if numpy.any(magnitude <= 0):
        raise ValueError("the transfer from vctrl is not positive")
    reference = magnitude[0]
    below = numpy.flatnonzero(magnitude < reference / numpy.sqrt(2))
    if below.size == 0:
        raise ValueError(f"the transfer from vctrl stays above -3 dB up to {frequency[-1]:g} Hz")
    k = below[0]
    if k == 0:
        raise ValueError("the transfer from vctrl starts under -3 dB")
    level = numpy.log(reference / numpy.sqrt(2))
    share = (numpy.log(magnitude[k - 1]) - level) / (numpy.log(magnitude[k - 1]) -
                                                    numpy.log(magnitude[k]))
    corner = numpy.exp(numpy.log(frequency[k - 1]) +
                       share * (numpy.log(frequency[k]) - numpy.log(frequency[k - 1])))
    peaking = 20 * numpy.log10(magnitude[:k].max() / reference)
    return corner, max(peaking, 0.0)


def overshoot(t, current, start=STEP_AT_S, settled=STEP_SETTLED_S):
    # overshoot of a step response in percent of the step; the level before the step is its mean
    # over the time before it, the final level its mean over the last settled seconds
    t, current = check_trace(t, current, minimum=10)
    before = t < start
    after = t > start
    final = t >= t[-1] - settled
    if numpy.count_nonzero(before) < 2 or numpy.count_nonzero(final) < 2:
        raise ValueError(f"the step run {t[0]:g} to {t[-1]:g} s leaves no time before the step "
                         f"at {start:g} s or after it to settle")
    initial = current[before].mean()
    level = current[final].mean()
    step = level - initial
    if abs(step) < 1e-3 * abs(initial):
        raise ValueError(f"the current steps by {step:g} A from {initial:g} A, too little to read")
    beyond = (current[after] - level) / step
    return 100 * max(float(beyond.max()), 0.0)


def measure(options):
    folder, vdd = run_inputs(options)
    figures = {}
    worst = []

    points = {}
    for control in OPERATING:
        path = folder / f"op_{control}.dat"
        row = read_row(path, OPERATING_NAMES)
        if abs(row["v(vctrl)"] - float(control)) > 1e-3:
            raise ValueError(f"{path.name}: holds vctrl at {row['v(vctrl)']:g} V")
        points[control] = row
        tag = millivolts(control)
        for output, name in OUTPUTS.items():
            figures[f"{output}_ua_{tag}"] = 1e6 * row[name]
        figures[f"itune_ua_{tag}"] = 1e6 * row["i_itune"]
        figures[f"vdd_ua_{tag}"] = 1e6 * row["i_vdd"]
        figures[f"vreg_ua_{tag}"] = 1e6 * row["i_xdp"]

    poles = []
    peaks = []
    overshoots = []
    for control in CONTROLS:
        tag = millivolts(control)
        row = points[control]
        total = positive(row["i_xpa"] + row["i_xpb"], f"i_tot at {control} V")
        figures[f"n_ratio_{tag}"] = row["i_xdn"] / total
        figures[f"p_ratio_{tag}"] = row["i_xdp"] / total

        low = read_row(folder / f"low_{control}.dat", list(OUTPUTS.values()) + ["v(vdd)"])
        high = read_row(folder / f"high_{control}.dat", list(OUTPUTS.values()) + ["v(vdd)"])
        for side, values, share in (("low", low, 1 - SUPPLY_STEP), ("high", high, 1 + SUPPLY_STEP)):
            if abs(values["v(vdd)"] / vdd - share) > 1e-4:
                raise ValueError(f"{side}_{control}.dat: vdd is {values['v(vdd)']:g} V, not "
                                 f"{share:g} x {vdd:g} V")
        tone = read_row(folder / f"tone_{control}.dat", ["frequency", "n_re", "n_im", "p_re", "p_im"])
        if abs(tone["frequency"] / TONE_HZ - 1) > 1e-6:
            raise ValueError(f"tone_{control}.dat: read at {tone['frequency']:g} Hz, not "
                             f"{TONE_HZ:g} Hz")

        path = folder / f"pole_{control}.dat"
        sweep = load(path)
        path_step = folder / f"step_{control}.dat"
        step = load(path_step)
        for output, name in OUTPUTS.items():
            dc = dc_sensitivity((low[name], low["v(vdd)"]), (high[name], high["v(vdd)"]),
                                (row[name], vdd))
            ac = tone_sensitivity(tone[f"{output}_re"], tone[f"{output}_im"], row[name], vdd)
            figures[f"{output}_dc_{tag}"] = dc
            figures[f"{output}_10mhz_{tag}"] = ac
            worst += [abs(dc), ac]

            for wanted in ("frequency", f"{output}_mag"):
                if wanted not in sweep:
                    raise ValueError(f"{path.name}: no column {wanted}")
            corner, peaking = pole(sweep["frequency"], sweep[f"{output}_mag"])
            poles.append(corner)
            peaks.append(peaking)
            probe = f"i(vm{output})"
            if "time" not in step or probe not in step:
                raise ValueError(f"{path_step.name}: no column time or {probe}")
            overshoots.append(overshoot(step["time"], step[probe]))

    spares = read_row(folder / "headroom.dat", STACKS)
    for name in STACKS:
        figures[f"{name}_mv"] = 1e3 * spares[name]

    summary = {"supply_sensitivity": max(worst), "pole_mhz": min(poles) / 1e6,
               "peaking_db": max(peaks), "overshoot_pct": max(overshoots),
               "headroom_mv": min(1e3 * spares[name] for name in STACKS)}
    return {**summary, **figures}


if __name__ == "__main__":
    arguments_given = arguments()
    sys.exit(report("measure.vtoi", lambda: measure(arguments_given)))
