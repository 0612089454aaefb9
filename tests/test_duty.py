import pathlib
import shutil

import numpy
import pytest

from measure.duty import duty_cycle
from signals import jittered_grid, run_post, write_wrdata

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
F_HZ = 1.2e9
T = jittered_grid(25e-9, 1 / (200 * F_HZ), seed=3)


def pulse(t, frequency, duty, ramp=0.1, delay=0.0, high=1.8):
    """Trapezoid whose mid-level crossings lie exactly duty / frequency apart."""
    phase = numpy.mod((t - delay) * frequency, 1.0)
    return high * numpy.interp(phase, [0, ramp, duty, duty + ramp, 1], [0, 1, 1, 0, 0])


def test_known_duty_and_frequency():
    for duty in (0.45, 0.5, 0.53):
        found = duty_cycle(T, pulse(T, F_HZ, duty, delay=0.07e-9), 0.9, 5e-9, 20)
        assert found["duty_pct"] == pytest.approx(100 * duty, abs=1e-6)
        assert found["duty_min_pct"] == pytest.approx(100 * duty, abs=1e-6)
        assert found["duty_max_pct"] == pytest.approx(100 * duty, abs=1e-6)
        assert found["f_mhz"] == pytest.approx(1200, rel=1e-9)


def test_either_edge_first_and_inverted():
    low_first = pulse(T, F_HZ, 0.44, delay=5e-9 - 0.2 / F_HZ)
    high_first = pulse(T, F_HZ, 0.44, delay=5e-9 - 0.6 / F_HZ)
    assert duty_cycle(T, low_first, 0.9, 5e-9, 20)["duty_pct"] == pytest.approx(44, abs=1e-6)
    assert duty_cycle(T, high_first, 0.9, 5e-9, 20)["duty_pct"] == pytest.approx(44, abs=1e-6)
    inverted = 1.8 - low_first
    assert duty_cycle(T, inverted, 0.9, 5e-9, 20)["duty_pct"] == pytest.approx(56, abs=1e-6)


def test_average_of_unequal_cycles():
    # duty alternates 40 and 60 % over equal periods, as behind a divide-by-2 load
    slow = pulse(T, F_HZ / 2, 0.2, ramp=0.05)
    late = pulse(T, F_HZ / 2, 0.3, ramp=0.05, delay=1 / F_HZ)
    wave = numpy.maximum(slow, late)
    found = duty_cycle(T, wave, 0.9, 5e-9, 20)
    assert found["duty_pct"] == pytest.approx(50, abs=1e-6)
    assert found["duty_min_pct"] == pytest.approx(40, abs=1e-6)
    assert found["duty_max_pct"] == pytest.approx(60, abs=1e-6)


def test_start_up_left_out():
    wave = pulse(T, F_HZ, 0.5)
    early = T < 4e-9
    wave[early] = pulse(T[early], F_HZ / 2, 0.3)
    assert duty_cycle(T, wave, 0.9, 5e-9, 20)["duty_pct"] == pytest.approx(50, abs=1e-6)
    assert duty_cycle(T, wave, 0.9, 0.0, 20)["duty_pct"] < 48


def test_short_or_garbled_waveform_fails():
    wave = pulse(T, F_HZ, 0.5)
    with pytest.raises(ValueError, match="24 rising edges after 5e-09 s, need 25"):
        duty_cycle(T, wave, 0.9, 5e-9, 24)
    with pytest.raises(ValueError, match="0 rising edges"):
        duty_cycle(T, numpy.full(T.size, 1.8), 0.9, 5e-9, 20)
    with pytest.raises(ValueError, match="non-finite"):
        duty_cycle(T, numpy.where(T > 12e-9, numpy.nan, wave), 0.9, 5e-9, 20)
    with pytest.raises(ValueError, match="cycles"):
        duty_cycle(T, wave, 0.9, 5e-9, 0)

    # a runt that crosses mid-rail upwards without clearing the falling edge's hysteresis
    runt = wave.copy()
    low = numpy.flatnonzero((T > 10.05e-9) & (wave < 0.01))[:30]
    runt[low] = 0.95
    with pytest.raises(ValueError, match="do not alternate"):
        duty_cycle(T, runt, 0.9, 5e-9, 20)


def run_duty(folder, *options, env=None):
    return run_post("measure.duty", folder, *options, env=env)


def write_run(folder, out=0.51, clk_out=0.47):
    write_wrdata(folder / "duty.dat", {"time": T, "v(out)": pulse(T, F_HZ, out),
                                       "v(clk_out)": pulse(T, F_HZ, clk_out, delay=0.3e-9)})


def test_figures_from_run_folder(tmp_path):
    write_run(tmp_path)
    code, figures, errors = run_duty(tmp_path, "--vdd", "1.8")
    assert code == 0, errors
    assert figures["duty_pct"] == pytest.approx(47, abs=1e-3)
    assert figures["ring_duty_pct"] == pytest.approx(51, abs=1e-3)
    assert figures["f_mhz"] == pytest.approx(1200, rel=1e-5)

    code, figures, errors = run_duty(tmp_path, env={"SIGNOFF_DIR": str(tmp_path),
                                                    "SIGNOFF_VDD": "1.8"})
    assert code == 0, errors
    assert figures["duty_pct"] == pytest.approx(47, abs=1e-3)


@pytest.mark.parametrize("change, message", [
    ("no file", "cannot read"),
    ("ragged file", "row"),
    ("no clk_out", "no column v(clk_out)"),
    ("stopped ring", "rising edges after"),
    ("no supply", "no supply voltage"),
])
def test_bad_run_prints_no_figure(tmp_path, change, message):
    write_run(tmp_path)
    options = ["--vdd", "1.8"]
    if change == "no file":
        (tmp_path / "duty.dat").unlink()
    elif change == "ragged file":
        shutil.copy(CASES / "wrdata_ragged.dat", tmp_path / "duty.dat")
    elif change == "no clk_out":
        write_wrdata(tmp_path / "duty.dat", {"time": T, "v(out)": pulse(T, F_HZ, 0.5)})
    elif change == "stopped ring":
        stopped = pulse(T, F_HZ, 0.5)
        stopped[T > 12e-9] = 0
        write_wrdata(tmp_path / "duty.dat", {"time": T, "v(out)": stopped,
                                             "v(clk_out)": pulse(T, F_HZ, 0.47)})
    elif change == "no supply":
        options = []
    code, figures, errors = run_duty(tmp_path, *options)
    assert code != 0
    assert figures == {}
    assert message in errors
