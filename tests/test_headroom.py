import pathlib

import numpy
import pytest

from measure.headroom import needed_rail, read_op, read_run, stack_spare, summary, STACKS
from signals import run_post, square, write_wrdata

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RAILS_MV = [1300, 1350, 1400, 1450, 1500, 1710]
MARGIN = 0.05
F_HZ = 1e9

BASE = {
    "xdp_vgs": 1.0, "xdp_vdsat": 0.2, "xnc_vdsat": 0.2,
    "xdn_vgs": 0.9, "xdn_vdsat": 0.15, "xpn_vdsat": 0.24,
    "xpa_vdsat": 0.15, "xpr_vgs": 0.8, "xnm_vdsat": 0.1,
    "xpad_vdsat": 0.1, "xdr_vgs": 0.7, "xpac_vdsat": 0.1, "xnr_vgs": 0.7,
    "xpat_vdsat": 0.1, "pump_vgs": 0.7, "i_tune_level": 2e-3, "x": 0.9,
}


def write_op(folder, vctrl_mv, rail_mv, change=None, drop=None):
    rail = rail_mv / 1000
    values = dict(BASE, rail=rail, vctrl=vctrl_mv / 1000,
                  trip=rail / 2, trip2=rail / 2, trip3=rail / 2)
    full = rail_mv == 1710
    for name in ("xdp_id", "xdn_id", "pump_id"):
        values[name] = 100e-6 if full else 90e-6
    values.update(change or {})
    lines = [f"{name} = {value:.9e}" for name, value in values.items() if name != drop]
    (folder / f"op_v{vctrl_mv}_r{rail_mv}.txt").write_text("\n".join(lines) + "\n")


def write_ring(folder, vctrl_mv, rail_mv, pmos_vds=None, nmos_vds=0.4, running=True):
    # each starving device's vds is held at its stage's crossings; pmos_vds maps a stage to a
    # function of time, so a test can make one stage or one stretch of the run the worst
    rail = rail_mv / 1000
    t = numpy.arange(0, 12e-9, 5e-12)
    columns = {"time": t}
    for stage in (1, 2, 3):
        delay = (stage - 1) / (3 * F_HZ)
        columns[f"v(xosc.xring.n{stage})"] = (
            square(t, F_HZ, high=rail, ramp=0.2, delay=delay) if running
            else numpy.full(t.size, rail / 2 + 0.1))
    for stage in (1, 2, 3):
        vds = (pmos_vds or {}).get(stage, lambda t: numpy.full(t.size, 0.32 + rail - 1.3))(t)
        columns[f"v(xosc.xring.pv{stage})"] = rail - vds
    for stage in (1, 2, 3):
        columns[f"v(xosc.xring.nv{stage})"] = numpy.full(t.size, nmos_vds)
    columns["i(vring_i)"] = numpy.full(t.size, 1e-3)
    write_wrdata(folder / f"ring_v{vctrl_mv}_r{rail_mv}.dat", columns)


def write_run(folder, vctrl_values=(1000, 1200), **ring):
    for vctrl_mv in vctrl_values:
        for rail_mv in RAILS_MV:
            write_op(folder, vctrl_mv, rail_mv)
            write_ring(folder, vctrl_mv, rail_mv, **ring)
    return folder


def test_spare_of_each_stack_from_a_real_operating_point():
    values = read_op(CASES / "headroom_op_ss_cold.txt")
    spare, limit = stack_spare(values, STACKS["xdp_xnc"], MARGIN)
    assert spare == pytest.approx(1.71 - 1.552086203 - 0.2541944861 - MARGIN, abs=1e-6)
    assert limit == "xdp"
    spare, limit = stack_spare(values, STACKS["xdn_xpn"], MARGIN)
    assert spare == pytest.approx(1.71 - 1.173462391 - 0.3398132999 - MARGIN, abs=1e-6)
    assert limit == "xdn"
    spare, limit = stack_spare(values, STACKS["xpa_rv"], MARGIN)
    assert spare == pytest.approx(1.71 - 1.552 - 0.2321557107 - MARGIN, abs=1e-6)
    assert limit == "r_v"


