import json
import math
from pathlib import Path

import numpy
import pytest

from model import params
from model.fit import filter_values, fit, main, pin_values, pole_hz, pump_grid

CASES = Path(__file__).parent / "cases"


def admittance(frequency, rz, cz, ci):
    s = 2j * math.pi * frequency
    return s * ci + 1 / (rz + 1 / (s * cz))


FREQUENCY = numpy.geomspace(1e3, 1e10, 141)


def test_filter_values_of_known_filters():
    for rz, cz, ci in [(7.9e3, 29.5e-12, 0.45e-12), (9.5e3, 29e-12, 0.37e-12), (6.1e3, 25e-12, 0.41e-12)]:
        found = filter_values(FREQUENCY, admittance(FREQUENCY, rz, cz, ci))
        assert found == pytest.approx((rz, cz, ci), rel=1e-6)


def test_filter_values_tell_the_two_capacitors_apart():
    rz, cz, ci = filter_values(FREQUENCY, admittance(FREQUENCY, 7.9e3, 0.45e-12, 29.5e-12))
    assert rz == pytest.approx(7.9e3, rel=1e-6)
    assert (cz, ci) == pytest.approx((0.45e-12, 29.5e-12), rel=1e-6)


def test_filter_values_reject_other_networks():
    s = 2j * math.pi * FREQUENCY
    with pytest.raises(ValueError, match="does not look like"):
        filter_values(FREQUENCY, s * 30e-12)
    with pytest.raises(ValueError, match="misses the admittance"):
        filter_values(FREQUENCY, s * 0.45e-12 + 1 / (7.9e3 + 1 / (s * 29.5e-12)) + 1e-6 * numpy.sqrt(FREQUENCY))
    with pytest.raises(ValueError, match="one finite value"):
        filter_values(FREQUENCY, admittance(FREQUENCY, 7.9e3, 29.5e-12, 0.45e-12)[:-1])
    with pytest.raises(ValueError, match="six or more"):
        filter_values(FREQUENCY[:5], admittance(FREQUENCY[:5], 7.9e3, 29.5e-12, 0.45e-12))


def test_pole_of_one_and_two_pole_responses():
    frequency = numpy.geomspace(1e6, 1e10, 401)
    one = 0.22 / numpy.abs(1 + 1j * frequency / 150e6)
    assert pole_hz(frequency, one) == pytest.approx(150e6, rel=2e-3)
    two = one / numpy.abs(1 + 1j * frequency / 600e6)
    assert 120e6 < pole_hz(frequency, two) < 150e6


def test_pole_rejects_flat_or_garbled_responses():
    frequency = numpy.geomspace(1e6, 1e10, 401)
    with pytest.raises(ValueError, match="less than 3 dB"):
        pole_hz(frequency, numpy.ones(frequency.size))
    with pytest.raises(ValueError, match="positive"):
        pole_hz(frequency, numpy.where(frequency > 1e8, 0.0, 1.0))
    with pytest.raises(ValueError, match="not strictly ascending"):
        pole_hz(frequency[::-1], numpy.ones(frequency.size))


def test_pin_resistance_and_current_limit():
    vctrl = numpy.round(numpy.arange(0, 1.81, 0.01), 6)
    current = numpy.clip((0.9 - vctrl) / 1.2e3, -60e-6, 80e-6)
    r, limit = pin_values(vctrl, current, 0.9)
    assert r == pytest.approx(1.2e3, rel=1e-6)
    assert limit == pytest.approx(80e-6)
    with pytest.raises(ValueError, match="does not fall"):
        pin_values(vctrl, -current, 0.9)
    with pytest.raises(ValueError, match="fewer than three"):
        pin_values(vctrl[::10], current[::10], 0.95)


def test_pin_values_in_either_order():
    # the transient that pulls Vctrl to vmid may start from either rail
    vctrl = numpy.round(numpy.arange(0, 1.81, 0.01), 6)[::-1]
    current = numpy.clip((0.9 - vctrl) / 1.2e3, -60e-6, 80e-6)
    assert pin_values(vctrl, current, 0.9) == pytest.approx((1.2e3, 80e-6), rel=1e-6)
    peak = numpy.where(vctrl < 0.2, 50e-6, current)
    assert pin_values(vctrl, peak, 0.9) == pytest.approx((1.2e3, 80e-6), rel=1e-6)
    assert pin_values(vctrl[::-1], peak[::-1], 0.9) == pytest.approx((1.2e3, 80e-6), rel=1e-6)


