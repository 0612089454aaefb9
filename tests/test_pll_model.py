import pytest

from benches import pll_model
from benches.pll_model import BenchError, committed_path, window


def test_committed_set_follows_corner_and_temperature():
    assert committed_path("tt", 27.0).name == "tt.txt"
    assert committed_path("tt", -40.0).name == "tt_cold.txt"
    assert committed_path("tt", 125.0).name == "tt_hot.txt"
    assert committed_path("ss", 125.0).name == "ss.txt"
    assert committed_path("ss", -40.0).name == "ss_cold.txt"
    assert committed_path("ff", 125.0).name == "ff_hot.txt"
    with pytest.raises(BenchError, match="85 C"):
        committed_path("tt", 85.0)


def test_window_holds_the_settling_time_and_the_periods():
    fast = window(2e9, 0.9, 1.12, 0)
    assert fast["tmax"] == pytest.approx(1 / (50 * 2e9))
    assert fast["tstop"] >= pll_model.SETTLE_S + (pll_model.PERIODS + 2) / 2e9
    slow = window(1e8, 0.9, 1.12, 0)
    assert slow["tstop"] == pytest.approx((pll_model.SKIP_EDGES + pll_model.PERIODS + 1) / (0.9 * 1e8))
    divide = window(2.4e9, 0.9, 1.12, 38, 1e-9)
    assert divide["tstop"] == pytest.approx(1e-9 + 38 / (0.9 * 2.4e9))
