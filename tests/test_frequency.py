import numpy
import pytest

from measure.frequency import divides_by, frequency
from signals import jittered_grid, square

T = jittered_grid(120e-9, 20e-12, seed=2)
RING = square(T, 1.2e9, delay=0.13e-9)


def test_frequency_of_square_wave_on_jittered_grid():
    assert frequency(T, RING, 0.9) == pytest.approx(1.2e9, rel=1e-9)
    assert frequency(T, square(T, 75e6), 0.9) == pytest.approx(75e6, rel=1e-9)


def test_frequency_skips_start_up_edges():
    t = numpy.linspace(0, 10e-9, 2001)
    v = square(t, 1e9, delay=-0.5e-9)
    slow = t < 3e-9
    v[slow] = square(t[slow], 0.5e9, delay=-1e-9)
    assert frequency(t, v, 0.9, skip=2) == pytest.approx(1e9, rel=1e-9)
    assert frequency(t, v, 0.9, skip=0) < 0.95e9


def test_frequency_needs_three_edges_after_skip():
    t = numpy.linspace(0, 4.5e-9, 901)
    v = square(t, 1e9)
    assert frequency(t, v, 0.9, skip=2) == pytest.approx(1e9, rel=1e-9)
    with pytest.raises(ValueError, match="2 rising edges after skipping 3"):
        frequency(t, v, 0.9, skip=3)
    with pytest.raises(ValueError, match="0 rising edges"):
        frequency(t, numpy.full(t.size, 1.8), 0.9)
    with pytest.raises(ValueError, match="skip"):
        frequency(t, v, 0.9, skip=-1)


def test_frequency_rejects_garbled_trace():
    with pytest.raises(ValueError, match="non-finite"):
        frequency(T, numpy.where(T > 60e-9, numpy.inf, RING), 0.9)


def test_divides_by_exact_ratio_only():
    out = square(T, 1.2e9 / 16, delay=0.13e-9)
    assert divides_by(T, RING, out, 0.9, 16)
    assert not divides_by(T, RING, out, 0.9, 8)
    assert not divides_by(T, RING, out, 0.9, 32)
    assert not divides_by(T, RING, square(T, 1.2e9 / 15), 0.9, 16)
    assert not divides_by(T, RING, square(T, 1.2e9 / 17), 0.9, 16)
    assert divides_by(T, RING, square(T, 1.2e9 / 16 * 1.005), 0.9, 16)
    assert not divides_by(T, RING, square(T, 1.2e9 / 16 * 1.02), 0.9, 16)


def test_stopped_divider_is_a_result():
    assert not divides_by(T, RING, numpy.zeros(T.size), 0.9, 16)
    stalled = square(T, 1.2e9 / 16)
    stalled[T > 30e-9] = 0
    assert not divides_by(T, RING, stalled, 0.9, 16)


def test_divides_by_rejects_garbled_input():
    out = square(T, 1.2e9 / 16)
    with pytest.raises(ValueError, match="non-finite"):
        divides_by(T, RING, numpy.where(T > 60e-9, numpy.nan, out), 0.9, 16)
    with pytest.raises(ValueError, match="signal has"):
        divides_by(T, RING, out[:-1], 0.9, 16)
    with pytest.raises(ValueError, match="rising edges"):
        divides_by(T, numpy.zeros(T.size), out, 0.9, 16)
    with pytest.raises(ValueError, match="ratio"):
        divides_by(T, RING, out, 0.9, 0)
