import os
from pathlib import Path

import pytest

from benches.logic import (BenchError, calibration_set, searched_bands, compile_messages, end_band_set, mapped_cells,
                           override_set, parse, reachable, search_counts, summary, synthesis_cells, yosys_environment)

CASES = Path(__file__).parent / "cases"


def ring_values(mid_rail_hz):
    # three grid points, each band a factor 0.8 slower than the one before
    values = {"vco_points": 3, "vco_v_0": 0.0, "vco_v_1": 0.9, "vco_v_2": 1.6, "vmid_v": 0.9}
    for band in range(8):
        mid = mid_rail_hz * 0.8 ** band
        values[f"vco_f_{band}_0"] = 0.5 * mid
        values[f"vco_f_{band}_1"] = mid
        values[f"vco_f_{band}_2"] = 1.4 * mid
    return values


def test_search_counts_at_mid_rail():
    counts = search_counts(ring_values(1.2e9))
    assert counts[0] == pytest.approx(64.0)
    assert counts[1] == pytest.approx(51.2)
    assert counts[7] == pytest.approx(64.0 * 0.8 ** 7)


def test_search_counts_interpolate_off_grid():
    values = ring_values(1.2e9)
    values["vmid_v"] = 0.45
    assert search_counts(values)[0] == pytest.approx(48.0)


def test_search_counts_reject_a_descending_grid():
    values = ring_values(1.2e9)
    values["vco_v_2"] = 0.5
    with pytest.raises(BenchError, match="ascending"):
        search_counts(values)


def test_searched_bands():
    # 50.5 is within a fifth over 48, so band 2 stays, however the counts move by 1.5
    assert searched_bands([80, 70, 50.5, 45, 38, 30, 25, 20], 12) == (2, 2)
    # 57.5 lies 9.5 over 48, within the fifth of 9.6, but at 59 band 2 at 40 is nearer
    assert searched_bands([80, 57.5, 40, 35, 30, 25, 20, 15], 12) == (1, 2)
    # 35 and 70 lie within a fifth over 32 and 64, so bands 5 and 1 stay
    assert searched_bands([80, 70, 50, 45, 40, 35, 30, 20], 8) == (5, 5)
    assert searched_bands([80, 70, 60, 55, 50, 45, 40, 35], 16) == (1, 1)
    # 62 lies 14 over 48, beyond the fifth, so the nearer band 3 at 45 is picked
    assert searched_bands([90, 85, 62, 45, 40, 35, 30, 25], 12) == (3, 3)
    # no band reaches 64 counts, so band 0 is the end band
    assert searched_bands([50, 45, 40, 35, 30, 25, 20, 15], 16) == (0, 0)


def test_searched_bands_needs_eight_counts():
    with pytest.raises(BenchError, match="expected 8"):
        searched_bands([64.0, 51.2, 41.0, 32.8], 12)
    with pytest.raises(ValueError, match="N = 9"):
        searched_bands([80, 70, 60, 55, 50, 45, 40, 35], 9)


def test_reachable_at_fifteen_percent():
    assert reachable([36.7], 32)
    assert not reachable([36.9], 32)
    assert not reachable([36.9, 27.1], 32)
    assert reachable([27.3, 40.0], 32)
    assert reachable([40.0, 27.3], 32)


def test_calibration_set_misses_every_band():
    values = ring_values(1.2e9)
    counts = search_counts(calibration_set(values, 16))
    assert max(counts) == pytest.approx(48.0)
    assert not reachable(counts, 64)
    assert values["vco_f_0_1"] == 1.2e9


def test_end_band_set_puts_one_end_band_nearest():
    counts = search_counts(end_band_set(ring_values(1.2e9), 8, 7, 1.0875))
    assert counts[7] == pytest.approx(34.8)
    assert searched_bands(counts, 8) == (7, 7)
    counts = search_counts(end_band_set(ring_values(1.2e9), 16, 0, 0.9))
    assert counts[0] == pytest.approx(57.6)
    with pytest.raises(BenchError, match="not the only band"):
        end_band_set(ring_values(1.2e9), 16, 3, 1.3)


