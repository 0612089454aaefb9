import numpy


def _edges(edges, name):
    edges = numpy.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0:
        raise ValueError(f"{name}: no edges")
    if not numpy.all(numpy.isfinite(edges)):
        raise ValueError(f"{name}: non-finite edge time")
    if numpy.any(numpy.diff(edges) <= 0):
        raise ValueError(f"{name}: edges are not strictly increasing")
    return edges


def chain_delay(stages, first=0):
    """Mean delay from the first stage's edge to the last stage's edge that it causes.

    stages lists edge times from the source (the ring) to the output (fb or mon), one array a
    stage. Each output edge is traced back through the stages, each time to the latest edge of
    the stage before, which holds as long as each stage's delay is shorter than its input period.
    """
    if len(stages) < 2:
        raise ValueError("need a source and an output stage")
    stages = [_edges(edges, f"stage {index}") for index, edges in enumerate(stages)]
    output = stages[-1][first:]
    if output.size == 0:
        raise ValueError(f"no output edge after skipping {first}")
    delays = []
    for edge in output:
        cause = edge
        for index in range(len(stages) - 2, -1, -1):
            before = stages[index][stages[index] < cause]
            if before.size == 0:
                raise ValueError(f"output edge at {edge:.6g} s has no stage {index} edge before it")
            cause = before[-1]
        delays.append(edge - cause)
    return float(numpy.mean(delays))
