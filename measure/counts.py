import numpy

from .waveform import check_trace, check_window, rising_edges


def count_rising(t, v, threshold, t_start, t_stop):
    t, v = check_trace(t, v)
    t_start, t_stop = check_window(t, t_start, t_stop)
    edges = rising_edges(t, v, threshold)
    return int(numpy.count_nonzero((edges >= t_start) & (edges < t_stop)))


def cycles_between(input_edges, output_edges):
    # input edges in each output period [out_k, out_k+1), the ratio a divider ran at
    input_edges = numpy.asarray(input_edges, dtype=float)
    output_edges = numpy.asarray(output_edges, dtype=float)
    for name, edges in (("input", input_edges), ("output", output_edges)):
        if edges.ndim != 1 or not numpy.all(numpy.isfinite(edges)):
            raise ValueError(f"{name} edges must be a list of finite times")
        if numpy.any(numpy.diff(edges) <= 0):
            raise ValueError(f"{name} edges are not strictly increasing")
    if output_edges.size < 2:
        return []
    positions = numpy.searchsorted(input_edges, output_edges, side="left")
    return [int(count) for count in numpy.diff(positions)]