def test_override_set_tops_out_under_the_target():
    values = override_set(ring_values(1.2e9), 16, 1)
    assert values["vco_f_1_2"] == pytest.approx(0.975 * 1.2e9)
    assert values["vco_f_0_2"] == pytest.approx(0.975 * 1.2e9 / 0.8)


def test_parse_counts_checks_and_figures():
    checks, figures = parse((CASES / "logic_lock_good.log").read_text(), "lock")
    assert [ok for ok, _ in checks] == [True, True, False]
    assert figures == {"lock_time_us": [8.16567], "band": [1.0], "monitor_error_counts": [6.0]}


@pytest.mark.parametrize("name, message", [
    ("logic_lock_no_end.log", "did not finish"),
    ("logic_lock_miscounted.log", "counted 0"),
    ("logic_lock_garbled.log", "not a number"),
    ("logic_lock_nan.log", "not finite"),
    ("logic_lock_timeout.log", "TIMEOUT"),
    ("logic_lock_vvp_error.log", "VVP ERROR"),
    ("logic_lock_bad_check.log", "unparsed"),
])
def test_parse_rejects_broken_runs(name, message):
    with pytest.raises(BenchError, match=message):
        parse((CASES / name).read_text(), "lock")


def test_parse_rejects_empty_output():
    with pytest.raises(BenchError, match="did not finish"):
        parse("", "lock")


def test_synthesis_cells():
    assert synthesis_cells((CASES / "logic_yosys_clean.log").read_text()) == (1813, 0)
    assert synthesis_cells((CASES / "logic_yosys_latch.log").read_text()) == (822, 4)
    with pytest.raises(BenchError, match="no cell count"):
        synthesis_cells((CASES / "logic_yosys_no_stat.log").read_text())


def result(figures, failed=0):
    return [(True, "CHECK pass")] * 2 + [(False, "CHECK fail")] * failed, figures


def test_summary_takes_the_worst_case_in_either_order():
    for errors, stops in (((0, 1, 0, 0, 0), [0.2, 0.9]), ((0, 0, 0, 0, 1), [0.9, 0.2])):
        results = {f"lock_tt_n{n}": result({"monitor_error_counts": [error], "lock_time_us": [7.0 + n / 100]})
                   for n, error in zip((8, 10, 12, 14, 16), errors)}
        results["stop"] = result({"lol_flag_us": stops, "relock_us": stops[::-1]}, failed=1)
        results["calibration"] = result({"calfail_flagged": [1.0]})
        results["registers"] = result({"reset_unknown_outputs": [0.0]})
        figures = summary(results, 900)
        assert figures["lol_flag_us"] == 0.9
        assert figures["relock_us"] == 0.9
        assert figures["monitor_error_counts"] == 1
        assert figures["failures"] == 1
        assert figures["checks"] == 2 * 8 + 1
        assert figures["lock_time_n16_us"] == pytest.approx(7.16)
        assert figures["lock_time_n8_us"] == pytest.approx(7.08)
        assert figures["yosys_cells"] == 900


def test_summary_leaves_out_a_monitor_figure_with_a_ratio_missing():
    results = {f"lock_tt_n{n}": result({"monitor_error_counts": [0.0]}) for n in (8, 10, 12, 14)}
    assert "monitor_error_counts" not in summary(results, 900)


def test_summary_takes_the_worst_flag_in_either_order():
    for flagged, unknown, drift in (([1.0, 0.0], [0.0, 3.0], [0.4, 1.3]), ([0.0, 1.0], [3.0, 0.0], [1.3, 0.4])):
        results = {"calibration": result({"calfail_flagged": flagged[:1]}),
                   "override": result({"calfail_flagged": flagged[1:]}),
                   "registers": result({"reset_unknown_outputs": unknown}),
                   "drift": result({"relock_drift_us": drift})}
        figures = summary(results, 900)
        assert figures["calfail_flagged"] == 0.0
        assert figures["reset_unknown_outputs"] == 3.0
        assert figures["relock_drift_us"] == 1.3


