from .waveform import check_number, check_trace, rising_edges


def _check_skip(skip):
    if isinstance(skip, bool) or not isinstance(skip, int) or skip < 0:
        raise ValueError(f"skip must be a whole number of edges, not {skip!r}")
    return skip


def frequency(t, v, threshold, skip=2):
    edges = rising_edges(t, v, threshold)[_check_skip(skip):]
    if edges.size < 3:
        raise ValueError(f"{edges.size} rising edges after skipping {skip}, need at least 3")
    return (edges.size - 1) / (edges[-1] - edges[0])


def divides_by(t, v_in, v_out, threshold, ratio, tolerance=0.01):
    t, v_in = check_trace(t, v_in)
    t, v_out = check_trace(t, v_out)
    ratio = check_number(ratio, "ratio", positive=True)
    tolerance = check_number(tolerance, "tolerance", positive=True)
    f_in = frequency(t, v_in, threshold)

    # a divider that stopped is a result, not an input error
    if rising_edges(t, v_out, threshold)[1:].size < 3:
        return False
    f_out = frequency(t, v_out, threshold, skip=1)
    return bool(abs(f_out * ratio / f_in - 1) <= tolerance)
