import argparse
import pathlib
import shutil
import subprocess
import sys

import numpy
import pytest

from measure import stress
from signals import ROOT, write_wrdata

CASES = pathlib.Path(__file__).parent / "cases"
NETLIST = CASES / "stress" / "netlist"
NODES = ("in", "out", "vdd", "hv", "xtop.n1", "xtop.x1.mid", "xtop.x2.mid", "xtop.gate",
         "xtop.d4", "xtop.g4", "xtop.s4", "xtop.b4")
TIMES = numpy.array([0.0, 1e-9, 2e-9])


def write_stress(path, levels, drop=(), names="{}"):
    # every node of the case at 0 V unless given, as constants or one value a sample time
    columns = {"time": TIMES}
    for node in NODES:
        if node not in drop:
            columns[names.format(node)] = numpy.broadcast_to(
                numpy.asarray(levels.get(node, 0.0), dtype=float), TIMES.shape)
    columns["vdd#branch"] = numpy.full(TIMES.size, -1e-3)
    write_wrdata(path, columns)


def case_folder(folder, *files, **options):
    for name in ("run.sp", "cells.spice"):
        shutil.copy(NETLIST / name, folder)
    for number, levels in enumerate(files):
        write_stress(folder / f"stress_{number}.dat", levels, **options)
    return folder


def measure(folder, capsys):
    figures = stress.measure(argparse.Namespace(dir=str(folder), vdd="1.8"))
    return figures, capsys.readouterr().out


def test_netlist_flattens_to_the_kit_devices():
    found = [(device.instance, device.kind, device.nodes, device.limit)
             for device in stress.kit_devices(NETLIST / "run.sp", None)]
    assert found == [
        ("xtop.x1.xn", "sky130_fd_pr__nfet_01v8", ("xtop.n1", "in", "0", "0"), 1.98),
        ("xtop.x1.xp", "sky130_fd_pr__pfet_01v8", ("xtop.n1", "in", "vdd", "vdd"), 1.98),
        ("xtop.x1.xc", "sky130_fd_pr__cap_mim_m3_1", ("xtop.n1", "xtop.x1.mid"), 5.0),
        ("xtop.x2.xn", "sky130_fd_pr__nfet_01v8", ("out", "xtop.n1", "0", "0"), 1.98),
        ("xtop.x2.xp", "sky130_fd_pr__pfet_01v8", ("out", "xtop.n1", "vdd", "vdd"), 1.98),
        ("xtop.x2.xc", "sky130_fd_pr__cap_mim_m3_1", ("out", "xtop.x2.mid"), 5.0),
        ("xtop.xhv", "sky130_fd_pr__nfet_g5v0d10v5", ("hv", "0", "xtop.gate", "0"), 5.5),
        ("xtop.xr", "sky130_fd_pr__res_high_po_0p35", ("xtop.n1", "out", "0"), 5.0),
        ("xtop.xlvt", "sky130_fd_pr__pfet_01v8_lvt",
         ("xtop.d4", "xtop.g4", "xtop.s4", "xtop.b4"), 1.98),
    ]


def test_end_cards_and_global_nodes(tmp_path):
    # an .end in an included file does not end the deck, while the deck's own .end does
    (tmp_path / "run.sp").write_text(
        "title\n.global vpwr\n.include cells.spice\nx1 n cell\nx2 m spare\n.end\nx9 a nothere\n")
    (tmp_path / "cells.spice").write_text(
        ".subckt cell a\nx0 a vpwr 0 0 sky130_fd_pr__nfet_01v8\n.ends\n.end\n"
        ".subckt spare a\nx0 a 0 sky130_fd_pr__cap_mim_m3_2\n.ends\n")
    found = [(device.instance, device.nodes)
             for device in stress.kit_devices(tmp_path / "run.sp", None)]
    assert found == [("x1.x0", ("n", "vpwr", "0", "0")), ("x2.x0", ("m", "0"))]