def test_known_table(tmp_path):
    points = read_run(write_run(tmp_path), MARGIN, 3)
    row = points[1000][1400]
    assert row["spare"]["xdp_xnc"] == pytest.approx(1.40 - 1.25, abs=1e-9)
    assert row["spare"]["xdn_xpn"] == pytest.approx(1.40 - 1.19, abs=1e-9)
    assert row["spare"]["xpa_rv"] == pytest.approx(1.40 - 1.0 - 0.2, abs=1e-9)
    assert points[1200][1400]["spare"]["xpa_rv"] == pytest.approx(1.40 - 1.2 - 0.2, abs=1e-9)
    # pmos: 0.32 + 0.1 - 0.2 - 0.05; nmos: 0.4 - 0.15 - 0.05
    assert row["spare"]["ring"] == pytest.approx(0.17, abs=1e-6)
    assert row["limit"]["ring"] == "xps"
    assert row["frequency"] == pytest.approx(F_HZ, rel=1e-3)
    assert row["i_ring"] == pytest.approx(1e-3, rel=1e-9)

    results, floors = summary(points)
    # xdp_xnc reaches 100 mV at 1.35 V, the ring at 1.33 V, xdn_xpn already at 1.30 V
    assert results["rail_v1000_xdp_xnc_v"] == pytest.approx(1.35, abs=1e-9)
    assert results["rail_v1000_ring_v"] == pytest.approx(1.33, abs=1e-6)
    assert floors[(1000, "xdn_xpn")] == (pytest.approx(1.30), "below")
    assert results["floor_v1000_v"] == pytest.approx(1.35, abs=1e-9)
    assert results["closed_v1000"] == 1
    assert results["short_v1000_xdp_xnc_mv"] == 0
    assert points[1000][1400]["i_tune_fall_pct"] == pytest.approx(10, abs=1e-9)
    assert points[1000][1710]["i_pref_fall_pct"] == 0


@pytest.mark.parametrize("worse", [1, 3])
def test_ring_takes_its_worst_stage(tmp_path, worse):
    low = {worse: lambda t: numpy.full(t.size, 0.30)}
    points = read_run(write_run(tmp_path, vctrl_values=(1000,), pmos_vds=low), MARGIN, 3)
    assert points[1000][1500]["spare"]["ring"] == pytest.approx(0.30 - 0.25, abs=1e-6)


@pytest.mark.parametrize("late", [True, False])
def test_ring_takes_its_worst_cycle_after_settling(tmp_path, late):
    # a dip in the first cycles is skipped as start-up; one later counts
    def vds(t):
        dip = (t > 8e-9) if late else (t < 2e-9)
        return numpy.where(dip, 0.28, 0.6)

    points = read_run(write_run(tmp_path, vctrl_values=(1000,), pmos_vds={2: vds}), MARGIN, 3)
    expected = 0.28 - 0.2 - MARGIN if late else 0.4 - 0.15 - MARGIN
    assert points[1000][1500]["spare"]["ring"] == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("nmos_vds, limit", [(0.25, "xns"), (0.6, "xps")])
def test_ring_names_the_worse_starving_device(tmp_path, nmos_vds, limit):
    points = read_run(write_run(tmp_path, vctrl_values=(1000,), nmos_vds=nmos_vds), MARGIN, 3)
    row = points[1000][1300]
    assert row["limit"]["ring"] == limit
    assert row["spare"]["ring"] == pytest.approx(min(nmos_vds - 0.2, 0.32 - 0.25), abs=1e-6)


