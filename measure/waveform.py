import numpy


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_table(path, rows=1):
    # a wrdata table: a header of vector names, then one row of numbers a sample
    try:
        with open(path) as handle:
            lines = [line for line in handle if line.strip()]
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from error
    if not lines:
        raise ValueError(f"{path}: empty file")

    names = lines[0].split()
    if any(_is_number(name) for name in names):
        raise ValueError(f"{path}: first line is not a header of vector names")
    if len(lines) < rows + 1:
        raise ValueError(f"{path}: " + ("no rows under the header" if rows == 1 else
                                        "fewer than two rows of data"))
    for number, line in enumerate(lines[1:], start=2):
        if len(line.split()) != len(names):
            raise ValueError(
                f"{path}: row {number} has {len(line.split())} fields, header has {len(names)}")
    try:
        table = numpy.loadtxt(lines[1:], ndmin=2, comments=None)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from error
    if not numpy.all(numpy.isfinite(table)):
        row = int(numpy.flatnonzero(~numpy.isfinite(table).all(axis=1))[0]) + 2
        raise ValueError(f"{path}: non-finite value in data row {row}")
    return names, table


def load(path):
    names, table = read_table(path, rows=2)
    if len(names) < 2:
        raise ValueError(f"{path}: header names fewer than two vectors")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: header repeats a vector name")
    if numpy.any(numpy.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path}: {names[0]} is not strictly increasing")
    return {name: table[:, column].copy() for column, name in enumerate(names)}


def check_trace(t, v, minimum=2):
    t = numpy.asarray(t, dtype=float)
    v = numpy.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError("time and signal must be one-dimensional")
    if t.size != v.size:
        raise ValueError(f"time has {t.size} points, signal has {v.size}")
    if t.size < minimum:
        raise ValueError(f"trace has {t.size} points, needs at least {minimum}")
    if not (numpy.all(numpy.isfinite(t)) and numpy.all(numpy.isfinite(v))):
        raise ValueError("trace holds a non-finite value")
    if numpy.any(numpy.diff(t) <= 0):
        raise ValueError("time is not strictly increasing")
    return t, v


def check_number(value, name, positive=False):
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a number: {value!r}") from error
    if not numpy.isfinite(value):
        raise ValueError(f"{name} is not finite: {value}")
    if positive and value <= 0:
        raise ValueError(f"{name} must be positive: {value}")
    return value


def check_window(t, t_start, t_stop):
    t_start = check_number(t_start, "window start")
    t_stop = check_number(t_stop, "window stop")
    if t_stop <= t_start:
        raise ValueError(f"window stop {t_stop} is not after start {t_start}")
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(
            f"window {t_start:g}..{t_stop:g} s lies outside the trace {t[0]:g}..{t[-1]:g} s")
    return t_start, t_stop


def _hysteresis(v, threshold, hysteresis):
    if hysteresis is None:
        hysteresis = 0.1 * abs(threshold) or 0.05 * (v.max() - v.min())
    return check_number(hysteresis, "hysteresis")


def rising_edges(t, v, threshold, hysteresis=None):
    t, v = check_trace(t, v)
    threshold = check_number(threshold, "threshold")
    hysteresis = _hysteresis(v, threshold, hysteresis)
    if hysteresis < 0:
        raise ValueError(f"hysteresis must not be negative: {hysteresis}")

    armed = numpy.flatnonzero(v < threshold - hysteresis)
    crossings = numpy.flatnonzero((v[:-1] < threshold) & (v[1:] >= threshold)) + 1
    edges = []
    position = 0
    while position < armed.size:
        # the crossing must start at or after the sample that armed it
        index = numpy.searchsorted(crossings, armed[position], side="right")
        if index == crossings.size:
            break
        after = crossings[index]
        before = after - 1
        edges.append(t[before] + (threshold - v[before]) * (t[after] - t[before])
                     / (v[after] - v[before]))
        position = numpy.searchsorted(armed, after, side="right")
    return numpy.array(edges)


def falling_edges(t, v, threshold, hysteresis=None):
    t, v = check_trace(t, v)
    threshold = check_number(threshold, "threshold")
    return rising_edges(t, -v, -threshold, _hysteresis(v, threshold, hysteresis))
