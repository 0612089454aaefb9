import numpy
import pytest

from measure.settle import settling_time

T = numpy.linspace(0, 10e-6, 20001)


def test_first_order_settling():
    y = 10e-6 * (1 - numpy.exp(-T / 1e-6))
    y[-1] = 10e-6 * (1 - numpy.exp(-10))
    assert settling_time(T, y, 0.0, 0.05) == pytest.approx(1e-6 * numpy.log(20), rel=1e-3)
    assert settling_time(T, y, 0.0, 0.01) == pytest.approx(1e-6 * numpy.log(100), rel=1e-3)


def test_time_counts_from_the_start():
    y = numpy.where(T < 2e-6, 0.0, 1 - numpy.exp(-(T - 2e-6) / 0.5e-6))
    assert settling_time(T, y, 2e-6, 0.05, final=1.0) == pytest.approx(0.5e-6 * numpy.log(20), rel=1e-3)


def test_ringing_counts_its_last_excursion_from_either_side():
    y = 1 + 0.2 * numpy.exp(-T / 2e-6) * numpy.cos(2 * numpy.pi * T / 1e-6)
    time = settling_time(T, y, 0.0, 0.01, final=1.0)
    assert 2e-6 * numpy.log(20) - 0.5e-6 < time <= 2e-6 * numpy.log(20)
    assert settling_time(T, 2 - y, 0.0, 0.01, final=1.0) == pytest.approx(time, rel=1e-9)


def test_settled_from_the_start_is_zero():
    assert settling_time(T, numpy.full(T.size, 3.0), 1e-6, 0.01) == 0.0


def test_settling_rejects_bad_input():
    y = 1 - numpy.exp(-T / 1e-6)
    with pytest.raises(ValueError, match="never settled"):
        settling_time(T, y, 0.0, 0.01, final=2.0)
    with pytest.raises(ValueError, match="outside the trace"):
        settling_time(T, y, 20e-6, 0.01)
    with pytest.raises(ValueError, match="zero"):
        settling_time(T, y, 0.0, 0.01, final=0.0)
    with pytest.raises(ValueError, match="non-finite"):
        settling_time(T, numpy.where(T > 5e-6, numpy.nan, y), 0.0, 0.01)
