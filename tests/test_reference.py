import pathlib
import shutil

import numpy
import pytest

from measure.reference import drift_figures, off_figures, start_time, supply_figures, tone_figures
from signals import jittered_grid, run_post, write_wrdata

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SUPPLY = numpy.round(numpy.arange(1.71, 1.8901, 0.01), 6)
TEMPERATURE = numpy.arange(-40.0, 125.1, 5.0)
FREQUENCY = numpy.logspace(3, 8, 101)
T = jittered_grid(2e-6, 1e-9, seed=5)
RISE = 100.5e-9


def enable(t, vdd=1.8):
    return vdd * numpy.clip((t - 100e-9) / 1e-9, 0, 1)


def settling(t, final=1.2, tau=50e-9, ring=0.0):
    """First-order rise after en, with an optional ringing; its 1 % time is known in closed form."""
    after = numpy.clip(t - RISE, 0, None)
    error = numpy.exp(-after / tau) * numpy.cos(2 * numpy.pi * ring * after)
    return numpy.where(t < RISE, 0.0, final * (1 - error))


def test_supply_figures_known():
    vref = 1.2 + 0.012 * (SUPPLY - 1.8)
    current = -(30e-6 + 5e-6 * (SUPPLY - 1.8))
    found = supply_figures(SUPPLY, vref, current, 1.71)
    assert found["vref_v"] == pytest.approx(1.2 - 0.012 * 0.09, abs=1e-9)
    assert found["supply_ppm_per_v"] == pytest.approx(0.012 / found["vref_v"] * 1e6, rel=1e-6)
    assert found["current_ua"] == pytest.approx(30 - 5 * 0.09, rel=1e-6)

    # a falling vref gives the same sensitivity
    falling = supply_figures(SUPPLY, 2.4 - vref, current, 1.8)
    assert falling["supply_ppm_per_v"] == pytest.approx(0.012 / 1.2 * 1e6, rel=1e-6)


def test_supply_figures_fail():
    vref = numpy.full(SUPPLY.size, 1.2)
    current = numpy.full(SUPPLY.size, -30e-6)
    with pytest.raises(ValueError, match="no point at 1.75"):
        supply_figures(SUPPLY, vref, current, 1.755)
    with pytest.raises(ValueError, match="misses"):
        supply_figures(SUPPLY[2:], vref[2:], current[2:], 1.8)
    with pytest.raises(ValueError, match="delivers"):
        supply_figures(SUPPLY, vref, -current, 1.8)
    with pytest.raises(ValueError, match="vref is 0"):
        supply_figures(SUPPLY, 0 * vref, current, 1.8)


def test_off_figures_known():
    # the largest leakage and the furthest vref from zero, whichever end of the sweep holds them
    rising = -1e-9 * (1 + 10 * (SUPPLY - 1.71))
    for current in (rising, rising[::-1]):
        found = off_figures(SUPPLY, 1e-3 * (SUPPLY - 1.8), current)
        assert found["off_current_na"] == pytest.approx(2.8, rel=1e-9)
        assert found["off_vref_mv"] == pytest.approx(0.09, rel=1e-6)
    with pytest.raises(ValueError, match="points"):
        off_figures(SUPPLY, numpy.zeros(SUPPLY.size), numpy.zeros(3))


def test_tone_figures_known():
    # a first-order rise of the supply's gain from 1e-3, with its pole at 2 mhz
    gain = 1e-3 * numpy.abs(1 + 1j * FREQUENCY / 2e6)
    found = tone_figures(FREQUENCY, gain, 0.01)
    assert found["psrr_dc_db"] == pytest.approx(60, abs=1e-3)
    assert found["tone_1mhz_uv"] == pytest.approx(10 * numpy.sqrt(1.25), rel=2e-3)
    assert found["tone_10mhz_uv"] == pytest.approx(10 * numpy.sqrt(26), rel=2e-3)
    assert found["psrr_10mhz_db"] == pytest.approx(60 - 10 * numpy.log10(26), abs=0.02)
    with pytest.raises(ValueError, match="misses 1e\\+07"):
        tone_figures(FREQUENCY[:70], gain[:70], 0.01)
    with pytest.raises(ValueError, match="not positive"):
        tone_figures(FREQUENCY, gain - 2e-3, 0.01)


