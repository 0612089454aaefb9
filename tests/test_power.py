import numpy
import pytest

from measure.power import supply_power_mw, window_mean
from signals import jittered_grid

T = jittered_grid(200e-9, 20e-12, seed=4)


def test_mean_of_ramp_between_samples():
    ramp = 3.0 + 1e7 * T
    assert window_mean(T, ramp, 20.003e-9, 150.007e-9) == pytest.approx(
        3.0 + 1e7 * (20.003e-9 + 150.007e-9) / 2, rel=1e-12)


def test_mean_is_weighted_by_time_not_by_sample():
    t = numpy.concatenate((numpy.linspace(0, 10e-9, 1001), numpy.linspace(11e-9, 100e-9, 90)))
    y = numpy.where(t <= 10e-9, 5.0, 1.0)
    assert window_mean(t, y, 0, 100e-9) == pytest.approx((5 * 10.5 + 1 * 89.5) / 100, rel=1e-9)


def test_supply_power_from_source_current():
    current = -2.5e-3 - 1e-3 * numpy.sin(2 * numpy.pi * 1.2e9 * T) ** 2
    assert supply_power_mw(T, current, 1.8, 50e-9, 150e-9) == pytest.approx(1.8 * 3.0, rel=1e-3)
    assert supply_power_mw(T, current, 1.71, 50e-9, 150e-9) == pytest.approx(1.71 * 3.0, rel=1e-3)


def test_supply_power_rejects_absorbing_source():
    with pytest.raises(ValueError, match="i\\(vdd\\)"):
        supply_power_mw(T, numpy.full(T.size, 2e-3), 1.8, 50e-9, 150e-9)
    with pytest.raises(ValueError, match="i\\(vdd\\)"):
        supply_power_mw(T, numpy.zeros(T.size), 1.8, 50e-9, 150e-9)


def test_power_rejects_bad_input():
    current = numpy.full(T.size, -1e-3)
    with pytest.raises(ValueError, match="outside the trace"):
        window_mean(T, current, 50e-9, 250e-9)
    with pytest.raises(ValueError, match="fewer than two samples"):
        window_mean(T, current, 50e-9, 50.01e-9)
    with pytest.raises(ValueError, match="non-finite"):
        window_mean(T, numpy.where(T > 90e-9, numpy.nan, current), 50e-9, 150e-9)
    with pytest.raises(ValueError, match="signal has"):
        window_mean(T, current[:-5], 50e-9, 150e-9)
    with pytest.raises(ValueError, match="supply voltage"):
        supply_power_mw(T, current, 0, 50e-9, 150e-9)
    with pytest.raises(ValueError, match="supply voltage"):
        supply_power_mw(T, current, numpy.nan, 50e-9, 150e-9)
