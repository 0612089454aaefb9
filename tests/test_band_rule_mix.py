import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import band_rule_mix  # noqa: E402


def test_mix_weights_the_ring_tables_and_keeps_the_rest():
    first = {"vco_v_5": 1.6, "vco_f_0_1": 1.0e9, "vco_itune_2": 1e-3, "vmid_v": 0.9, "filter_rz_ohm": 9.8e3, "corner": "tt"}
    second = {"vco_v_5": 1.5, "vco_f_0_1": 2.0e9, "vco_itune_2": 3e-3, "vmid_v": 0.8, "filter_rz_ohm": 11.6e3,
              "corner": "ss"}
    assert band_rule_mix.mix(first, second, 0.0) == first
    quarter = band_rule_mix.mix(first, second, 0.25)
    assert quarter["vco_f_0_1"] == pytest.approx(1.25e9)
    assert quarter["vco_v_5"] == pytest.approx(1.575)
    assert quarter["vco_itune_2"] == pytest.approx(1.5e-3)
    assert quarter["vmid_v"] == pytest.approx(0.875)
    assert quarter["filter_rz_ohm"] == 9.8e3 and quarter["corner"] == "tt"
    assert band_rule_mix.mix(first, second, 1.0)["vco_f_0_1"] == pytest.approx(2.0e9)


@pytest.mark.parametrize("low_first", ["cold", "hot"])
def test_worst_case_is_the_smallest_margin_and_a_missing_lock_point_is_worst(monkeypatch, low_first):
    # every case keeps 0.2 V but one, which keeps 0.05 V, in either direction
    def margin(sets, first, second, n, rule):
        value = 0.05 if (first, n) == (low_first, 12) else 0.2
        return value, 3, [0.7, 0.6]
    monkeypatch.setattr(band_rule_mix, "margin", margin)
    case = band_rule_mix.worst({}, None)
    assert case[:3] == (0.05, low_first, 12)

    def unlocked(sets, first, second, n, rule):
        return (None, 2, [1.2]) if (first, n) == ("hot", 16) else (0.01, 2, [1.2, 1.3])
    monkeypatch.setattr(band_rule_mix, "margin", unlocked)
    case = band_rule_mix.worst({}, None)
    assert case[0] == float("-inf") and case[1:3] == ("hot", 16)
    assert band_rule_mix.describe(case)[0] == "no lock point"
    assert band_rule_mix.describe((0.05, "hot", 10, 2, [1.2, 1.3])) == ("50", "from 125 C, N = 10, band 2, 1.200 to 1.300 V")
