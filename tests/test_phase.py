import numpy
import pytest

from measure.phase import lock_figures, phase_errors

PERIOD = 1 / 75e6
REF = 5e-9 + numpy.arange(12) * PERIOD
LATE = numpy.array([1.5, 1.2, 0.9, 0.6, 0.3, 0.1, -0.05, -0.1, 0.02, 0.03, 0.01, 0.02]) * 1e-9


def test_feedback_late_is_positive():
    assert phase_errors(REF, REF + LATE, PERIOD) == pytest.approx(LATE, abs=1e-18)


def test_swapped_edges_flip_the_sign():
    assert phase_errors(REF + LATE, REF, PERIOD) == pytest.approx(-LATE, abs=1e-18)


def test_nearest_feedback_edge_is_chosen():
    fb = numpy.sort(numpy.concatenate((REF + LATE, REF + 0.45 * PERIOD + 1e-9)))
    assert phase_errors(REF, fb, PERIOD) == pytest.approx(LATE, abs=1e-18)
    assert phase_errors(REF[:3], REF[4:5], 10 * PERIOD) == pytest.approx(
        [4 * PERIOD, 3 * PERIOD, 2 * PERIOD])


def test_reference_edge_without_feedback_edge_fails():
    fb = numpy.delete(REF + LATE, 6)
    with pytest.raises(ValueError, match="reference edge 6"):
        phase_errors(REF, fb, PERIOD)
    with pytest.raises(ValueError, match="reference edge 0"):
        phase_errors(REF, REF + 0.6 * PERIOD, PERIOD)


def test_phase_errors_reject_bad_input():
    with pytest.raises(ValueError, match="feedback edges must be a non-empty"):
        phase_errors(REF, [], PERIOD)
    with pytest.raises(ValueError, match="non-finite"):
        phase_errors(numpy.append(REF, numpy.nan), REF, PERIOD)
    with pytest.raises(ValueError, match="not strictly increasing"):
        phase_errors(REF[::-1], REF, PERIOD)
    with pytest.raises(ValueError, match="period"):
        phase_errors(REF, REF, 0)


def settling(tail):
    return numpy.concatenate((numpy.linspace(-2e-9, -0.2e-9, 10), tail))


def test_lock_figures_from_known_errors():
    tail = numpy.full(20, 30e-12)
    tail[-1] = 42e-12
    figures = lock_figures(settling(tail))
    assert figures["initial_phase_ps"] == pytest.approx(2000)
    assert figures["final_phase_ps"] == pytest.approx(42)
    assert figures["phase_drift_ps"] == pytest.approx(12)


@pytest.mark.parametrize("where", [0, 19])
def test_final_phase_is_worst_anywhere_in_window(where):
    tail = numpy.full(20, 10e-12)
    tail[where] = -55e-12
    figures = lock_figures(settling(tail))
    assert figures["final_phase_ps"] == pytest.approx(55)
    assert figures["phase_drift_ps"] == pytest.approx(65)


def test_window_excludes_settling():
    figures = lock_figures(settling(numpy.full(20, 5e-12)), last=20)
    assert figures["final_phase_ps"] == pytest.approx(5)
    assert figures["phase_drift_ps"] == pytest.approx(0, abs=1e-9)
    assert lock_figures(settling(numpy.full(20, 5e-12)), last=21)["final_phase_ps"] == (
        pytest.approx(200))


def test_lock_figures_reject_short_or_garbled_input():
    with pytest.raises(ValueError, match="20 phase errors, need at least 21"):
        lock_figures(numpy.zeros(20))
    with pytest.raises(ValueError, match="non-finite"):
        lock_figures(numpy.append(numpy.zeros(20), numpy.nan))
    with pytest.raises(ValueError, match="last"):
        lock_figures(numpy.zeros(30), last=0)
