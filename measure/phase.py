import numpy

from .waveform import check_number


def _check_edges(edges, name):
    edges = numpy.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0:
        raise ValueError(f"{name} edges must be a non-empty list of times")
    if not numpy.all(numpy.isfinite(edges)):
        raise ValueError(f"{name} edges hold a non-finite time")
    if numpy.any(numpy.diff(edges) <= 0):
        raise ValueError(f"{name} edges are not strictly increasing")
    return edges


def phase_errors(ref_edges, fb_edges, period):
    ref_edges = _check_edges(ref_edges, "reference")
    fb_edges = _check_edges(fb_edges, "feedback")
    period = check_number(period, "period", positive=True)

    if fb_edges.size == 1:
        nearest = numpy.zeros(ref_edges.size, dtype=int)
    else:
        after = numpy.clip(numpy.searchsorted(fb_edges, ref_edges), 1, fb_edges.size - 1)
        early = fb_edges[after - 1]
        late = fb_edges[after]
        nearest = numpy.where(ref_edges - early <= late - ref_edges, after - 1, after)
    errors = fb_edges[nearest] - ref_edges

    far = numpy.flatnonzero(numpy.abs(errors) >= period / 2)
    if far.size:
        index = far[0]
        raise ValueError(
            f"reference edge {index} at {ref_edges[index]:.6g} s has no feedback edge "
            f"within half a period ({period / 2:.6g} s)")
    return errors


def lock_figures(errors, last=20):
    errors = numpy.asarray(errors, dtype=float)
    if isinstance(last, bool) or not isinstance(last, int) or last < 2:
        raise ValueError(f"last must be a whole number of at least 2, not {last!r}")
    if errors.ndim != 1 or errors.size < last + 1:
        raise ValueError(f"{errors.size} phase errors, need at least {last + 1}")
    if not numpy.all(numpy.isfinite(errors)):
        raise ValueError("phase errors hold a non-finite value")
    window = errors[-last:]
    return {
        "initial_phase_ps": abs(errors[0]) * 1e12,
        "final_phase_ps": numpy.max(numpy.abs(window)) * 1e12,
        "phase_drift_ps": abs(window[-1] - window[0]) * 1e12,
    }
