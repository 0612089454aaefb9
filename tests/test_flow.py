import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from measure.flow import FAST, SLOW, FlowError, corner_slacks, derate_pct, figures, route_violations, worst_slacks

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def case(name):
    return (CASES / name).read_text()


def test_corner_report():
    assert corner_slacks(case("flow_sta_ss_n40C.rpt")) == ("sky130_fd_sc_hd__ss_n40C_1v60.lib", -0.4375, 0.2094)


def test_corner_report_broken():
    with pytest.raises(FlowError, match="hold slack"):
        corner_slacks(case("flow_sta_no_hold.rpt"))
    with pytest.raises(FlowError, match="not a number"):
        corner_slacks(case("flow_sta_garbled.rpt"))
    with pytest.raises(FlowError, match="not finite"):
        corner_slacks(case("flow_sta_infinite.rpt"))
    with pytest.raises(FlowError, match="not there"):
        corner_slacks(case("flow_sta_unmatched.rpt"))
    with pytest.raises(FlowError, match="liberty line"):
        corner_slacks("worst slack max 1.0\nworst slack min 0.1\n")


def test_slow_corner_is_the_worse_of_both_in_either_order():
    hot, cold = case("flow_sta_ss_100C.rpt"), case("flow_sta_ss_n40C.rpt")
    assert worst_slacks([hot, cold], SLOW) == (-0.4375, 0.0731)
    assert worst_slacks([cold, hot], SLOW) == (-0.4375, 0.0731)


def test_fast_corner_ignores_the_slow_reports():
    reports = [case("flow_sta_ss_100C.rpt"), case("flow_sta_ss_n40C.rpt"), case("flow_sta_ff.rpt")]
    assert worst_slacks(reports, FAST) == (1.625, 0.0412)


def test_missing_or_repeated_corner_fails():
    with pytest.raises(FlowError, match="ss_n40C"):
        worst_slacks([case("flow_sta_ss_100C.rpt")], SLOW)
    with pytest.raises(FlowError, match="twice"):
        worst_slacks([case("flow_sta_ff.rpt"), case("flow_sta_ff.rpt")], FAST)


def test_route_violations():
    assert route_violations(case("flow_route_clean.log")) == 0
    assert route_violations(case("flow_route_violations.log")) == 8
    with pytest.raises(FlowError, match="antenna"):
        route_violations(case("flow_route_no_antenna.log"))
    with pytest.raises(FlowError, match="route DRC"):
        route_violations("[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.\n")


def test_derate():
    assert derate_pct(case("flow_derate.sdc")) == pytest.approx(5.0)
    assert derate_pct(case("flow_derate_split.sdc")) == pytest.approx(3.0)
    with pytest.raises(FlowError, match="early net"):
        derate_pct(case("flow_derate_cell_only.sdc"))
    with pytest.raises(FlowError, match="no global derate"):
        derate_pct("set_timing_derate -early 0.9500 [get_cells u1]\n")


def run_folder(tmp_path):
    logs = tmp_path / "logs" / "sky130hd" / "pll_ctrl" / "base"
    logs.mkdir(parents=True)
    shutil.copy(CASES / "flow_route_clean.log", logs / "5_2_route.log")
    sta = tmp_path / "sta"
    sta.mkdir()
    for source, name in (("flow_sta_ss_100C.rpt", SLOW[0]), ("flow_sta_ss_n40C.rpt", SLOW[1]), ("flow_sta_ff.rpt", FAST[0])):
        stem = Path(name).stem
        shutil.copy(CASES / source, sta / f"{stem}.rpt")
        shutil.copy(CASES / "flow_derate.sdc", sta / f"{stem}.sdc")
    return tmp_path


def test_figures(tmp_path):
    assert figures(run_folder(tmp_path)) == {
        "route_violations": 0,
        "setup_slack_slow_ns": -0.4375,
        "hold_slack_slow_ns": 0.0731,
        "setup_slack_fast_ns": 1.625,
        "hold_slack_fast_ns": 0.0412,
        "derate_pct": pytest.approx(5.0),
    }


def test_missing_report_stops_the_script(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "sta" / f"{Path(SLOW[1]).stem}.rpt").unlink()
    result = subprocess.run([sys.executable, "-m", "measure.flow", str(folder)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "ss_n40C_1v60.rpt" in result.stderr
    assert result.stdout == ""


def test_script_prints_figures(tmp_path):
    result = subprocess.run([sys.executable, "-m", "measure.flow", str(run_folder(tmp_path))], cwd=ROOT,
                            capture_output=True, text=True, check=True)
    assert result.stdout.splitlines() == [
        "route_violations = 0",
        "setup_slack_slow_ns = -0.4375",
        "hold_slack_slow_ns = 0.0731",
        "setup_slack_fast_ns = 1.625",
        "hold_slack_fast_ns = 0.0412",
        "derate_pct = 5",
    ]


def test_derate_takes_the_smaller_margin_in_either_order():
    text = ("set_timing_derate -cell_delay -early 0.9000\nset_timing_derate -net_delay -early 0.9700\n"
            "set_timing_derate -cell_delay -late 1.0400\nset_timing_derate -net_delay -late 1.1000\n")
    assert derate_pct(text) == pytest.approx(3.0)
    late = "set_timing_derate -early 0.9400\nset_timing_derate -late 1.0200\n"
    assert derate_pct(late) == pytest.approx(2.0)


def test_derate_rejects_a_garbled_factor():
    with pytest.raises(FlowError, match="'O.95' is not a number"):
        derate_pct("set_timing_derate -early O.95\nset_timing_derate -late 1.05\n")


def test_antenna_count_is_the_larger_of_nets_and_pins_in_either_order():
    drc = "[INFO DRT-0199]   Number of violations = 3.\n"
    assert route_violations(drc + "[INFO ANT-0002] Found 5 net violations.\n"
                            "[INFO ANT-0001] Found 2 pin violations.\n") == 8
    assert route_violations(drc + "[INFO ANT-0002] Found 2 net violations.\n"
                            "[INFO ANT-0001] Found 5 pin violations.\n") == 8
    with pytest.raises(FlowError, match="antenna net count"):
        route_violations(drc + "[INFO ANT-0002] Found two net violations.\n"
                         "[INFO ANT-0001] Found 5 pin violations.\n")


def test_garbled_last_drc_count_fails():
    log = ("[INFO DRT-0199]   Number of violations = 12.\n[INFO DRT-0199]   Number of violations = 3x.\n"
           "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.\n")
    with pytest.raises(FlowError):
        route_violations(log)


def test_empty_report_fails():
    with pytest.raises(FlowError, match="liberty line: 0 lines"):
        corner_slacks("")


@pytest.mark.parametrize("stem", [Path(name).stem for name in (SLOW[0], FAST[0])])
def test_derate_is_the_smallest_over_the_corners(tmp_path, stem):
    folder = run_folder(tmp_path)
    shutil.copy(CASES / "flow_derate_split.sdc", folder / "sta" / f"{stem}.sdc")
    assert figures(folder)["derate_pct"] == pytest.approx(3.0)


def test_missing_constraints_file_fails(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "sta" / f"{Path(FAST[0]).stem}.sdc").unlink()
    with pytest.raises(FlowError, match="ff_n40C_1v95.sdc"):
        figures(folder)
