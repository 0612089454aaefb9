import numpy

from .waveform import check_number

TOLERANCE = 1e-6


def _check_curve(vctrl, f_hz, name):
    vctrl = numpy.asarray(vctrl, dtype=float)
    f_hz = numpy.asarray(f_hz, dtype=float)
    if vctrl.ndim != 1 or f_hz.ndim != 1 or vctrl.size != f_hz.size:
        raise ValueError(f"{name}: control voltages and frequencies must be equal-length lists")
    if vctrl.size == 0:
        raise ValueError(f"{name}: no points")
    if not (numpy.all(numpy.isfinite(vctrl)) and numpy.all(numpy.isfinite(f_hz))):
        raise ValueError(f"{name}: non-finite point")
    if numpy.any(f_hz <= 0):
        raise ValueError(f"{name}: frequency not positive")
    return vctrl, f_hz


def band_figures(curves, v_low=0.45, v_high=1.35):
    v_low = check_number(v_low, "v_low")
    v_high = check_number(v_high, "v_high")
    if v_high <= v_low:
        raise ValueError(f"v_high {v_high} is not above v_low {v_low}")
    bands = sorted(curves)
    if len(bands) < 2:
        raise ValueError(f"{len(bands)} band(s), need at least two")
    if any(not isinstance(band, (int, numpy.integer)) for band in bands):
        raise ValueError(f"band numbers must be integers: {bands}")
    if bands != list(range(bands[0], bands[0] + len(bands))):
        raise ValueError(f"bands are not contiguous: {bands}")

    ranges = {}
    for band in bands:
        vctrl, f_hz = _check_curve(*curves[band], f"band {band}")
        used = (vctrl >= v_low - TOLERANCE) & (vctrl <= v_high + TOLERANCE)
        for end in (v_low, v_high):
            if not numpy.any(numpy.abs(vctrl - end) <= TOLERANCE):
                raise ValueError(f"band {band}: no point at {end} V")
        low, high = f_hz[used].min(), f_hz[used].max()
        if high <= low:
            raise ValueError(f"band {band}: frequency does not change over {v_low}..{v_high} V")
        ranges[band] = (low, high)

    overlaps = []
    for band in bands[:-1]:
        (low, high), (next_low, next_high) = ranges[band], ranges[band + 1]
        shared = min(high, next_high) - max(low, next_low)
        overlaps.append((100 * shared / min(high - low, next_high - next_low), band))
    overlap, band = min(overlaps, key=lambda item: item[0])
    return {
        "f_low_mhz": min(low for low, _ in ranges.values()) / 1e6,
        "f_high_mhz": max(high for _, high in ranges.values()) / 1e6,
        "overlap_min_pct": overlap,
        "overlap_pair": (band, band + 1),
    }


def kv_mhz_per_v(vctrl, f_hz, at=0.9, span=0.16):
    vctrl, f_hz = _check_curve(vctrl, f_hz, "tuning curve")
    at = check_number(at, "at")
    span = check_number(span, "span", positive=True)
    near = numpy.abs(vctrl - at) <= span + TOLERANCE
    if numpy.unique(vctrl[near]).size < 2:
        raise ValueError(
            f"{numpy.count_nonzero(near)} point(s) within {span} V of {at} V, need two distinct")
    slope = numpy.polyfit(vctrl[near], f_hz[near], 1)[0]
    return slope / 1e6
