import math

import numpy
import pytest

from measure.tone import edge_errors, tone_fit

PERIOD = 1 / 1.2e9
T0 = 7.31e-9
TONE_HZ = 10e6
SPUR_HZ = 75e6
START = T0 + 20 / 75e6
STOP = START + 400e-9


def edges(tone, spur, offset=37e-12, drift=25e-12, count=900, jitter=0.0):
    grid = T0 + numpy.arange(count) * PERIOD
    modulation = (offset + drift * (grid - T0) / 1e-6
                  + tone * numpy.cos(2 * math.pi * TONE_HZ * grid + 0.4)
                  + spur * numpy.sin(2 * math.pi * SPUR_HZ * grid - 1.1))
    noise = numpy.random.default_rng(5).normal(0, jitter, count)
    return grid + modulation + noise


def fit(times, start=START, stop=STOP):
    return tone_fit(times, T0, PERIOD, start, stop, TONE_HZ, SPUR_HZ)


def test_tone_larger_than_spur():
    found = fit(edges(124e-12, 4.7e-12))
    assert found["tone_s"] == pytest.approx(124e-12, rel=1e-6)
    assert found["tone_rms_s"] == pytest.approx(124e-12 / math.sqrt(2), rel=1e-6)
    assert found["spur_s"] == pytest.approx(4.7e-12, rel=1e-6)
    assert found["drift_s"] == pytest.approx(25e-12 * 0.4, rel=1e-6)
    assert found["residual_rms_s"] < 1e-16


def test_spur_larger_than_tone():
    found = fit(edges(3e-12, 40e-12))
    assert found["tone_s"] == pytest.approx(3e-12, rel=1e-6)
    assert found["spur_s"] == pytest.approx(40e-12, rel=1e-6)


def test_jitter_leaves_the_sizes():
    found = fit(edges(8e-12, 20e-12, jitter=2e-12))
    assert found["tone_s"] == pytest.approx(8e-12, abs=0.3e-12)
    assert found["spur_s"] == pytest.approx(20e-12, abs=0.3e-12)
    assert found["residual_rms_s"] == pytest.approx(2e-12, rel=0.1)


def test_three_tone_periods_suffice():
    found = fit(edges(124e-12, 4.7e-12), stop=START + 300e-9)
    assert found["tone_s"] == pytest.approx(124e-12, rel=1e-6)
    assert found["edges"] in (360, 361)


def test_error_past_half_a_period_is_followed():
    grid, errors = edge_errors(edges(124e-12, 4.7e-12, offset=0.45 * PERIOD), T0, PERIOD)
    assert numpy.all(numpy.diff(grid) == pytest.approx(PERIOD))
    assert errors.max() - errors.min() > 240e-12
    assert fit(edges(124e-12, 4.7e-12, offset=0.45 * PERIOD))["tone_s"] == pytest.approx(124e-12, rel=1e-6)


def test_short_window_fails():
    with pytest.raises(ValueError, match="fewer than 3 periods"):
        fit(edges(124e-12, 4.7e-12), stop=START + 290e-9)
    with pytest.raises(ValueError, match="not after start"):
        fit(edges(124e-12, 4.7e-12), start=STOP, stop=START)


def test_window_outside_the_edges_fails():
    with pytest.raises(ValueError, match="do not cover"):
        fit(edges(124e-12, 4.7e-12, count=500))


def test_missing_or_extra_edge_fails():
    times = edges(124e-12, 4.7e-12)
    with pytest.raises(ValueError, match="missing or extra"):
        fit(numpy.delete(times, 400))
    with pytest.raises(ValueError, match="missing or extra"):
        fit(numpy.sort(numpy.append(times, times[400] + PERIOD / 2)))
    with pytest.raises(ValueError, match="end of the window"):
        fit(numpy.delete(times, numpy.arange(318, 323)))


def test_garbled_input_fails():
    times = edges(124e-12, 4.7e-12)
    with pytest.raises(ValueError, match="non-finite"):
        fit(numpy.where(numpy.arange(times.size) == 300, numpy.nan, times))
    with pytest.raises(ValueError, match="not strictly increasing"):
        fit(times[::-1])
    with pytest.raises(ValueError, match="not numbers"):
        fit(["7.3e-9", "garbled"])
    with pytest.raises(ValueError, match="at least two"):
        fit(times.reshape(2, -1))
    with pytest.raises(ValueError, match="period"):
        tone_fit(times, T0, -PERIOD, START, STOP, TONE_HZ, SPUR_HZ)
    with pytest.raises(ValueError, match="share one frequency"):
        tone_fit(times, T0, PERIOD, START, STOP, TONE_HZ, TONE_HZ)
