import math

import numpy

from .waveform import check_number


def settled_frequency(edges, skip, settle_s, periods):
    """Frequency over a whole number of periods from the first edge past both skip edges and settle_s.

    None when the run ends too early; an even number of periods cancels the small alternation
    that the divide-by-2 load puts on successive periods.
    """
    edges = numpy.asarray(edges, dtype=float)
    if edges.ndim != 1 or not numpy.all(numpy.isfinite(edges)) or numpy.any(numpy.diff(edges) <= 0):
        raise ValueError("edges must be strictly increasing finite times")
    if isinstance(periods, bool) or not isinstance(periods, int) or periods < 1:
        raise ValueError(f"periods must be a whole number of at least 1, not {periods!r}")
    first = max(skip, int(numpy.searchsorted(edges, settle_s)))
    if edges.size < first + periods + 1:
        return None
    return periods / (edges[first + periods] - edges[first])


def divided_frequency(edges, ratio, start_s, start_hz):
    """Oscillator frequency over each divided period, ratio times its rate, stamped at its end.

    The trace opens with start_hz at start_s, the frequency when the loop closed.
    """
    edges = numpy.asarray(edges, dtype=float)
    if edges.ndim != 1 or not numpy.all(numpy.isfinite(edges)) or numpy.any(numpy.diff(edges) <= 0):
        raise ValueError("edges must be strictly increasing finite times")
    if isinstance(ratio, bool) or not isinstance(ratio, int) or ratio < 1:
        raise ValueError(f"ratio must be a whole number of at least 1, not {ratio!r}")
    start_s = check_number(start_s, "start time")
    start_hz = check_number(start_hz, "frequency at close", positive=True)
    edges = edges[edges >= start_s]
    if edges.size < 3:
        raise ValueError("fewer than three divided edges after the start")
    t = numpy.concatenate([[start_s], edges[1:]])
    f = numpy.concatenate([[start_hz], ratio / numpy.diff(edges)])
    return t, f


def settle_ratio(settling_s, error_hz, tolerance_hz, zeta, omega_n):
    # settling time over ln(df/f_err)/(zeta omega_n)
    settling_s = check_number(settling_s, "settling time")
    error_hz = check_number(error_hz, "frequency error at close", positive=True)
    tolerance_hz = check_number(tolerance_hz, "frequency tolerance", positive=True)
    zeta = check_number(zeta, "damping", positive=True)
    omega_n = check_number(omega_n, "natural frequency", positive=True)
    if settling_s < 0:
        raise ValueError(f"settling time is negative: {settling_s}")
    if error_hz <= tolerance_hz:
        raise ValueError("the loop closed within the tolerance, so the formula has no settling to predict")
    return settling_s / (math.log(error_hz / tolerance_hz) / (zeta * omega_n))


def trajectory_error_pct(transistor, model):
    # largest difference of two phase-error trajectories, edge by edge, over the initial error
    transistor = numpy.asarray(transistor, dtype=float)
    model = numpy.asarray(model, dtype=float)
    for name, errors in (("transistor", transistor), ("model", model)):
        if errors.ndim != 1 or errors.size < 2:
            raise ValueError(f"{name} trajectory needs two or more edges")
        if not numpy.all(numpy.isfinite(errors)):
            raise ValueError(f"{name} trajectory holds a non-finite value")
    if transistor[0] == 0:
        raise ValueError("initial phase error is zero")
    count = min(transistor.size, model.size)
    if count < 0.9 * transistor.size:
        raise ValueError(f"model gives {model.size} reference edges against {transistor.size}")
    return float(100 * numpy.max(numpy.abs(model[:count] - transistor[:count])) / abs(transistor[0]))
