import math

import numpy

from .waveform import check_number

LEAST_TONE_PERIODS = 3


def _check_edges(edges):
    try:
        edges = numpy.asarray(edges, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"edge times are not numbers ({error})") from None
    if edges.ndim != 1 or edges.size < 2:
        raise ValueError("edge times must be a list of at least two times")
    if not numpy.all(numpy.isfinite(edges)):
        raise ValueError("edge times hold a non-finite value")
    if numpy.any(numpy.diff(edges) <= 0):
        raise ValueError("edge times are not strictly increasing")
    return edges


def edge_errors(edges, t0, period):
    edges = _check_edges(edges)
    t0 = check_number(t0, "grid start")
    period = check_number(period, "period", positive=True)

    # each edge takes the grid point after its predecessor's, so an error past half a period
    # is followed rather than wrapped, and a missing or extra edge shows as a slip of a period
    slips = numpy.flatnonzero(numpy.abs(numpy.diff(edges) / period - 1) > 0.5)
    if slips.size:
        index = slips[0]
        raise ValueError(f"edges at {edges[index]:.6g} and {edges[index + 1]:.6g} s are not one period "
                         f"apart ({period:.6g} s): an edge is missing or extra")
    first = round((edges[0] - t0) / period)
    grid = t0 + (first + numpy.arange(edges.size)) * period
    return grid, edges - grid


def tone_fit(edges, t0, period, start, stop, tone_hz, spur_hz):
    edges = _check_edges(edges)
    period = check_number(period, "period", positive=True)
    tone_hz = check_number(tone_hz, "tone frequency", positive=True)
    spur_hz = check_number(spur_hz, "spur frequency", positive=True)
    start = check_number(start, "window start")
    stop = check_number(stop, "window stop")
    if stop <= start:
        raise ValueError(f"window stop {stop:.6g} s is not after start {start:.6g} s")
    if (stop - start) * tone_hz < LEAST_TONE_PERIODS * (1 - 1e-9):
        raise ValueError(f"window of {stop - start:.6g} s holds fewer than {LEAST_TONE_PERIODS} periods "
                         f"of the tone ({1 / tone_hz:.6g} s)")
    if abs(tone_hz / spur_hz - 1) < 1e-6:
        raise ValueError("the tone and the spur share one frequency")
    if edges[0] > start or edges[-1] < stop:
        raise ValueError(f"edges from {edges[0]:.6g} to {edges[-1]:.6g} s do not cover the window "
                         f"{start:.6g} to {stop:.6g} s")

    inside = edges[(edges >= start) & (edges <= stop)]
    grid, errors = edge_errors(inside, t0, period)
    if inside[0] - start > 1.5 * period or stop - inside[-1] > 1.5 * period:
        raise ValueError("an edge is missing at an end of the window")

    # drift and phases about the window's middle, so that the columns stay well conditioned
    middle = (start + stop) / 2
    columns = [numpy.ones_like(grid), (grid - middle) / (stop - start)]
    for frequency in (tone_hz, spur_hz):
        angle = 2 * math.pi * frequency * (grid - middle)
        columns += [numpy.cos(angle), numpy.sin(angle)]
    matrix = numpy.column_stack(columns)
    if inside.size < 2 * matrix.shape[1]:
        raise ValueError(f"{inside.size} edges in the window, too few for the fit")
    solution, _, rank, _ = numpy.linalg.lstsq(matrix, errors, rcond=None)
    if rank < matrix.shape[1]:
        raise ValueError("the edges cannot separate the fit's terms")
    residual = errors - matrix @ solution

    tone = math.hypot(solution[2], solution[3])
    return {"tone_s": tone, "tone_rms_s": tone / math.sqrt(2), "spur_s": math.hypot(solution[4], solution[5]),
            "offset_s": float(solution[0]), "drift_s": float(solution[1]),
            "residual_rms_s": float(numpy.sqrt(numpy.mean(residual ** 2))), "edges": int(inside.size),
            "grid": grid, "errors": errors}