@pytest.mark.parametrize("kind, limit", [
    ("sky130_fd_pr__pfet_01v8_hvt", 1.98),
    ("sky130_fd_pr__nfet_05v0_nvt", 5.5),
    ("sky130_fd_pr__pnp_05v5_w3p40l3p40", 5.5),
    ("sky130_fd_pr__cap_mim_m3_2", 5.0),
    ("sky130_fd_pr__res_xhigh_po_0p35", 5.0),
    ("sky130_fd_pr__res_high_po", 5.0),
])
def test_limits_by_type(kind, limit):
    assert stress.kit_limit(kind)[0] == limit


def test_1v8_device_over_its_limit_counts_and_one_under_passes(tmp_path, capsys):
    # x1.xp sees vdd alone, 1.97 V; x2.xp sees vdd over an out 20 mV below ground, 1.99 V
    figures, out = measure(case_folder(tmp_path, {"vdd": 1.97, "out": -0.02}), capsys)
    assert figures["overstressed_devices"] == 1
    assert figures["stress_1v8_max_v"] == pytest.approx(1.99, abs=1e-9)
    assert figures["stress_worst_ratio"] == pytest.approx(1.99 / 1.98, abs=1e-9)
    assert figures["stress_5v_max_v"] == pytest.approx(0.0, abs=1e-12)
    assert "xtop.x2.xp (sky130_fd_pr__pfet_01v8), 1.99 V between vdd and out" in out
    rows = (tmp_path / "stress_table.md").read_text().splitlines()[4:]
    assert [row.split(" | ")[0] for row in rows] == ["| xtop.x2.xp", "| xtop.x1.xp"]
    assert "| vdd, xtop.n1 | 1.97 | 1.98 | 0.995 | stress_0.dat |" in rows[1]

    figures, _ = measure(case_folder(tmp_path, {"vdd": 1.97}), capsys)
    assert figures["overstressed_devices"] == 0
    assert figures["stress_worst_ratio"] == pytest.approx(1.97 / 1.98, abs=1e-9)


def test_5v_device_against_its_own_limit(tmp_path, capsys):
    figures, _ = measure(case_folder(tmp_path, {"hv": 3.7}), capsys)
    assert figures["overstressed_devices"] == 0
    assert figures["stress_5v_max_v"] == pytest.approx(3.7, abs=1e-9)
    assert figures["stress_1v8_max_v"] == pytest.approx(0.0, abs=1e-12)
    assert figures["stress_worst_ratio"] == pytest.approx(3.7 / 5.5, abs=1e-9)
    assert (tmp_path / "stress_table.md").read_text().splitlines()[-1] == "none"

    figures, _ = measure(case_folder(tmp_path, {"hv": 5.6}), capsys)
    assert figures["overstressed_devices"] == 1


@pytest.mark.parametrize("first, second, instance, volts, limit, place", [
    # the 1.8 V device worse, at the later sample of the first file
    ({"xtop.g4": [0, 1.2, 1.9]}, {"hv": [0, 4.4, 3.0]}, "xtop.xlvt", 1.9, 1.98,
     "stress_0.dat at 2e-09 s"),
    # the 5 V device worse, at the earlier sample of the second file
    ({"xtop.g4": [0, 1.2, 1.5]}, {"hv": [0, 5.0, 3.0]}, "xtop.xhv", 5.0, 5.5,
     "stress_1.dat at 1e-09 s"),
    # one device in both files, its worst in either
    ({"xtop.g4": [0, 1.9, 0]}, {"xtop.g4": [0, 0, 1.7]}, "xtop.xlvt", 1.9, 1.98,
     "stress_0.dat at 1e-09 s"),
    ({"xtop.g4": [0, 0, 1.7]}, {"xtop.g4": [0, 1.9, 0]}, "xtop.xlvt", 1.9, 1.98,
     "stress_1.dat at 1e-09 s"),
])
def test_worst_device_in_either_order(tmp_path, capsys, first, second, instance, volts, limit,
                                      place):
    figures, out = measure(case_folder(tmp_path, first, second), capsys)
    assert figures["stress_worst_ratio"] == pytest.approx(volts / limit, abs=1e-9)
    assert out.startswith(f"worst stress: {instance} ")
    assert f" {volts:g} V " in out
    assert out.rstrip().endswith(place)


