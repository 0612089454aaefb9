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
