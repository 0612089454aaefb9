import numpy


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
    header = "".join(f"{name:<20}" for name in names)
    numpy.savetxt(path, table, fmt="%.12e", delimiter="  ", header=header, comments="")