def test_gate_to_bulk_beats_drain_to_source(tmp_path, capsys):
    levels = {"xtop.d4": 1.0, "xtop.s4": 0.9, "xtop.g4": 1.5, "xtop.b4": -0.3}
    figures, out = measure(case_folder(tmp_path, levels), capsys)
    assert figures["stress_1v8_max_v"] == pytest.approx(1.8, abs=1e-9)
    assert "1.8 V between xtop.g4 and xtop.b4" in out


def test_ground_terminals_and_a_negative_node(tmp_path, capsys):
    # the gate and bulk of xhv are gnd and 0, which no file holds
    figures, out = measure(case_folder(tmp_path, {"xtop.gate": -4.2, "hv": -1.0}), capsys)
    assert figures["stress_5v_max_v"] == pytest.approx(4.2, abs=1e-9)
    assert "4.2 V between 0 and xtop.gate" in out
    figures, out = measure(case_folder(tmp_path, {"xtop.gate": -4.2, "hv": 0.5}), capsys)
    assert figures["stress_5v_max_v"] == pytest.approx(4.7, abs=1e-9)
    assert "4.7 V between hv and xtop.gate" in out


def test_node_columns_written_as_voltages(tmp_path, capsys):
    figures, _ = measure(case_folder(tmp_path, {"hv": 3.7}, names="v({})"), capsys)
    assert figures["stress_5v_max_v"] == pytest.approx(3.7, abs=1e-9)


def test_ngspice_output(tmp_path, capsys):
    # a transient with a repeated time column and an operating point whose scale repeats vdd;
    # Magic's node n#1 is a source terminal
    for path in (CASES / "stress" / "ngspice").iterdir():
        shutil.copy(path, tmp_path)
    devices = stress.kit_devices(tmp_path / "run.sp", None)
    assert ("xdut.xa.x0", ("xdut.mid", "in", "xdut.xa.n#1", "0")) in [
        (device.instance, device.nodes) for device in devices]
    figures, out = measure(tmp_path, capsys)
    assert figures == pytest.approx({
        "overstressed_devices": 0,
        "stress_worst_ratio": 1.82265872 / 1.98,
        "stress_1v8_max_v": 1.82265872,
        "stress_5v_max_v": 3.3,
    }, abs=1e-8)
    assert out == ("worst stress: xdut.xb.x0 (sky130_fd_pr__nfet_01v8), 1.823 V between out "
                   "and 0, limit 1.98 V, in stress_tran.dat at 2.25e-09 s\n")
    table = (tmp_path / "stress_table.md").read_text()
    assert "| xdut.xa.x0 | sky130_fd_pr__nfet_01v8 | xdut.mid, in | 1.8 | 1.98 | 0.909 | " \
           "stress_op.dat | operating point |" in table


