import numpy
import pytest

from measure.bands import band_figures, kv_mhz_per_v

VCTRL = numpy.array([0.0, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.5])


def curve(low_mhz, high_mhz):
    f_hz = 1e6 * (low_mhz + (high_mhz - low_mhz) * (VCTRL - 0.45) / 0.9)
    return VCTRL, f_hz


def test_range_and_overlap_of_known_bands():
    curves = {0: curve(900, 1620), 1: curve(700, 1260), 2: curve(560, 1008)}
    figures = band_figures(curves)
    assert figures["f_low_mhz"] == pytest.approx(560)
    assert figures["f_high_mhz"] == pytest.approx(1620)
    assert figures["overlap_min_pct"] == pytest.approx(100 * (1260 - 900) / 560)
    assert figures["overlap_pair"] == (0, 1)


def test_smallest_overlap_first_then_last():
    first = {0: curve(1000, 1600), 1: curve(700, 1100), 2: curve(500, 1000)}
    assert band_figures(first)["overlap_min_pct"] == pytest.approx(25)
    assert band_figures(first)["overlap_pair"] == (0, 1)
    last = {0: curve(1000, 1600), 1: curve(650, 1300), 2: curve(500, 750)}
    assert band_figures(last)["overlap_min_pct"] == pytest.approx(40)
    assert band_figures(last)["overlap_pair"] == (1, 2)


def test_gap_is_negative():
    curves = {3: curve(800, 1000), 4: curve(500, 700)}
    assert band_figures(curves)["overlap_min_pct"] == pytest.approx(-50)


def test_points_outside_range_do_not_count():
    vctrl, f_hz = curve(900, 1620)
    f_hz[-1] = 5e9
    f_hz[0] = 1e6
    figures = band_figures({0: (vctrl, f_hz), 1: curve(700, 1260)})
    assert figures["f_high_mhz"] == pytest.approx(1620)
    assert figures["f_low_mhz"] == pytest.approx(700)


def test_band_figures_reject_bad_curves():
    good = curve(700, 1260)
    missing_low = (VCTRL[2:], good[1][2:])
    missing_high = (VCTRL[:7], good[1][:7])
    for curves, message in [
        ({0: curve(900, 1620), 1: missing_low}, "band 1: no point at 0.45"),
        ({0: missing_high, 1: good}, "band 0: no point at 1.35"),
        ({0: curve(900, 1620), 2: good}, "not contiguous"),
        ({0: good}, "need at least two"),
        ({0: good, 1: (VCTRL, numpy.where(VCTRL > 1, numpy.nan, good[1]))}, "non-finite"),
        ({0: good, 1: (VCTRL[:-1], good[1])}, "equal-length"),
        ({0: good, 1: (VCTRL, -good[1])}, "not positive"),
        ({0: good, 1: (VCTRL, numpy.full(VCTRL.size, 7e8))}, "does not change"),
    ]:
        with pytest.raises(ValueError, match=message):
            band_figures(curves)


def test_kv_is_slope_near_mid_rail():
    vctrl, f_hz = curve(700, 1260)
    assert kv_mhz_per_v(vctrl, f_hz) == pytest.approx(560 / 0.9)
    f_hz[1] = 1e6
    f_hz[-2] = 9e9
    assert kv_mhz_per_v(vctrl, f_hz) == pytest.approx(560 / 0.9)


def test_kv_of_curved_tuning_is_slope_at_centre():
    f_hz = 1e6 * (300 + 900 * VCTRL - 200 * VCTRL ** 2)
    assert kv_mhz_per_v(VCTRL, f_hz) == pytest.approx(900 - 2 * 200 * 0.9)
    assert kv_mhz_per_v(VCTRL, f_hz, at=0.6) == pytest.approx(900 - 2 * 200 * 0.6)


def test_kv_needs_two_points():
    vctrl, f_hz = curve(700, 1260)
    with pytest.raises(ValueError, match="1 point"):
        kv_mhz_per_v(vctrl, f_hz, span=0.1)
    with pytest.raises(ValueError, match="non-finite"):
        kv_mhz_per_v(vctrl, numpy.where(vctrl > 1, numpy.inf, f_hz))
    with pytest.raises(ValueError, match="span"):
        kv_mhz_per_v(vctrl, f_hz, span=0)


def test_range_when_the_first_band_is_slowest():
    curves = {0: curve(560, 1008), 1: curve(700, 1260), 2: curve(900, 1620)}
    figures = band_figures(curves)
    assert figures["f_low_mhz"] == pytest.approx(560)
    assert figures["f_high_mhz"] == pytest.approx(1620)
    assert figures["overlap_pair"] == (1, 2)


def test_band_numbers_must_be_whole():
    with pytest.raises(ValueError, match="integers"):
        band_figures({0.0: curve(900, 1620), 1.0: curve(700, 1260)})
    with pytest.raises(ValueError):
        kv_mhz_per_v(VCTRL, ["7e8"] * 8 + ["fast"])
