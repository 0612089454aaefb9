import numpy
import pytest

from measure.spur import reference_spur_dbc, tone_amplitude
from signals import jittered_grid

F_REF = 75e6
T = jittered_grid(600e-9, 25e-12, seed=3)


def vctrl(spur=2e-3):
    return (0.9 + spur * numpy.sin(2 * numpy.pi * F_REF * T + 0.7)
            + 0.5e-3 * numpy.cos(2 * numpy.pi * 2 * F_REF * T)
            + 20e-3 * numpy.sin(2 * numpy.pi * 1.2e9 * T + 0.2))


def test_amplitude_of_tone_beside_larger_tone():
    assert tone_amplitude(T, vctrl(), F_REF, 100e-9, 513e-9) == pytest.approx(2e-3, rel=2e-3)
    assert tone_amplitude(T, vctrl(), 2 * F_REF, 100e-9, 500e-9) == pytest.approx(
        0.5e-3, rel=5e-3)
    assert tone_amplitude(T, vctrl(), 1.2e9, 100e-9, 513e-9) == pytest.approx(20e-3, rel=2e-2)


def test_absent_tone_reads_near_zero():
    assert tone_amplitude(T, vctrl(spur=0), F_REF, 100e-9, 513e-9) < 2e-6


def test_window_is_trimmed_to_whole_periods():
    ramp = vctrl() + 1e5 * T
    assert tone_amplitude(T, ramp, F_REF, 100e-9, 500e-9) == pytest.approx(
        tone_amplitude(T, ramp, F_REF, 100e-9, 510e-9), rel=1e-12)


def test_tone_amplitude_rejects_bad_input():
    with pytest.raises(ValueError, match="outside the trace"):
        tone_amplitude(T, vctrl(), F_REF, 100e-9, 700e-9)
    with pytest.raises(ValueError, match="no whole period"):
        tone_amplitude(T, vctrl(), F_REF, 100e-9, 110e-9)
    with pytest.raises(ValueError, match="not after start"):
        tone_amplitude(T, vctrl(), F_REF, 300e-9, 100e-9)
    with pytest.raises(ValueError, match="too coarse"):
        tone_amplitude(T[::40], vctrl()[::40], F_REF, 100e-9, 500e-9)
    with pytest.raises(ValueError, match="non-finite"):
        tone_amplitude(T, numpy.where(T > 300e-9, numpy.nan, vctrl()), F_REF, 100e-9, 500e-9)
    with pytest.raises(ValueError, match="frequency"):
        tone_amplitude(T, vctrl(), -F_REF, 100e-9, 500e-9)


def test_reference_spur_dbc():
    assert reference_spur_dbc(1e-3, 1.5e9, 75e6) == pytest.approx(-40)
    assert reference_spur_dbc(2e-3, 1.5e9, 75e6) == pytest.approx(-40 + 6.0206, abs=1e-4)
    assert reference_spur_dbc(1e-3, 1.5e9, 150e6) == pytest.approx(-46.0206, abs=1e-4)
    for amplitude, kv, f_ref in [(0, 1.5e9, 75e6), (-1e-3, 1.5e9, 75e6),
                                 (numpy.nan, 1.5e9, 75e6), (1e-3, 1.5e9, 0)]:
        with pytest.raises(ValueError):
            reference_spur_dbc(amplitude, kv, f_ref)