@pytest.mark.parametrize("xdp_vgs, floor", [(1.05, 1.40), (0.95, 1.33)])
def test_floor_is_the_highest_stack(tmp_path, xdp_vgs, floor):
    write_run(tmp_path, vctrl_values=(1000,))
    for rail_mv in RAILS_MV:
        write_op(tmp_path, 1000, rail_mv, change={"xdp_vgs": xdp_vgs})
    results, _ = summary(read_run(tmp_path, MARGIN, 3))
    assert results["floor_v1000_v"] == pytest.approx(floor, abs=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_needed_rail_in_either_order(order):
    rails = [1.3, 1.4, 1.5, 1.71][::order]
    spares = [-0.1, 0.0, 0.05, 0.26][::order]
    rail, how = needed_rail(rails, spares, 0.1)
    assert how == "within"
    assert rail == pytest.approx(1.55, abs=1e-9)


def test_needed_rail_beyond_the_top_or_never():
    rail, how = needed_rail([1.3, 1.5, 1.7], [-0.3, -0.2, -0.1], 0.1)
    assert how == "extrapolated"
    assert rail == pytest.approx(2.1, abs=1e-9)
    assert needed_rail([1.3, 1.5, 1.7], [-0.1, -0.15, -0.2], 0.1) == (None, "never")


def test_a_shrinking_ring_spare_leaves_the_table_open(tmp_path):
    shrinking = {stage: (lambda t: numpy.full(t.size, 0.25)) for stage in (1, 2, 3)}
    write_run(tmp_path, vctrl_values=(1000,), pmos_vds=shrinking)
    for rail_mv in RAILS_MV:
        write_op(tmp_path, 1000, rail_mv, change={"xdp_vdsat": 0.2 + (rail_mv - 1300) / 2000})
    results, floors = summary(read_run(tmp_path, MARGIN, 3))
    assert results["closed_v1000"] == 0
    assert "floor_v1000_v" not in results
    assert floors[(1000, "ring")] == (None, "never")
    # at 1.50 V the pmos spare is 0.25 - 0.3 - 0.05 V
    assert results["short_v1000_ring_mv"] == pytest.approx(200, abs=1e-3)


def test_command_prints_figures_and_table(tmp_path):
    code, figures, errors = run_post("measure.headroom", write_run(tmp_path))
    assert code == 0, errors
    assert figures["floor_v1200_v"] == pytest.approx(1.35, abs=1e-9)
    assert figures["rail_v1200_xpa_rv_v"] == pytest.approx(1.50, abs=1e-9)
    table = (tmp_path / "headroom_table.md").read_text()
    assert "Vctrl = 1.200 V" in table
    assert "| 1.40 | 150 (xdp) | 210 (xdn) | 170 (xps) |" in table


def test_garbled_operating_point_fails():
    with pytest.raises(ValueError, match="line 16"):
        read_op(CASES / "headroom_op_garbled.txt")


@pytest.mark.parametrize("damage", ["missing_value", "missing_ring", "stalled_ring", "no_reference",
                                    "garbled", "wrong_rail", "nan"])
def test_broken_run_fails(tmp_path, damage):
    write_run(tmp_path, vctrl_values=(1000,))
    if damage == "missing_value":
        write_op(tmp_path, 1000, 1400, drop="xnc_vdsat")
    elif damage == "missing_ring":
        (tmp_path / "ring_v1000_r1450.dat").unlink()
    elif damage == "stalled_ring":
        write_ring(tmp_path, 1000, 1350, running=False)
    elif damage == "no_reference":
        (tmp_path / "op_v1000_r1710.txt").unlink()
    elif damage == "garbled":
        with open(tmp_path / "op_v1000_r1300.txt", "a") as handle:
            handle.write("Error: no such vector xdn_vgs\n")
    elif damage == "wrong_rail":
        write_op(tmp_path, 1000, 1400, change={"rail": 1.45})
    else:
        write_op(tmp_path, 1000, 1400, change={"xdn_vgs": float("nan")})
    code, figures, errors = run_post("measure.headroom", tmp_path)
    assert code != 0
    assert figures == {}
    assert "measure.headroom:" in errors


def test_empty_folder_fails(tmp_path):
    code, figures, errors = run_post("measure.headroom", tmp_path)
    assert code != 0 and figures == {}
    assert "no op_v" in errors
