import numpy

from .waveform import check_number, check_trace


def settling_time(t, y, t_from, tolerance, final=None):
    """Time after t_from until y stays within tolerance (a share of final) of final."""
    t, y = check_trace(t, y)
    t_from = check_number(t_from, "start time")
    tolerance = check_number(tolerance, "tolerance", positive=True)
    if not t[0] <= t_from < t[-1]:
        raise ValueError(f"start time {t_from:g} s lies outside the trace {t[0]:g}..{t[-1]:g} s")
    if final is None:
        final = y[-1]
    final = check_number(final, "final value")
    if final == 0:
        raise ValueError("final value is zero, so a relative band has no width")
    outside = numpy.flatnonzero((t >= t_from) & (numpy.abs(y - final) > tolerance * abs(final)))
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == t.size - 1:
        raise ValueError("trace ends outside the band, so it never settled")

    # crossing into the band between the last sample outside and the next
    edge = final + numpy.sign(y[last] - final) * tolerance * abs(final)
    crossing = t[last] + (edge - y[last]) * (t[last + 1] - t[last]) / (y[last + 1] - y[last])
    return float(crossing - t_from)