def test_kit_folder_from_the_environment(tmp_path, capsys, monkeypatch):
    case_folder(tmp_path, {"hv": 3.7})
    deck = tmp_path / "run.sp"
    deck.write_text(deck.read_text().replace(
        ".include cells.spice", f".lib {tmp_path}/kit/models.lib tt\n.include cells.spice"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    assert measure(tmp_path, capsys)[0]["stress_5v_max_v"] == pytest.approx(3.7, abs=1e-9)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(ValueError, match="outside the kit"):
        measure(tmp_path, capsys)


def replace_in_deck(folder, old, new):
    cells = folder / "cells.spice"
    assert old in cells.read_text()
    cells.write_text(cells.read_text().replace(old, new))


@pytest.mark.parametrize("old, new, message", [
    ("sky130_fd_pr__res_high_po_0p35", "sky130_fd_pr__nokit", "nokit has no voltage limit"),
    ("x1 in n1 vdd stage", "x1 in n1 vdd nothere", "xtop.x1 calls nothere, which is defined"),
    ("X2 n1 out vdd stage", "X2 n1 out stage", "gives 2 nodes to stage, which has 3 pins"),
    (".ends\n\n.subckt top", "\n.subckt top", "inside .subckt stage"),
])
def test_netlist_faults_fail(tmp_path, capsys, old, new, message):
    case_folder(tmp_path, {})
    replace_in_deck(tmp_path, old, new)
    with pytest.raises(ValueError, match=message):
        measure(tmp_path, capsys)


def test_netlist_without_kit_devices_fails(tmp_path, capsys):
    case_folder(tmp_path, {})
    (tmp_path / "run.sp").write_text("title\nr1 a 0 1k\nv1 a 0 1\n.end\n")
    with pytest.raises(ValueError, match="no kit device"):
        measure(tmp_path, capsys)


def test_missing_inputs_fail(tmp_path, capsys):
    with pytest.raises(ValueError, match="run.sp: cannot read"):
        measure(tmp_path, capsys)
    write_stress(tmp_path / "stress_0.dat", {})
    with pytest.raises(ValueError, match="run.sp: cannot read"):
        measure(tmp_path, capsys)
    case_folder(tmp_path)
    (tmp_path / "stress_0.dat").unlink()
    with pytest.raises(ValueError, match="no stress_"):
        measure(tmp_path, capsys)
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(ValueError, match="cells.spice: cannot read"):
        measure(tmp_path, capsys)


def test_missing_node_column_fails(tmp_path, capsys):
    case_folder(tmp_path, {}, drop=("xtop.gate",))
    with pytest.raises(ValueError, match="no stress file holds node xtop.gate of xtop.xhv"):
        measure(tmp_path, capsys)


def test_nodes_split_over_two_files_fail(tmp_path, capsys):
    case_folder(tmp_path)
    write_stress(tmp_path / "stress_0.dat", {}, drop=("xtop.g4",))
    write_stress(tmp_path / "stress_1.dat", {}, drop=("xtop.b4",))
    with pytest.raises(ValueError, match="all nodes of xtop.xlvt together"):
        measure(tmp_path, capsys)


@pytest.mark.parametrize("case, message", [
    ("wrdata_empty.dat", "empty file"),
    ("wrdata_header_only.dat", "no rows"),
    ("wrdata_no_header.dat", "not a header"),
    ("wrdata_non_numeric.dat", "1.8O"),
    ("wrdata_nan.dat", "non-finite value in data row 3"),
    ("wrdata_ragged.dat", "row 4 has 3 fields"),
    ("wrdata_time_repeats.dat", "time is not strictly increasing"),
])
def test_garbled_stress_file_fails(tmp_path, capsys, case, message):
    case_folder(tmp_path, {"hv": 3.7})
    shutil.copy(CASES / case, tmp_path / "stress_1.dat")
    with pytest.raises(ValueError, match=message):
        measure(tmp_path, capsys)


def test_repeated_column_that_differs_fails(tmp_path, capsys):
    case_folder(tmp_path)
    path = tmp_path / "stress_0.dat"
    write_wrdata(path, {"time": TIMES, "hv": TIMES, "hv_": TIMES + 1})
    path.write_text(path.read_text().replace("hv_", "hv "))
    with pytest.raises(ValueError, match="two columns hv differ"):
        measure(tmp_path, capsys)


def run_script(*options):
    return subprocess.run([sys.executable, "-m", "measure.stress", *options], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_script_prints_figures_and_the_worst(tmp_path):
    case_folder(tmp_path, {"hv": 5.6, "vdd": 1.5})
    result = run_script("--dir", str(tmp_path), "--vdd", "1.8")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0].startswith("worst stress: xtop.xhv ")
    assert lines[1:] == ["overstressed_devices = 1", "stress_worst_ratio = 1.01818",
                         "stress_1v8_max_v = 1.5", "stress_5v_max_v = 5.6"]


def test_script_fails_on_an_empty_folder(tmp_path):
    result = run_script("--dir", str(tmp_path), "--vdd", "1.8")
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("measure.stress: ")
