import math

import numpy
import pytest

from measure.tables import settle_ratio, settled_frequency, trajectory_error_pct

GRID = numpy.array([0.0, 0.45, 0.7, 0.9, 1.1, 1.35, 1.6])
CURVE = 1e9 * numpy.array([0.5, 0.9, 1.1, 1.25, 1.38, 1.52, 1.63])


def test_settle_ratio_of_known_loop():
    zeta, omega_n = 1.0, 2 * math.pi * 2e6
    predicted = math.log(30e6 / 1.2e6) / (zeta * omega_n)
    assert settle_ratio(1.3 * predicted, 30e6, 1.2e6, zeta, omega_n) == pytest.approx(1.3)
    assert settle_ratio(predicted, 30e6, 1.2e6, 0.5, omega_n) == pytest.approx(0.5)


def test_settle_ratio_rejects_bad_input():
    with pytest.raises(ValueError, match="within the tolerance"):
        settle_ratio(1e-6, 1e6, 1.2e6, 1.0, 1e7)
    with pytest.raises(ValueError, match="negative"):
        settle_ratio(-1e-6, 30e6, 1.2e6, 1.0, 1e7)
    with pytest.raises(ValueError, match="damping"):
        settle_ratio(1e-6, 30e6, 1.2e6, 0.0, 1e7)


def test_trajectory_error_is_largest_gap_over_initial_error():
    transistor = numpy.concatenate(([-1.5, -1.0, -0.6, -0.3, -0.1], numpy.zeros(10))) * 1e-9
    model = transistor + numpy.concatenate(([0, 0.05, -0.12, 0.03], numpy.full(11, 0.01))) * 1e-9
    assert trajectory_error_pct(transistor, model) == pytest.approx(8)
    assert trajectory_error_pct(model, transistor) == pytest.approx(8)
    assert trajectory_error_pct(transistor, model[:-1]) == pytest.approx(8)


def test_trajectory_error_rejects_short_or_garbled_runs():
    transistor = numpy.linspace(-1.5e-9, 0, 20)
    with pytest.raises(ValueError, match="model gives 5"):
        trajectory_error_pct(transistor, transistor[:5])
    with pytest.raises(ValueError, match="non-finite"):
        trajectory_error_pct(transistor, numpy.where(transistor > -1e-9, numpy.nan, transistor))
    with pytest.raises(ValueError, match="initial phase error is zero"):
        trajectory_error_pct(numpy.zeros(20), transistor)


def test_settled_frequency_skips_edges_and_time():
    edges = numpy.arange(40) / 1e9
    edges[:6] += numpy.linspace(-0.3e-9, 0, 6)
    assert settled_frequency(edges, 3, 5e-9, 4) == pytest.approx(1e9)
    assert settled_frequency(edges, 3, 0.0, 4) != pytest.approx(1e9)
    slow = numpy.arange(10) / 1e8
    assert settled_frequency(slow, 3, 5e-9, 4) == pytest.approx(1e8)


def test_settled_frequency_needs_the_whole_window():
    edges = numpy.arange(9) / 1e9
    assert settled_frequency(edges, 3, 5e-9, 4) is None
    assert settled_frequency(numpy.arange(10) / 1e9, 3, 5e-9, 4) == pytest.approx(1e9)
    with pytest.raises(ValueError, match="strictly increasing"):
        settled_frequency(edges[::-1], 3, 5e-9, 4)
    with pytest.raises(ValueError, match="periods"):
        settled_frequency(edges, 3, 5e-9, 0)


def test_divided_frequency_of_a_known_chirp():
    from measure.tables import divided_frequency
    # periods of 10, 8 and 5 ns divided by 16: 1.6, 2.0 and 3.2 GHz
    edges = [1e-9, 11e-9, 19e-9, 24e-9]
    t, f = divided_frequency(edges, 16, 0.5e-9, 1.1e9)
    assert list(t) == pytest.approx([0.5e-9, 11e-9, 19e-9, 24e-9])
    assert list(f) == pytest.approx([1.1e9, 1.6e9, 2.0e9, 3.2e9])
    # edges before the start are dropped, so the first period counted begins at or after it
    t, f = divided_frequency(edges, 8, 5e-9, 1.1e9)
    assert list(t) == pytest.approx([5e-9, 19e-9, 24e-9])
    assert list(f) == pytest.approx([1.1e9, 1.0e9, 1.6e9])


@pytest.mark.parametrize("edges, ratio, start, hz, message", [
    ([1e-9, 2e-9], 16, 0.0, 1e9, "fewer than three"),
    ([1e-9, 3e-9, 2e-9, 4e-9], 16, 0.0, 1e9, "increasing"),
    ([1e-9, float("nan"), 3e-9, 4e-9], 16, 0.0, 1e9, "increasing"),
    ([1e-9, 2e-9, 3e-9, 4e-9], 0, 0.0, 1e9, "whole number"),
    ([1e-9, 2e-9, 3e-9, 4e-9], 16.0, 0.0, 1e9, "whole number"),
    ([1e-9, 2e-9, 3e-9, 4e-9], 16, 0.0, -1e9, "positive"),
])
def test_divided_frequency_rejects_bad_input(edges, ratio, start, hz, message):
    from measure.tables import divided_frequency
    with pytest.raises(ValueError, match=message):
        divided_frequency(edges, ratio, start, hz)
