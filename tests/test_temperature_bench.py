from pathlib import Path

import pytest

from benches import temperature


def hold(low, high, searches=0, losses=0, lol=0):
    return {"vctrl_low": low, "vctrl_high": high, "searches": searches, "lock_losses": losses, "lol": lol}


def test_worst_takes_the_widest_range_in_either_order():
    first, second = hold(0.62, 1.10), hold(0.48, 0.95)
    for holds in ([first, second], [second, first]):
        result = temperature.worst(holds)
        assert result["vctrl_low_v"] == pytest.approx(0.48)
        assert result["vctrl_high_v"] == pytest.approx(1.10)
        assert result["searches"] == 0


def test_every_search_loss_and_flag_counts():
    result = temperature.worst([hold(0.6, 1.0, searches=1), hold(0.6, 1.0, losses=2, lol=1)])
    assert result["searches"] == 4


def test_no_runs_fails():
    with pytest.raises(ValueError):
        temperature.worst([])


def fake_holds(monkeypatch, ranges, default=(0.70, 0.90)):
    # each run's range by process, direction and N; runs not named hold the default
    calls = []

    def temperature_hold(cold, hot, n, direction, folder, **ramp):
        process = Path(cold).name.split("_")[0]
        assert Path(cold).name == f"{process}_cold.txt" and Path(hot).name == f"{process}_hot.txt"
        assert Path(folder).name == process
        calls.append((process, direction, n))
        low, high = ranges.get((process, direction, n), default)
        return {"band": n // 4, "hold": hold(low, high)}
    monkeypatch.setattr(temperature.run_sv, "temperature_hold", temperature_hold)
    return calls


def test_bench_prints_each_run_and_the_widest_range(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    calls = fake_holds(monkeypatch, {("tt", "hot_to_cold", 10): (0.52, 0.95),
                                     ("ss", "hot_to_cold", 14): (0.71, 1.12)})
    temperature.main()
    # every process, direction and N, each once
    assert sorted(calls) == sorted((p, d, n) for p in ["tt", "ss", "ff"] for d in ["cold_to_hot", "hot_to_cold"]
                                   for n in [8, 10, 12, 14, 16])
    lines = capsys.readouterr().out.splitlines()
    assert "tt_hot_to_cold_n10_vctrl_low_v = 0.5200" in lines
    assert "ss_hot_to_cold_n14_vctrl_high_v = 1.1200" in lines
    assert "ff_cold_to_hot_n8_band = 2" in lines
    assert lines[-3:] == ["vctrl_low_v = 0.5200", "vctrl_high_v = 1.1200", "searches = 0"]


def test_bench_stops_on_a_failed_run(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def temperature_hold(*arguments, **ramp):
        raise temperature.run_sv.SimulationError("temperature: the hold ended without its summary")
    monkeypatch.setattr(temperature.run_sv, "temperature_hold", temperature_hold)
    with pytest.raises(SystemExit, match="N = .*: temperature: the hold ended"):
        temperature.main()
    assert capsys.readouterr().out == ""


def test_bench_needs_its_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_DIR"):
        temperature.main()


def test_hold_without_a_count_fails():
    broken = hold(0.6, 1.0)
    del broken["lol"]
    with pytest.raises(KeyError):
        temperature.worst([hold(0.6, 1.0), broken])
