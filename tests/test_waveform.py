import pathlib

import numpy
import pytest

from measure.waveform import falling_edges, load, rising_edges
from signals import jittered_grid, square

CASES = pathlib.Path(__file__).parent / "cases"


def test_load_reads_columns_by_name():
    waves = load(CASES / "wrdata_good.dat")
    assert list(waves) == ["time", "v(out)", "v(fb)", "i(vdd)"]
    assert waves["time"] == pytest.approx([0, 10e-12, 25e-12, 31e-12, 50e-12], abs=1e-20)
    assert waves["v(out)"][3] == pytest.approx(1.44)
    assert waves["v(fb)"][2] == pytest.approx(1.79)
    assert waves["i(vdd)"][2] == pytest.approx(-2e-3)


@pytest.mark.parametrize("name, message", [
    ("wrdata_missing.dat", "cannot read"),
    ("wrdata_empty.dat", "empty"),
    ("wrdata_header_only.dat", "fewer than two rows"),
    ("wrdata_no_header.dat", "not a header"),
    ("wrdata_non_numeric.dat", "1.8O"),
    ("wrdata_ragged.dat", "row 4 has 3 fields"),
    ("wrdata_nan.dat", "non-finite value in data row 3"),
    ("wrdata_time_repeats.dat", "not strictly increasing"),
])
def test_load_rejects_bad_files(name, message):
    with pytest.raises(ValueError, match=message):
        load(CASES / name)


def test_rising_and_falling_edges_on_jittered_grid():
    t = jittered_grid(10e-9, 20e-12)
    v = square(t, 1e9, ramp=0.1, delay=0.3e-9)
    rising = 0.3e-9 + (numpy.arange(10) + 0.05) * 1e-9
    assert rising_edges(t, v, 0.9) == pytest.approx(rising, abs=1e-15)
    assert falling_edges(t, v, 0.9) == pytest.approx(rising + 0.5e-9, abs=1e-15)


def test_edge_counted_only_after_signal_was_low():
    t = numpy.linspace(0, 1e-9, 201)
    v = square(t, 4e9, ramp=0.1, delay=-75e-12)
    assert v[0] == 1.8
    assert rising_edges(t, v, 0.9) == pytest.approx(
        [187.5e-12, 437.5e-12, 687.5e-12, 937.5e-12], abs=1e-15)


def test_ringing_within_hysteresis_counts_once():
    t = numpy.arange(9) * 1e-12
    v = numpy.array([0, 0, 1.8, 0.85, 1.8, 0.85, 1.8, 0.0, 1.8])
    assert rising_edges(t, v, 0.9, hysteresis=0.09) == pytest.approx([1.5e-12, 7.5e-12])
    assert len(rising_edges(t, v, 0.9, hysteresis=0.01)) == 4
    assert falling_edges(t, 1.8 - v, 0.9, hysteresis=0.09) == pytest.approx([1.5e-12, 7.5e-12])
    assert len(falling_edges(t, v, 0.9, hysteresis=0.09)) == 3


def test_edges_reject_bad_traces():
    t = numpy.linspace(0, 1e-9, 11)
    v = numpy.zeros(11)
    with pytest.raises(ValueError, match="non-finite"):
        rising_edges(t, numpy.where(t > 5e-10, numpy.nan, v), 0.9)
    with pytest.raises(ValueError, match="signal has 10"):
        rising_edges(t, v[:10], 0.9)
    with pytest.raises(ValueError, match="strictly increasing"):
        falling_edges(t[::-1], v, 0.9)
    with pytest.raises(ValueError, match="at least 2"):
        rising_edges(t[:1], v[:1], 0.9)
    with pytest.raises(ValueError, match="threshold"):
        rising_edges(t, v, float("nan"))
