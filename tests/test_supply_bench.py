import re

import pytest

from benches import supply
from benches.pll_model import BenchError
from signals import jittered_grid, square, write_wrdata


@pytest.fixture
def corner_files(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/corner/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/corner/cells.spice")


def test_deck_holds_the_lock_point_with_the_detector_off(corner_files):
    deck = supply.supply_deck(1.71, 5, 0.9876, "supply_171")
    assert "vdd vdd 0 1.71\n" in deck
    assert "vhold vctrl 0 0.9876\n" in deck
    for name, level in (("en", 0), ("pin", 0), ("ref_in", 0), ("bias_en", 1), ("band0", 1), ("band1", 0),
                        ("band2", 1), ("m0", 1), ("m1", 1), ("m2", 1), ("trim0", 0), ("trim2", 1)):
        assert f"v{name}s {name}s 0 {level * 1.71}\n" in deck
    assert "pulse(0 1.71 " in deck
    assert "set num_threads=1" in deck
    assert "wrdata supply_171.dat v(clk_out)" in deck


def test_every_supply_runs_at_the_same_step(corner_files):
    steps = {re.search(r"^\.tran (\S+) (\S+)", supply.supply_deck(vdd, 1, 1.03, "run"), re.M).groups()
             for vdd in supply.SUPPLIES_V}
    assert len(steps) == 1
    step, stop = (float(value) for value in steps.pop())
    assert step == pytest.approx(1 / (35 * 1.2e9), rel=1e-3)
    assert stop >= supply.SETTLE_S + (supply.PERIODS + 2) / 1.2e9


def fake_runs(monkeypatch, frequencies):
    # each supply's deck answered with a wave at that supply's frequency
    def run_decks(jobs, folder):
        for text, name in jobs:
            vdd = float(re.search(r"^vdd vdd 0 (\S+)$", text, re.M)[1])
            t = jittered_grid(32e-9, 1 / (35 * 1.2e9), seed=5)
            write_wrdata(folder / f"{name}.dat", {"time": t, "v(clk_out)": square(t, frequencies[vdd], high=vdd)})
        return ["" for _ in jobs]
    monkeypatch.setattr(supply, "run_decks", run_decks)


def environment(folder, corner="tt", vdd=1.8, temp=27.0):
    return {"folder": folder, "vdd": vdd, "corner": corner, "temp": temp}


def test_figures_from_the_three_runs(tmp_path, monkeypatch, corner_files):
    fake_runs(monkeypatch, {1.71: 1100e6, 1.8: 1200e6, 1.89: 1340e6})
    results = supply.measure(environment(tmp_path))
    assert results["pushing"] == pytest.approx(2.0, rel=1e-4)
    assert results["f_low_mhz"] == pytest.approx(1100, rel=1e-6)
    assert results["f_nominal_mhz"] == pytest.approx(1200, rel=1e-6)
    assert results["f_high_mhz"] == pytest.approx(1340, rel=1e-6)
    assert isinstance(results["band"], int)
    assert 0 < results["vctrl_v"] < 1.8


def test_lock_point_is_checked_at_the_corner_supply(tmp_path, monkeypatch, corner_files):
    # at ss the committed set was fitted at 1.71 V, so 1200 MHz is expected there
    fake_runs(monkeypatch, {1.71: 1200e6, 1.8: 1290e6, 1.89: 1370e6})
    results = supply.measure(environment(tmp_path, "ss", 1.71, 125.0))
    assert results["pushing"] == pytest.approx(170 / 1290 / 0.1, rel=1e-4)
    with pytest.raises(BenchError, match=r"1290.0 MHz on 1.8 V, \+7.5 %"):
        supply.measure(environment(tmp_path, "tt", 1.8, 27.0))


def test_supply_outside_the_range_fails(tmp_path, monkeypatch, corner_files):
    fake_runs(monkeypatch, {1.71: 1100e6, 1.8: 1200e6, 1.89: 1340e6})
    with pytest.raises(BenchError, match="1.6 V is none of"):
        supply.measure(environment(tmp_path, vdd=1.6))


def test_missing_run_fails(tmp_path, monkeypatch, corner_files):
    monkeypatch.setattr(supply, "run_decks", lambda jobs, folder: ["" for _ in jobs])
    with pytest.raises(ValueError, match="cannot read"):
        supply.measure(environment(tmp_path))


def test_bench_without_its_environment_exits_non_zero(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit) as stopped:
        supply.main()
    assert "not set" in str(stopped.value.code)
