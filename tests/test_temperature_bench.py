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
