import os
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent


def jittered_grid(t_stop, step, seed=1, jitter=0.4):
    generator = numpy.random.default_rng(seed)
    steps = step * (1 + jitter * generator.uniform(-1, 1, int(1.5 * t_stop / step) + 10))
    t = numpy.concatenate(([0.0], numpy.cumsum(steps)))
    return t[: numpy.searchsorted(t, t_stop) + 1]


def square(t, frequency, low=0.0, high=1.8, ramp=0.1, delay=0.0):
    """Trapezoid wave; its mid-level rising crossings fall at delay + (k + ramp / 2) / frequency."""
    phase = numpy.mod((t - delay) * frequency, 1.0)
    level = numpy.interp(phase, [0, ramp, 0.5, 0.5 + ramp, 1], [0, 1, 1, 0, 0])
    return low + (high - low) * level


def write_wrdata(path, columns):
    names = list(columns)
    table = numpy.column_stack([columns[name] for name in names])
    # ngspice leaves a space after each padded name, even a long one
    header = "".join(f"{name:<19} " for name in names)
    numpy.savetxt(path, table, fmt="%.12e", delimiter="  ", header=header, comments="")


def run_post(module, folder, *options, env=None):
    # a post script as signoff runs it, with the caller's SIGNOFF_ variables only
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    environment.update(env or {})
    result = subprocess.run(
        [sys.executable, "-m", module, *options] + ([] if env else ["--dir", str(folder)]),
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr
