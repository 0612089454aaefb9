import argparse
import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402
import numpy  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import waveform  # noqa: E402
from model.noise import LABELS  # noqa: E402


STATES = ["RESET", "BIAS", "SEARCH", "CLOSE", "WAIT_LOCK", "LOCKED"]


def tuning_curves(folder, out):
    table = folder / "ring_table.csv"
    rows = list(csv.DictReader(table.open()))
    if not rows:
        raise SystemExit(f"{table}: no rows")
    figure, axes = plot.subplots(figsize=(5.5, 3.8), dpi=100)
    for band in sorted({int(row["band"]) for row in rows}):
        points = sorted((float(row["vctrl"]), float(row["f_mhz"])) for row in rows if int(row["band"]) == band)
        axes.plot(*zip(*points), marker=".", label=f"band {band}")
    axes.axvspan(0.45, 1.35, color="0.92", zorder=0)
    axes.axhline(600, color="0.5", linewidth=0.8, linestyle="--")
    axes.axhline(1200, color="0.5", linewidth=0.8, linestyle="--")
    axes.set_xlabel("Vctrl (V)")
    axes.set_ylabel("ring frequency (MHz)")
    axes.set_title("Ring tuning curves, extracted cells, tt", fontsize=10)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(out / "tuning_curves.png")


def lock_transient(folder, out):
    data = waveform.load(folder / "loop.dat")
    errors = numpy.loadtxt(folder / "phase_errors.csv", delimiter=",", skiprows=1, ndmin=2)
    figure, (upper, lower) = plot.subplots(2, 1, sharex=True, figsize=(5.5, 4.2), dpi=100)
    upper.plot(data["time"] * 1e6, data["v(vctrl)"], linewidth=0.6)
    upper.set_ylabel("Vctrl (V)")
    upper.set_title("Lock at N = 16, 1200 MHz, extracted cells, tt", fontsize=10)
    lower.plot(errors[:, 0] * 1e6, errors[:, 1] * 1e12, marker=".", linewidth=0.8)
    lower.axhline(0, color="0.5", linewidth=0.8)
    lower.set_ylabel("phase error (ps)")
    lower.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(out / "lock_transient.png")


def lock_from_reset(folder, out):
    trace = numpy.genfromtxt(folder / "lock_trace.csv", delimiter=",", names=True)
    if trace.size == 0:
        raise SystemExit(f"{folder / 'lock_trace.csv'}: no rows")
    time_us = trace["time_s"] * 1e6
    figure, (band, vctrl, state) = plot.subplots(3, 1, sharex=True, figsize=(5.5, 5.4), dpi=100)
    band.step(time_us, trace["band"], where="post", linewidth=0.9)
    band.set_ylabel("band code")
    band.set_title("Model from reset release, N = 16, 1200 MHz, tt", fontsize=10)
    vctrl.plot(time_us, trace["vctrl"], linewidth=0.8)
    vctrl.set_ylabel("Vctrl (V)")
    state.step(time_us, trace["state"], where="post", linewidth=0.9)
    state.set_yticks(range(len(STATES)), STATES, fontsize=7)
    state.set_ylim(-0.5, len(STATES) - 0.5)
    state.set_ylabel("sequencer")
    # the run stops when lock is declared, so the trace ends there
    state.axvline(time_us[-1], color="0.4", linewidth=0.8, linestyle="--")
    state.annotate("lock", (time_us[-1], len(STATES) - 1), xytext=(-24, -2), textcoords="offset points", fontsize=8)
    state.set_xlabel("time from reset release (us)")
    figure.tight_layout()
    figure.savefig(out / "lock_from_reset.png")


def phase_noise(folder, out):
    path = folder / "phase_noise.csv"
    table = numpy.genfromtxt(path, delimiter=",", names=True, skip_header=1)
    if table.size == 0:
        raise SystemExit(f"{path}: no rows")
    figure, axes = plot.subplots(figsize=(6.0, 4.0), dpi=100)
    offsets = table["offset_hz"]
    for name in table.dtype.names[1:]:
        style = {"color": "k", "linewidth": 1.8} if name == "total" else {"linewidth": 0.9}
        axes.semilogx(offsets, table[name], label=LABELS.get(name, name), **style)
    axes.axvspan(100e3, 37.5e6, color="0.94", zorder=0)
    axes.set_xlabel("offset from 1200 MHz (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title("Phase noise by source, estimate, extracted cells, ss", fontsize=10)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "phase_noise.png")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--ring", type=Path, required=True)
    parser.add_argument("--loop", type=Path, required=True)
    parser.add_argument("--model", type=Path, required=True)
    parser.add_argument("--noise", type=Path, required=True)
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args()
    tuning_curves(arguments.ring, arguments.out)
    lock_transient(arguments.loop, arguments.out)
    lock_from_reset(arguments.model, arguments.out)
    phase_noise(arguments.noise, arguments.out)


if __name__ == "__main__":
    main()
