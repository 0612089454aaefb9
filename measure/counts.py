import numpy

from .waveform import check_trace, check_window, rising_edges


def count_rising(t, v, threshold, t_start, t_stop):
    t, v = check_trace(t, v)
    t_start, t_stop = check_window(t, t_start, t_stop)
    edges = rising_edges(t, v, threshold)
    return int(numpy.count_nonzero((edges >= t_start) & (edges < t_stop)))
