import math
import pathlib

import numpy
import pytest

from measure.pushing import pushing, run_frequency
from signals import jittered_grid, square, write_wrdata

CASES = pathlib.Path(__file__).parent / "cases"


def test_known_pushing():
    # 20 % of frequency over 10 % of supply
    assert pushing({1.71: 1100e6, 1.80: 1200e6, 1.89: 1340e6}) == pytest.approx(2.0, rel=1e-12)
    assert pushing({1.71: 1199e6, 1.80: 1200e6, 1.89: 1201.4e6}) == pytest.approx(0.02, rel=1e-9)


def test_order_of_entries_does_not_matter():
    assert pushing({1.89: 1340e6, 1.71: 1100e6, 1.80: 1200e6}) == pytest.approx(2.0, rel=1e-12)


def test_frequencies_on_the_wrong_supplies_change_the_sign():
    # a ring that slows as the supply rises pushes negatively, never as a magnitude
    assert pushing({1.71: 1340e6, 1.80: 1200e6, 1.89: 1100e6}) == pytest.approx(-2.0, rel=1e-12)


def test_middle_supply_is_the_reference():
    # against the lowest frequency the same runs would read 2.18, against their mean 1.95
    figure = pushing({1.71: 1100e6, 1.80: 1250e6, 1.89: 1340e6})
    assert figure == pytest.approx(0.24 / 1.25 / 0.1, rel=1e-12)


@pytest.mark.parametrize("frequencies, message", [
    ({1.71: 1100e6, 1.89: 1340e6}, "2 supplies given"),
    ({1.71: 1100e6, 1.80: 1200e6, 1.89: 1340e6, 1.98: 1400e6}, "4 supplies given"),
    ({1.71: 1100e6, 1.80: math.nan, 1.89: 1340e6}, "not finite"),
    ({1.71: 1100e6, 1.80: 0.0, 1.89: 1340e6}, "must be positive"),
    ({1.71: 1100e6, 1.80: "1.2 GHz", 1.89: 1340e6}, "not a number"),
    ({1.71: None, 1.80: 1200e6, 1.89: 1340e6}, "not a number"),
    ({1.71: 1100e6, "1.71": 1200e6, 1.89: 1340e6}, "two of the supplies are equal"),
    ({-1.71: 1100e6, 1.80: 1200e6, 1.89: 1340e6}, "supply must be positive"),
])
def test_missing_or_garbled_frequencies_fail(frequencies, message):
    with pytest.raises(ValueError, match=message):
        pushing(frequencies)


def write_run(path, f_hz, supply=1.8, t_stop=30e-9):
    t = jittered_grid(t_stop, 1 / (35 * f_hz), seed=3)
    write_wrdata(path, {"time": t, "v(clk_out)": square(t, f_hz, high=supply, delay=0.21e-9)})


def test_run_frequency_of_known_wave(tmp_path):
    for supply, f_hz in ((1.71, 1121.9e6), (1.89, 1261.2e6)):
        write_run(tmp_path / "run.dat", f_hz, supply)
        found = run_frequency(tmp_path / "run.dat", "v(clk_out)", supply / 2, 3, 10e-9, 16)
        assert found == pytest.approx(f_hz, rel=1e-9)


def test_run_frequency_skips_the_start(tmp_path):
    t = jittered_grid(30e-9, 20e-12, seed=4)
    v = square(t, 1.2e9)
    early = t < 9e-9
    v[early] = square(t[early], 1.0e9)
    write_wrdata(tmp_path / "run.dat", {"time": t, "v(clk_out)": v})
    assert run_frequency(tmp_path / "run.dat", "v(clk_out)", 0.9, 3, 10e-9, 16) == pytest.approx(1.2e9, rel=1e-6)
    assert run_frequency(tmp_path / "run.dat", "v(clk_out)", 0.9, 3, 0.0, 16) < 1.15e9


def test_short_run_fails(tmp_path):
    write_run(tmp_path / "run.dat", 1.2e9, t_stop=20e-9)
    with pytest.raises(ValueError, match="too few for 16 periods"):
        run_frequency(tmp_path / "run.dat", "v(clk_out)", 0.9, 3, 10e-9, 16)


def test_missing_or_garbled_run_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        run_frequency(tmp_path / "absent.dat", "v(clk_out)", 0.9, 3, 10e-9, 16)
    with pytest.raises(ValueError):
        run_frequency(CASES / "wrdata_non_numeric.dat", "v(out)", 0.9, 0, 0.0, 1)
    with pytest.raises(ValueError, match="row 4 has 3 fields"):
        run_frequency(CASES / "wrdata_ragged.dat", "v(out)", 0.9, 0, 0.0, 1)
    write_run(tmp_path / "run.dat", 1.2e9)
    with pytest.raises(ValueError, match="no column v\\(ring_out\\)"):
        run_frequency(tmp_path / "run.dat", "v(ring_out)", 0.9, 3, 10e-9, 16)
    flat = numpy.linspace(0, 30e-9, 1000)
    write_wrdata(tmp_path / "flat.dat", {"time": flat, "v(clk_out)": numpy.full(flat.size, 1.8)})
    with pytest.raises(ValueError, match="0 rising edges"):
        run_frequency(tmp_path / "flat.dat", "v(clk_out)", 0.9, 3, 10e-9, 16)