@pytest.mark.parametrize("line", [
    "FIGURE lock_time_us",
    "END lock failures",
    "END lock failures one",
    "CHECK pass",
])
def test_parse_rejects_truncated_lines(line):
    text = "CHECK pass lock: locks\n" + line + "\nEND lock failures 0\n"
    with pytest.raises(BenchError, match="unparsed"):
        parse(text, "lock")


def test_synthesis_cells_rejects_an_empty_log():
    with pytest.raises(BenchError, match="no cell count"):
        synthesis_cells("")


def test_mapped_cells_reads_the_last_statistics():
    log = (CASES / "logic_gates_yosys_good.log").read_text()
    assert mapped_cells(log) == 1567
    assert mapped_cells(log.replace("sky130_fd_sc_hd__a2111oi_0", "sky130_fd_sc_hd__dlygate4sd3_1")) == 1567


@pytest.mark.parametrize("name, message", [
    ("logic_gates_yosys_unmapped.log", r"outside the kit.*\$_DFF_N_"),
    ("logic_gates_yosys_latch.log", "latches in the gate netlist: sky130_fd_sc_hd__dlxtn_1"),
    ("logic_gates_yosys_truncated.log", "1343 cells by type against 1567"),
    ("logic_yosys_no_stat.log", "no statistics"),
])
def test_mapped_cells_rejects_a_bad_netlist(name, message):
    with pytest.raises(BenchError, match=message):
        mapped_cells((CASES / name).read_text())


def test_compile_messages():
    compile_messages("", "gates")
    compile_messages("\n", "gates")
    with pytest.raises(BenchError, match="Unable to bind"):
        compile_messages((CASES / "logic_gates_compile_error.log").read_text(), "gates")
    with pytest.raises(BenchError, match="UNIT_DELAY undefined"):
        compile_messages((CASES / "logic_gates_compile_warning.log").read_text(), "gates")


def test_parse_gate_register_runs():
    checks, figures = parse((CASES / "logic_gates_registers_good.log").read_text(), "registers_gates")
    assert len(checks) == 35 and all(ok for ok, _ in checks)
    assert figures == {"reset_unknown_outputs": [0.0]}
    checks, figures = parse((CASES / "logic_gates_registers_unknown.log").read_text(), "registers_gates")
    assert [line for ok, line in checks if not ok] == ["CHECK fail registers: 1 unknown output bits after reset"]
    assert figures == {"reset_unknown_outputs": [1.0]}
    with pytest.raises(BenchError, match="did not finish"):
        parse((CASES / "logic_gates_registers_truncated.log").read_text(), "registers_gates")


def test_summary_counts_unknowns_of_either_netlist():
    for rtl, gates in ((0.0, 1.0), (2.0, 0.0)):
        results = {"registers": result({"reset_unknown_outputs": [rtl]}),
                   "registers_gates": result({"reset_unknown_outputs": [gates]}, failed=1)}
        figures = summary(results, 900)
        assert figures["reset_unknown_outputs"] == max(rtl, gates)
        assert figures["reset_unknown_outputs_gates"] == gates
        assert figures["failures"] == 1


def test_summary_leaves_out_the_gate_figure_without_a_gate_run():
    assert "reset_unknown_outputs_gates" not in summary({"registers": result({"reset_unknown_outputs": [0.0]})}, 900)


def test_yosys_environment_keeps_the_echo_of_a_deep_folder_on_one_line(monkeypatch, tmp_path):
    monkeypatch.setenv("COLUMNS", "80")
    monkeypatch.setenv("TMPDIR", "/tmp")
    scratch = tmp_path / ("deep" * 50)
    environment = yosys_environment(scratch)
    assert environment["TMPDIR"] == str(scratch)
    assert int(environment["COLUMNS"]) > len(f"abc 01> source {scratch}/yosys-abc-XXXXXX/abc.script")
    assert environment["PATH"] == os.environ["PATH"]
    assert yosys_environment()["TMPDIR"] == "/tmp"
    assert yosys_environment()["COLUMNS"] == environment["COLUMNS"]
