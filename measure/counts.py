import numpy

from .waveform import check_trace, check_window, rising_edges


def count_rising(t, v, threshold, t_start, t_stop):
    t, v = check_trace(t, v)
    t_start, t_stop = check_window(t, t_start, t_stop)
    edges = rising_edges(t, v, threshold)
    return int(numpy.count_nonzero((edges >= t_start) & (edges < t_stop)))


def cycles_between(input_edges, output_edges):
    # input periods in each output period, the ratio a divider ran at. Each output
    # period is divided by the input's median period inside it and rounded, since a
    # divider's delay can sit within a picosecond of a whole input period, where
    # counting input edges between output edges would move a count from one period
    # to the next whenever the delay shifts a little (the first period after reset)
    input_edges = numpy.asarray(input_edges, dtype=float)
    output_edges = numpy.asarray(output_edges, dtype=float)
    for name, edges in (("input", input_edges), ("output", output_edges)):
        if edges.ndim != 1 or not numpy.all(numpy.isfinite(edges)):
            raise ValueError(f"{name} edges must be a list of finite times")
        if numpy.any(numpy.diff(edges) <= 0):
            raise ValueError(f"{name} edges are not strictly increasing")
    ratios = []
    for start, stop in zip(output_edges[:-1], output_edges[1:]):
        inside = input_edges[(input_edges >= start) & (input_edges <= stop)]
        if inside.size < 2:
            raise ValueError(f"fewer than two input edges between output edges at {start:.4g} and {stop:.4g} s")
        period = float(numpy.median(numpy.diff(inside)))
        ratios.append(int(round((stop - start) / period)))
    return ratios
