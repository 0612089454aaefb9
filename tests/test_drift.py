import pytest

from measure.drift import drift_pct


def parameter_set(scale=1.0):
    values = {"vco_points": 3, "pump_points": 4, "pump_vmin": 0.2, "pump_vmax": 1.6,
              "filter_rz_ohm": 7.9e3, "filter_cz_f": 29.5e-12, "filter_ci_f": 0.45e-12, "pfd_reset_s": 369e-12}
    for k, v in enumerate([0.0, 0.9, 1.6]):
        values[f"vco_v_{k}"] = v
        values[f"vco_itune_{k}"] = [10e-6, 37e-6, 80e-6][k]
    for band in range(2):
        for k in range(3):
            values[f"vco_f_{band}_{k}"] = scale * [0.6e9, 1.6e9, 2.3e9][k] / (1 + 0.5 * band)
    for k, v in enumerate([0.0, 0.6, 1.2, 1.8]):
        values[f"pump_v_{k}"] = v
        values[f"pump_up_{k}"] = [1.0, 1.0, 1.0, 0.0][k]
        values[f"pump_dn_{k}"] = [0.0, 1.0, 1.0, 1.0][k]
    for code in range(8):
        values[f"pump_trim_{code}"] = 0.6 + 0.1 * code
    return values


def test_identical_sets_do_not_drift():
    assert drift_pct(parameter_set(), parameter_set())[0] == pytest.approx(0)


def test_largest_drift_is_found_in_either_direction():
    fresh = parameter_set()
    fresh["vco_f_1_2"] *= 1.04
    fresh["filter_ci_f"] *= 0.97
    assert drift_pct(fresh, parameter_set()) == (pytest.approx(4), "vco_f_1_2")
    fresh["filter_ci_f"] = 0.45e-12 * 0.94
    assert drift_pct(fresh, parameter_set()) == (pytest.approx(6), "filter_ci_f")
    assert drift_pct(parameter_set(1.1), parameter_set())[0] == pytest.approx(10)


def test_tables_on_another_grid_are_interpolated():
    fresh = parameter_set()
    fresh["vco_v_1"] = 0.8
    for band in range(2):
        low, high = fresh[f"vco_f_{band}_0"], fresh[f"vco_f_{band}_1"]
        fresh[f"vco_f_{band}_1"] = low + (high - low) * 0.8 / 0.9
    fresh["vco_itune_1"] = 10e-6 + 27e-6 * 0.8 / 0.9
    assert drift_pct(fresh, parameter_set())[0] == pytest.approx(0, abs=1e-9)


def test_pump_ratios_beyond_the_output_range_do_not_count():
    fresh = parameter_set()
    fresh["pump_up_3"] = 0.3
    fresh["pump_dn_0"] = 0.2
    assert drift_pct(fresh, parameter_set())[0] == pytest.approx(0)
    fresh["pump_up_2"] = 0.9
    assert drift_pct(fresh, parameter_set()) == (pytest.approx(10), "pump_up_2")


def test_missing_key_fails():
    fresh = parameter_set()
    del fresh["pfd_reset_s"]
    with pytest.raises(ValueError, match="pfd_reset_s"):
        drift_pct(fresh, parameter_set())
    committed = parameter_set()
    del committed["vco_itune_2"]
    with pytest.raises(ValueError, match="vco_itune_2"):
        drift_pct(parameter_set(), committed)


def test_garbled_value_fails():
    fresh = parameter_set()
    fresh["filter_ci_f"] = "0.45p"
    with pytest.raises(ValueError):
        drift_pct(fresh, parameter_set())


@pytest.mark.parametrize("name", ["filter_ci_f", "vco_f_1_1", "pump_up_1"])
def test_non_finite_value_fails(name):
    fresh = parameter_set()
    fresh[name] = float("nan")
    with pytest.raises(ValueError):
        drift_pct(fresh, parameter_set())