def test_start_time_known():
    found = start_time(T, enable(T), settling(T), 1.8, 1.2, 0.01)
    assert found == pytest.approx(50e-9 * numpy.log(100), abs=0.3e-9)

    # a ringing settle ends at its last excursion beyond 1 %, from above or from below
    ringing = settling(T, tau=100e-9, ring=10e6)
    outside = numpy.flatnonzero(abs(ringing - 1.2) > 0.012)
    found = start_time(T, enable(T), ringing, 1.8, 1.2, 0.01)
    assert T[outside[-1]] - RISE < found < T[outside[-1] + 1] - RISE
    assert 400e-9 < found < 500e-9


def test_start_time_fails():
    stuck = numpy.zeros(T.size)
    with pytest.raises(ValueError, match="operating point"):
        start_time(T, enable(T), stuck, 1.8, 1.2, 0.01)
    with pytest.raises(ValueError, match="en rises 0 times"):
        start_time(T, numpy.zeros(T.size), settling(T), 1.8, 1.2, 0.01)
    with pytest.raises(ValueError, match="near the run's end"):
        start_time(T, enable(T), settling(T, tau=400e-9), 1.8, 1.2, 0.01)
    with pytest.raises(ValueError, match="never left"):
        start_time(T, enable(T), numpy.full(T.size, 1.2), 1.8, 1.2, 0.01)


def test_drift_picks_worst_in_either_order():
    flat = numpy.full(TEMPERATURE.size, 1.2)
    bowed = 1.2 - 0.018 * ((TEMPERATURE - 40) / 85) ** 2
    high = 1.2 + 0.006 * (TEMPERATURE + 40) / 165
    for sweeps in ([(TEMPERATURE, bowed), (TEMPERATURE, high)],
                   [(TEMPERATURE, high), (TEMPERATURE, bowed)]):
        found = drift_figures(sweeps, 1.2)
        worst = 0.018
        assert found["drift_pct"] == pytest.approx(100 * worst / 1.2, rel=1e-9)
        assert found["vref_min_v"] == pytest.approx(1.2 - worst, rel=1e-9)
        assert found["vref_max_v"] == pytest.approx(1.206, rel=1e-9)

    # above the nominal wins when it lies further out
    found = drift_figures([(TEMPERATURE, flat - 0.003), (TEMPERATURE, flat + 0.012)], 1.2)
    assert found["drift_pct"] == pytest.approx(1.0, rel=1e-9)
    found = drift_figures([(TEMPERATURE, flat + 0.012), (TEMPERATURE, flat - 0.003)], 1.2)
    assert found["drift_pct"] == pytest.approx(1.0, rel=1e-9)


def test_drift_fails():
    flat = numpy.full(TEMPERATURE.size, 1.2)
    with pytest.raises(ValueError, match="misses"):
        drift_figures([(TEMPERATURE[:-1], flat[:-1])], 1.2)
    coarse = numpy.array([-40.0, -20, 0, 20, 40, 60, 80, 100, 125])
    with pytest.raises(ValueError, match="steps exceed"):
        drift_figures([(coarse, numpy.full(coarse.size, 1.2))], 1.2)
    with pytest.raises(ValueError, match="no temperature sweep"):
        drift_figures([], 1.2)
    with pytest.raises(ValueError, match="nominal"):
        drift_figures([(TEMPERATURE, flat)], "1.2 V")


