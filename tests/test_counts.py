import numpy
import pytest

from measure.counts import count_rising
from signals import jittered_grid, square

T = jittered_grid(1e-6, 25e-12, seed=5)
CLOCK = square(T, 600e6, delay=1e-9)


def test_count_in_window():
    assert count_rising(T, CLOCK, 0.9, 100e-9, 100e-9 + 64 / 75e6) == 512
    assert count_rising(T, square(T, 1200e6), 0.9, 100e-9, 100e-9 + 64 / 75e6) == 1024


def test_window_is_half_open():
    first = 1e-9 + (10 + 0.05) / 600e6
    assert count_rising(T, CLOCK, 0.9, first, first + 4 / 600e6) == 4
    assert count_rising(T, CLOCK, 0.9, first + 1e-12, first + 4 / 600e6 + 1e-12) == 4
    assert count_rising(T, CLOCK, 0.9, first - 1e-12, first + 4 / 600e6 - 2e-12) == 4


def test_stopped_clock_counts_zero():
    assert count_rising(T, numpy.zeros(T.size), 0.9, 100e-9, 900e-9) == 0


def test_count_rejects_bad_input():
    with pytest.raises(ValueError, match="outside the trace"):
        count_rising(T, CLOCK, 0.9, 100e-9, 2e-6)
    with pytest.raises(ValueError, match="not after start"):
        count_rising(T, CLOCK, 0.9, 500e-9, 100e-9)
    with pytest.raises(ValueError, match="non-finite"):
        count_rising(T, numpy.where(T > 5e-7, numpy.nan, CLOCK), 0.9, 100e-9, 900e-9)


def test_count_rejects_missing_or_garbled_trace():
    with pytest.raises(ValueError, match="at least 2"):
        count_rising([], [], 0.9, 0.0, 1e-9)
    with pytest.raises(ValueError):
        count_rising(T, ["0.0"] * (T.size - 1) + ["1.8V"], 0.9, 100e-9, 900e-9)
