import pathlib
import shutil

import numpy
import pytest

from measure.edges import transitions
from signals import jittered_grid, run_post, write_wrdata

CASES = pathlib.Path(__file__).parent / "cases"
F_HZ = 1.2e9
PERIOD = 1 / F_HZ
T = jittered_grid(13.2e-9, PERIOD / 200, seed=5)


def trapezoid(t, rise, fall, duty=0.5, delay=0.0, high=1.8):
    """Ramps of rise and fall periods; mid-level crossings lie duty periods apart."""
    top = duty - fall / 2 + rise / 2
    phase = numpy.mod((t - delay) * F_HZ, 1.0)
    return high * numpy.interp(phase, [0, rise, top, top + fall, 1], [0, 1, 1, 0, 0])


def test_known_rise_and_fall_in_both_orders():
    rise, fall = transitions(T, trapezoid(T, 0.12, 0.06), 1.8, 3e-9, 10)
    assert rise.max() == pytest.approx(0.6 * 0.12 * PERIOD, rel=1e-6)
    assert rise.min() == pytest.approx(0.6 * 0.12 * PERIOD, rel=1e-6)
    assert fall.max() == pytest.approx(0.6 * 0.06 * PERIOD, rel=1e-6)

    rise, fall = transitions(T, trapezoid(T, 0.05, 0.15, delay=0.3e-9), 1.8, 3e-9, 10)
    assert rise.max() == pytest.approx(0.6 * 0.05 * PERIOD, rel=1e-6)
    assert fall.max() == pytest.approx(0.6 * 0.15 * PERIOD, rel=1e-6)


def test_worst_edge_after_settling():
    wave = trapezoid(T, 0.1, 0.1)
    slow = (T > 6 * PERIOD) & (T < 7 * PERIOD)
    wave[slow] = trapezoid(T[slow], 0.2, 0.1)
    early = T < 2 * PERIOD
    wave[early] = trapezoid(T[early], 0.1, 0.3)
    rise, fall = transitions(T, wave, 1.8, 3e-9, 10)
    assert rise.max() == pytest.approx(0.6 * 0.2 * PERIOD, rel=1e-6)
    assert fall.max() == pytest.approx(0.6 * 0.1 * PERIOD, rel=1e-6)
    _, fall = transitions(T, wave, 1.8, 0.0, 10)
    assert fall.max() == pytest.approx(0.6 * 0.3 * PERIOD, rel=1e-6)


def test_levels_follow_the_supply():
    # at 1.71 V a 1.8 V swing crosses 20 and 80 % of the supply earlier and later in the ramp
    rise, _ = transitions(T, trapezoid(T, 0.1, 0.1), 1.71, 3e-9, 10)
    assert rise.max() == pytest.approx(0.6 * 0.1 * PERIOD * 1.71 / 1.8, rel=1e-6)


def test_short_or_broken_edges_fail():
    wave = trapezoid(T, 0.1, 0.1)
    with pytest.raises(ValueError, match="whole rising edges"):
        transitions(T, wave, 1.8, 3e-9, 40)
    with pytest.raises(ValueError, match="0 whole rising edges"):
        transitions(T, numpy.full(T.size, 0.9), 1.8, 3e-9, 10)
    with pytest.raises(ValueError, match="supply"):
        transitions(T, wave, 0, 3e-9, 10)
    with pytest.raises(ValueError, match="non-finite"):
        transitions(T, numpy.where(T > 8e-9, numpy.nan, wave), 1.8, 3e-9, 10)

    # a runt that turns back at 60 % of the supply
    runt = wave.copy()
    cycle = (T > 6 * PERIOD) & (T < 7 * PERIOD)
    runt[cycle] = numpy.minimum(runt[cycle], 1.08)
    with pytest.raises(ValueError, match="turns back"):
        transitions(T, runt, 1.8, 3e-9, 10)


def write_run(folder, rise=0.12, fall=0.06, duty=0.47):
    write_wrdata(folder / "outbuf.dat", {"time": T,
                                         "v(clk_out)": trapezoid(T, rise, fall, duty, 0.2e-9),
                                         "v(ring)": trapezoid(T, 0.08, 0.08, 0.51)})


def test_figures_from_run_folder(tmp_path):
    write_run(tmp_path)
    code, figures, errors = run_post("measure.edges", tmp_path, "--vdd", "1.8",
                                     "--input", "v(ring)")
    assert code == 0, errors
    assert figures["rise_ps"] == pytest.approx(60, abs=1e-3)
    assert figures["fall_ps"] == pytest.approx(30, abs=1e-3)
    assert figures["edge_ps"] == pytest.approx(60, abs=1e-3)
    assert figures["duty_pct"] == pytest.approx(47, abs=1e-3)
    assert figures["input_duty_pct"] == pytest.approx(51, abs=1e-3)

    write_run(tmp_path, rise=0.06, fall=0.12, duty=0.55)
    code, figures, errors = run_post("measure.edges", tmp_path, env={
        "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"})
    assert code == 0, errors
    assert figures["edge_ps"] == pytest.approx(60, abs=1e-3)
    assert figures["fall_ps"] == pytest.approx(60, abs=1e-3)
    assert figures["duty_pct"] == pytest.approx(55, abs=1e-3)
    assert "input_duty_pct" not in figures


@pytest.mark.parametrize("change, message", [
    ("no file", "cannot read"),
    ("ragged file", "row"),
    ("garbled file", "1.8O"),
    ("no clk_out", "no column v(clk_out)"),
    ("no input", "no column v(ring)"),
    ("stopped output", "whole rising edges"),
    ("no supply", "no supply voltage"),
])
def test_bad_run_prints_no_figure(tmp_path, change, message):
    write_run(tmp_path)
    options = ["--vdd", "1.8", "--input", "v(ring)"]
    if change == "no file":
        (tmp_path / "outbuf.dat").unlink()
    elif change == "ragged file":
        shutil.copy(CASES / "wrdata_ragged.dat", tmp_path / "outbuf.dat")
    elif change == "garbled file":
        shutil.copy(CASES / "wrdata_non_numeric.dat", tmp_path / "outbuf.dat")
    elif change == "no clk_out":
        write_wrdata(tmp_path / "outbuf.dat", {"time": T, "v(ring)": trapezoid(T, 0.1, 0.1)})
    elif change == "no input":
        write_wrdata(tmp_path / "outbuf.dat", {"time": T, "v(clk_out)": trapezoid(T, 0.1, 0.1)})
    elif change == "stopped output":
        stopped = trapezoid(T, 0.1, 0.1)
        stopped[T > 8e-9] = 1.8
        write_wrdata(tmp_path / "outbuf.dat", {"time": T, "v(clk_out)": stopped,
                                               "v(ring)": trapezoid(T, 0.1, 0.1)})
    elif change == "no supply":
        options = ["--input", "v(ring)"]
    code, figures, errors = run_post("measure.edges", tmp_path, *options)
    assert code != 0
    assert figures == {}
    assert message in errors