def test_pin_values_reject_missing_or_garbled_points():
    vctrl = numpy.round(numpy.arange(0, 1.81, 0.01), 6)
    current = (0.9 - vctrl) / 1.2e3
    with pytest.raises(ValueError, match="pin current: 180 values"):
        pin_values(vctrl, current[:-1], 0.9)
    with pytest.raises(ValueError, match="non-finite"):
        pin_values(vctrl, numpy.where(vctrl > 1, numpy.nan, current), 0.9)
    with pytest.raises(ValueError, match="no current below vmid"):
        pin_values(vctrl, numpy.minimum(current, 0), 0.9)


def test_pump_grid_stops_at_the_last_whole_step():
    assert list(pump_grid(1.8)) == pytest.approx(numpy.arange(19) * 0.1)
    assert pump_grid(1.71)[-1] == pytest.approx(1.7)


def measurements():
    return json.loads((CASES / "measurements_tt.json").read_text())


def test_fit_of_a_recorded_measurement():
    measured = measurements()
    values = fit(measured)
    assert values["corner"] == "tt"
    assert values["vco_points"] == len(measured["vco_v"])
    assert values["vco_f_3_2"] == measured["vco_f"][3][2]
    assert values["vco_itune_4"] == measured["vco_itune"][4]
    assert values["pump_trim_4"] == 1.0
    assert values["pump_trim_0"] == pytest.approx(measured["pump"]["trim_pct"][0] / 100)
    k = [round(v, 6) for v in params.table(values, "pump_v", values["pump_points"])].index(0.9)
    assert values[f"pump_up_{k}"] * 47e-6 == pytest.approx(
        numpy.interp(0.9, measured["pump"]["v"], measured["pump"]["up"]))
    assert values[f"pump_dn_{k}"] * 47e-6 == pytest.approx(
        numpy.interp(0.9, measured["pump"]["v"], measured["pump"]["dn"]))
    assert (values["pump_vmin"], values["pump_vmax"]) == (measured["pump"]["vmin"], measured["pump"]["vmax"])
    assert values["pfd_delay_s"] == pytest.approx(
        (measured["pfd"]["up_delay_s"] + measured["pfd"]["dn_delay_s"]) / 2)
    assert 5e3 < values["filter_rz_ohm"] < 12e3
    assert 20e-12 < values["filter_cz_f"] < 40e-12
    assert 0.3e-12 < values["filter_ci_f"] < 0.6e-12


def test_fit_rejects_bad_measurements():
    measured = measurements()
    measured["vco_f"][2] = measured["vco_f"][2][:-1]
    with pytest.raises(ValueError, match="vco_f"):
        fit(measured)
    measured = measurements()
    measured["pump"]["trim_pct"][6], measured["pump"]["trim_pct"][7] = (
        measured["pump"]["trim_pct"][7], measured["pump"]["trim_pct"][6])
    with pytest.raises(ValueError, match="trim"):
        fit(measured)
    measured = measurements()
    measured["vco_v"][0] = 0.1
    with pytest.raises(ValueError, match="start at 0 V"):
        fit(measured)
    measured = measurements()
    del measured["bias_start_s"]
    with pytest.raises(KeyError):
        fit(measured)


def test_written_set_reads_back(tmp_path):
    values = fit(measurements())
    params.write(tmp_path / "tt.txt", values, "test")
    back = params.read(tmp_path / "tt.txt")
    assert back["vco_f_7_0"] == pytest.approx(values["vco_f_7_0"], rel=1e-8)
    assert back["corner"] == "tt"


def run_main(monkeypatch, *arguments):
    monkeypatch.setattr("sys.argv", ["model/fit.py", *map(str, arguments)])
    return main()


def test_script_writes_the_parameter_set(monkeypatch, tmp_path):
    assert run_main(monkeypatch, CASES / "measurements_tt.json", tmp_path / "tt.txt") == 0
    assert params.read(tmp_path / "tt.txt")["vco_f_3_2"] == pytest.approx(measurements()["vco_f"][3][2], rel=1e-8)


@pytest.mark.parametrize("change", ["no file", "empty", "truncated", "no key", "text for a number"])
def test_script_fails_on_a_bad_measurement_file(monkeypatch, tmp_path, capsys, change):
    source = tmp_path / "measurements.json"
    text = (CASES / "measurements_tt.json").read_text()
    measured = measurements()
    if change == "empty":
        source.write_text("")
    elif change == "truncated":
        source.write_text(text[: len(text) // 2])
    elif change == "no key":
        del measured["pfd"]["dn_delay_s"]
        source.write_text(json.dumps(measured))
    elif change == "text for a number":
        measured["pfd"]["reset_s"] = "369p"
        source.write_text(json.dumps(measured))
    assert run_main(monkeypatch, source, tmp_path / "tt.txt") == 1
    assert "model/fit.py" in capsys.readouterr().err
    assert not (tmp_path / "tt.txt").exists()