def write_run(folder, vdd=1.8):
    write_wrdata(folder / "supply.dat", {"v-sweep": SUPPLY,
                                         "v(vref)": 1.2 + 0.001 * (SUPPLY - 1.8),
                                         "i(vsup)": numpy.full(SUPPLY.size, -30e-6)})
    write_wrdata(folder / "off.dat", {"v-sweep": SUPPLY, "v(vref)": numpy.full(SUPPLY.size, 2e-3),
                                      "i(vsup)": numpy.full(SUPPLY.size, -5e-9)})
    write_wrdata(folder / "tone.dat", {"frequency": FREQUENCY,
                                       "vm(vref)": 0.01 * numpy.ones(FREQUENCY.size)})
    write_wrdata(folder / "start.dat", {"time": T, "v(en)": enable(T, vdd),
                                        "v(vref)": settling(T)})
    write_wrdata(folder / "start_cold.dat", {"time": T, "v(en)": enable(T, vdd),
                                             "v(vref)": settling(T, final=1.1985, tau=60e-9)})
    write_wrdata(folder / "start_hot.dat", {"time": T, "v(en)": enable(T, vdd),
                                            "v(vref)": settling(T, final=1.1985, tau=40e-9)})
    write_wrdata(folder / "drift_low.dat", {"temp-sweep": TEMPERATURE,
                                            "v(vref)": numpy.full(TEMPERATURE.size, 1.194)})
    write_wrdata(folder / "drift_high.dat", {"temp-sweep": TEMPERATURE,
                                             "v(vref)": numpy.full(TEMPERATURE.size, 1.203)})


def run_reference(folder, *options, env=None):
    return run_post("measure.reference", folder, *options, env=env)


EXPECTED = {
    "vref_v": (1.2, 1e-6),
    "drift_pct": (0.5, 1e-5),
    "supply_ppm_per_v": (833.33, 0.01),
    "current_ua": (30, 1e-4),
    "psrr_10mhz_db": (40, 1e-3),
    "tone_1mhz_uv": (100, 1e-3),
    "start_ns": (50 * numpy.log(100), 0.3),
    "start_worst_ns": (60 * numpy.log(100), 0.3),
    "off_current_na": (5, 1e-6),
    "off_vref_mv": (2, 1e-6),
}


def test_figures_from_run_folder(tmp_path):
    write_run(tmp_path)
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"}
    for options, env in (["--vdd", "1.8"], None), ([], environment):
        code, figures, errors = run_reference(tmp_path, *options, "--nominal", "1.2", env=env)
        assert code == 0, errors
        for name, (value, tolerance) in EXPECTED.items():
            assert figures[name] == pytest.approx(value, abs=tolerance), name


def no_file(folder):
    (folder / "drift_high.dat").unlink()


def ragged_file(folder):
    shutil.copy(CASES / "wrdata_ragged.dat", folder / "tone.dat")


def no_current(folder):
    write_wrdata(folder / "supply.dat", {"v-sweep": SUPPLY, "v(vref)": numpy.full(SUPPLY.size, 1.2)})


def stuck_at_zero(folder):
    write_wrdata(folder / "start.dat", {"time": T, "v(en)": enable(T), "v(vref)": numpy.zeros(T.size)})


def stuck_when_hot(folder):
    write_wrdata(folder / "start_hot.dat", {"time": T, "v(en)": enable(T),
                                            "v(vref)": numpy.zeros(T.size)})


def no_cold_start(folder):
    (folder / "start_cold.dat").unlink()


BAD_RUNS = [
    (no_file, ["--vdd", "1.8"], "cannot read"),
    (ragged_file, ["--vdd", "1.8"], "row"),
    (no_current, ["--vdd", "1.8"], "no column i(vsup)"),
    (stuck_at_zero, ["--vdd", "1.8"], "operating point"),
    (stuck_when_hot, ["--vdd", "1.8"], "operating point"),
    (no_cold_start, ["--vdd", "1.8"], "start_cold.dat: cannot read"),
    (None, [], "no supply voltage"),
    (None, ["--vdd", "1.8 V"], "not a number"),
]


@pytest.mark.parametrize("spoil, options, message", BAD_RUNS)
def test_bad_run_prints_no_figure(tmp_path, spoil, options, message):
    write_run(tmp_path)
    if spoil:
        spoil(tmp_path)
    code, figures, errors = run_reference(tmp_path, *options, "--nominal", "1.2")
    assert (code, figures) == (1, {})
    assert message in errors
