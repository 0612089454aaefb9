import shutil
from pathlib import Path

import pytest

from model import run_sv
from model.run_sv import SimulationError, parse_lock, parse_step

CASES = Path(__file__).resolve().parent / "cases"


def text(name):
    return (CASES / name).read_text()


def test_step_output_is_read():
    result = parse_step(text("run_sv_step_good.txt"))
    assert result["start"] == {"band": 1, "n": 16, "vctrl": pytest.approx(0.865)}
    assert result["ref_edges"] == pytest.approx([9.143209e-09, 2.247654e-08, 3.580988e-08])
    assert result["ref_vctrl"] == pytest.approx([0.865, 0.838514, 0.843021])
    assert result["fb_edges"] == pytest.approx([7.643209e-09, 2.116400e-08, 3.448900e-08])
    assert result["done_s"] == pytest.approx(4e-8)


@pytest.mark.parametrize("name, message", [
    ("run_sv_step_extra_field.txt", "expected 1 fields"),
    ("run_sv_step_no_done.txt", "'done' line"),
    ("run_sv_step_nan.txt", "not a number"),
    ("run_sv_step_unknown_line.txt", "unknown line"),
    ("run_sv_step_fb_backwards.txt", "fb_edges not increasing"),
])
def test_garbled_step_output_fails(name, message):
    with pytest.raises(SimulationError, match=message):
        parse_step(text(name))


def test_lock_output_is_read():
    result = parse_lock(text("run_sv_lock_good.txt"))
    assert result["n"] == 12
    assert result["release_s"] == pytest.approx(1.066667e-07)
    assert result["close_s"] == pytest.approx(6.126667e-06)
    assert result["lock_s"] == pytest.approx(8.273334e-06)
    assert result["timeout_s"] is None
    assert result["band"] == 2
    assert result["states"] == [(pytest.approx(1.133333e-07), 0), (pytest.approx(1.4e-07), 1),
                                (pytest.approx(2.26e-06), 2), (pytest.approx(6.126667e-06), 3),
                                (pytest.approx(6.14e-06), 4)]
    trace = result["trace"]
    assert trace["time_s"] == pytest.approx([5e-7, 1e-6, 6.5e-6])
    assert trace["vctrl"] == pytest.approx([0.55499, 0.88595, 0.803154])
    assert trace["ring_hz"] == pytest.approx([5.094925e8, 7.211834e8, 9.094284e8])
    assert trace["state"] == [1, 1, 4]
    assert trace["band"] == [3, 3, 2]
    assert result["hold"] == {"vctrl_low": pytest.approx(0.801), "vctrl_high": pytest.approx(0.902),
                              "searches": 1, "lock_losses": 0, "lol": 0}


@pytest.mark.parametrize("name, message", [
    ("run_sv_lock_state_unknown.txt", "state is unknown"),
    ("run_sv_lock_band_unknown.txt", "band is unknown"),
    ("run_sv_lock_twice.txt", "second lock"),
    ("run_sv_lock_truncated.txt", "not a number|'done' line"),
    ("run_sv_lock_empty.txt", "no output"),
])
def test_garbled_lock_output_fails(name, message):
    with pytest.raises(SimulationError, match=message):
        parse_lock(text(name))


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(SimulationError, match="no parameter file"):
        run_sv.step_response(tmp_path / "absent.txt", 1, 0.85, 10e-9, 5e-9, 50e-9, 16, tmp_path)


def test_ratio_outside_the_set_fails(tmp_path):
    with pytest.raises(ValueError, match="N = 9"):
        run_sv.step_response(CASES / "run_sv_params_tt.txt", 1, 0.85, 10e-9, 5e-9, 50e-9, 9, tmp_path)


def test_missing_source_fails(tmp_path):
    with pytest.raises(SimulationError, match="missing source"):
        run_sv.compile_bench("tb_step", [tmp_path / "absent.sv"], tmp_path)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")
def test_garbled_parameter_file_stops_the_run(tmp_path):
    params = tmp_path / "params.txt"
    params.write_text(text("run_sv_params_tt.txt").replace("filter_rz_ohm 7900", "filter_rz_ohm 7900 ohm"))
    with pytest.raises(SimulationError, match="expected 'name value'"):
        run_sv.step_response(params, 1, 0.85, 10e-9, 5e-9, 50e-9, 16, tmp_path)


def test_step_response_locks_where_the_table_gives_n_times_the_reference(tmp_path):
    # band 1 of this set reaches 16 x 75 MHz at 0.8464 V, between 1110 MHz at 0.75 V and 1250 MHz at 0.9 V
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is needed for the model run")
    params = CASES / "run_sv_params_tt.txt"
    first = run_sv.step_response(params, 1, 0.865, 1.0, 5e-9, 30e-9, 16, tmp_path)
    assert first["ref_edges"] == [] or first["ref_edges"][0] > 30e-9
    start = first["fb_edges"][0]
    assert 5e-9 < start < 5e-9 + 4 * 16 / 1.2e9

    result = run_sv.step_response(params, 1, 0.865, start + 1.5e-9, 5e-9, 0.8e-6, 16, tmp_path)
    errors = [min((edge - ref for edge in result["fb_edges"]), key=abs) for ref in result["ref_edges"]]
    assert errors[0] == pytest.approx(-1.5e-9, abs=1e-12)
    assert abs(errors[-1]) < 20e-12
    assert abs(errors[10]) < 0.6 * abs(errors[0])
    assert result["ref_vctrl"][-1] == pytest.approx(0.8464, abs=0.002)


def test_charge_output_is_read():
    assert run_sv.parse_charge("charge -1.7018e-15\ndone 4.1e-08\n")["charge_c"] == pytest.approx(-1.7018e-15)
    with pytest.raises(SimulationError, match="no charge line"):
        run_sv.parse_charge("done 4.1e-08\n")
    with pytest.raises(SimulationError, match="unknown line"):
        run_sv.parse_charge("charge 1e-15\ncharge 2e-15\ndone 4.1e-08\n")


def test_pump_charge_follows_mismatch_overlap_and_phase(tmp_path):
    # this set has I_UP/itune 1.005 and I_DN/itune 0.995 at 0.9 V and a 369 ps overlap
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is needed for the model run")
    params = CASES / "run_sv_params_tt.txt"
    zero = run_sv.pump_charge(params, 0.0, tmp_path)
    late = run_sv.pump_charge(params, 1e-9, tmp_path)
    early = run_sv.pump_charge(params, -1e-9, tmp_path)
    assert zero == pytest.approx(47e-6 * 0.010 * 369e-12, rel=0.01)
    assert late - zero == pytest.approx(47e-6 * 1.005 * 1e-9, rel=0.01)
    assert early - zero == pytest.approx(-47e-6 * 0.995 * 1e-9, rel=0.01)
