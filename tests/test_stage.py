import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from measure import stage

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "stage"
RAIL = 1.445
VDD = 1.8


def trapezoid(t, f_hz, duty, high, edge):
    # ramps of edge seconds, centred on the switching points, so the duty holds at half swing
    phase = (t * f_hz) % 1.0
    period = 1 / f_hz
    rise = edge / period
    v = numpy.zeros_like(t)
    up = phase < rise / 2
    v[up] = 0.5 + phase[up] / rise
    flat = (phase >= rise / 2) & (phase < duty - rise / 2)
    v[flat] = 1.0
    down = (phase >= duty - rise / 2) & (phase < duty + rise / 2)
    v[down] = 0.5 - (phase[down] - duty) / rise
    tail = phase >= 1 - rise / 2
    v[tail] = 0.5 - (1 - phase[tail]) / rise
    return high * numpy.clip(v, 0, 1)


def write_run(folder, name, f_mhz, duty_pct, cycles=12):
    f_hz = f_mhz * 1e6
    t = numpy.linspace(0, cycles / f_hz, cycles * 200 + 1)
    node = trapezoid(t + 0.13 / f_hz, f_hz, 0.5, RAIL, 0.15 / f_hz)
    output = trapezoid(t + 0.31 / f_hz, f_hz, duty_pct / 100, VDD, 0.08 / f_hz)
    lines = ["time v(xosc.xring.n1) v(clk_out)"]
    lines += [f"{a:.12e} {b:.9e} {c:.9e}" for a, b, c in zip(t, node, output)]
    (folder / name).write_text("\n".join(lines) + "\n")


def curve(band, mv):
    return 1800 / (1 + 0.25 * band) * (1 + 0.3 * (mv - 450) / 900)


def make_folder(folder, duty=None, cold=1.0, hot=1.06, skip=()):
    duty = duty or {}
    for band in range(8):
        for mv in (450, 900, 1350):
            name = f"stage_c{band}_{mv:04d}.dat"
            if name not in skip:
                write_run(folder, name, curve(band, mv), duty.get((band, mv), 50.0))
    for band, mv in ((0, 900), (0, 1350), (7, 450), (7, 900)):
        for prefix, scale in (("l", cold), ("h", hot)):
            name = f"stage_{prefix}{band}_{mv:04d}.dat"
            if name not in skip:
                write_run(folder, name, curve(band, mv) * scale, 50.0)


def result(folder):
    return stage.figures(stage.read_folder(folder, RAIL, VDD, 0.2))


def test_known_frequencies_and_drift(tmp_path):
    make_folder(tmp_path, cold=0.95, hot=1.02)
    figures = result(tmp_path)
    assert figures["band0_top_cold_mhz"] == pytest.approx(curve(0, 1350) * 0.95, rel=1e-3)
    assert figures["band0_top_hot_mhz"] == pytest.approx(curve(0, 1350) * 1.02, rel=1e-3)
    assert figures["band7_bottom_cold_mhz"] == pytest.approx(curve(7, 450) * 0.95, rel=1e-3)
    assert figures["drift_band0_pct"] == pytest.approx(100 * (1.02 / 0.95 - 1), abs=0.05)
    assert figures["f_high_mhz"] == pytest.approx(curve(0, 1350), rel=1e-3)
    assert figures["f_low_mhz"] == pytest.approx(curve(7, 450), rel=1e-3)


def test_drift_sign_follows_temperature(tmp_path):
    make_folder(tmp_path, cold=1.08, hot=1.0)
    assert result(tmp_path)["drift_band7_pct"] == pytest.approx(100 * (1 / 1.08 - 1), abs=0.05)


def test_duty_worst_in_both_orders(tmp_path):
    # band 5 runs near 650 to 820 MHz and band 0 above the range, so only band 5 counts in range
    first = tmp_path / "first"
    second = tmp_path / "second"
    first.mkdir()
    second.mkdir()
    make_folder(first, duty={(5, 450): 46.0, (5, 1350): 53.0, (0, 1350): 44.0})
    make_folder(second, duty={(5, 450): 53.0, (5, 1350): 46.0, (0, 900): 55.0})
    one, two = result(first), result(second)
    assert one["duty_range_min_pct"] == pytest.approx(46.0, abs=0.05)
    assert one["duty_range_max_pct"] == pytest.approx(53.0, abs=0.05)
    assert one["duty_min_pct"] == pytest.approx(44.0, abs=0.05)
    assert two["duty_range_min_pct"] == pytest.approx(46.0, abs=0.05)
    assert two["duty_range_max_pct"] == pytest.approx(53.0, abs=0.05)
    assert two["duty_max_pct"] == pytest.approx(55.0, abs=0.05)


def test_missing_run_fails(tmp_path):
    make_folder(tmp_path, skip={"stage_h7_0450.dat"})
    with pytest.raises(ValueError, match="stage_h7_0450"):
        result(tmp_path)


def test_garbled_run_fails(tmp_path):
    make_folder(tmp_path, skip={"stage_c3_0900.dat"})
    (tmp_path / "stage_c3_0900.dat").write_text((CASES / "garbled.dat").read_text())
    with pytest.raises(ValueError, match="stage_c3_0900"):
        result(tmp_path)


def test_stopped_ring_fails(tmp_path):
    make_folder(tmp_path, skip={"stage_c7_0450.dat"})
    (tmp_path / "stage_c7_0450.dat").write_text((CASES / "stopped.dat").read_text())
    with pytest.raises(ValueError, match="stage_c7_0450"):
        result(tmp_path)


def test_command_prints_figures_and_fails_without_runs(tmp_path):
    full = tmp_path / "full"
    empty = tmp_path / "empty"
    full.mkdir()
    empty.mkdir()
    make_folder(full)
    done = subprocess.run([sys.executable, "-m", "measure.stage", "--dir", str(full), "--vdd", str(VDD),
                           "--settle", "0.2"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "overlap_min_pct = " in done.stdout
    assert (full / "stage_table.md").exists()
    failed = subprocess.run([sys.executable, "-m", "measure.stage", "--dir", str(empty), "--vdd", str(VDD)],
                            cwd=ROOT, capture_output=True, text=True)
    assert failed.returncode == 1
    assert "missing runs" in failed.stderr
