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


def fake_holds(monkeypatch, ranges):
    # one result a process and direction, in the order the bench asks for them
    queue = list(ranges)

    def temperature_hold(cold, hot, n, direction, folder, **ramp):
        assert n == 16 and "_cold.txt" in cold and "_hot.txt" in hot
        low, high = queue.pop(0)
        return {"band": 2, "hold": hold(low, high)}
    monkeypatch.setattr(temperature.run_sv, "temperature_hold", temperature_hold)


def test_bench_prints_each_run_and_the_widest_range(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    fake_holds(monkeypatch, [(0.70, 0.90), (0.52, 0.95), (0.66, 0.88), (0.71, 1.12), (0.69, 0.90), (0.70, 0.91)])
    temperature.main()
    lines = capsys.readouterr().out.splitlines()
    assert "tt_hot_to_cold_vctrl_low_v = 0.5200" in lines
    assert "ss_hot_to_cold_vctrl_high_v = 1.1200" in lines
    assert lines[-3:] == ["vctrl_low_v = 0.5200", "vctrl_high_v = 1.1200", "searches = 0"]


def test_bench_stops_on_a_failed_run(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def temperature_hold(*arguments, **ramp):
        raise temperature.run_sv.SimulationError("temperature: the hold ended without its summary")
    monkeypatch.setattr(temperature.run_sv, "temperature_hold", temperature_hold)
    with pytest.raises(SystemExit, match="tt cold_to_hot: temperature: the hold ended"):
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
