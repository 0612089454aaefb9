import math

import numpy
import pytest

from benches import pll_model
from benches.pll_model import BenchError, DivideError, committed_path, window
from signals import ROOT, jittered_grid, square, write_wrdata
from test_drift import parameter_set

PUMP_LOG = """i_up_ua = 47.02
v_top_v = 1.62
v_bottom_v = 0.21
vctrl_pin_v = 0.899
trim_min_pct = 60.1
trim_1_pct = 70.2
trim_2_pct = 80.3
trim_3_pct = 90.4
trim_5_pct = 110.5
trim_6_pct = 120.6
trim_max_pct = 130.7
"""


def test_committed_set_follows_corner_and_temperature():
    assert committed_path("tt", 27.0).name == "tt.txt"
    assert committed_path("tt", -40.0).name == "tt_cold.txt"
    assert committed_path("tt", 125.0).name == "tt_hot.txt"
    assert committed_path("ss", 125.0).name == "ss.txt"
    assert committed_path("ss", -40.0).name == "ss_cold.txt"
    assert committed_path("ff", 125.0).name == "ff_hot.txt"
    with pytest.raises(BenchError, match="85 C"):
        committed_path("tt", 85.0)


def test_window_holds_the_settling_time_and_the_periods():
    fast = window(2e9, 0.9, 1.12, 0)
    assert fast["tmax"] == pytest.approx(1 / (35 * 2e9))
    assert fast["tstop"] >= pll_model.SETTLE_S + (pll_model.PERIODS + 2) / 2e9
    slow = window(1e8, 0.9, 1.12, 0)
    assert slow["tstop"] == pytest.approx((pll_model.SKIP_EDGES + pll_model.PERIODS + 1) / (0.9 * 1e8))
    divide = window(2.4e9, 0.9, 1.12, 38, 1e-9)
    assert divide["tstop"] == pytest.approx(1e-9 + 38 / (0.9 * 2.4e9))
    counted = window(2.4e9, 0.9, 1.12, 38, 1e-9, points=20)
    assert counted["tmax"] == pytest.approx(1 / (20 * 2.4e9))
    assert counted["tstop"] == divide["tstop"]


def test_divide_runs_below_sixteen_count_edges_at_twenty_points():
    grid = [0.0, 0.45, 0.75, 1.05, 1.35, 1.5]
    runs = pll_model.plan_runs(grid, lambda band, vctrl: 2e9 / (1 + band), 0.9, 1.12)
    points = {run["name"]: run["points"] for run in runs}
    assert [points[f"divide_n{n}"] for n in (8, 10, 12, 14, 16)] == [20, 20, 20, 20, 35]
    assert points["ring_b3_k2"] == 35 and "ring_b0_k5" not in points
    top = next(run for run in runs if run["name"] == "divide_n16")
    assert top["tmax"] == pytest.approx(1 / (35 * 2e9))


def test_pfd_figures_in_seconds():
    found = pll_model.pfd_measurements("reset_width_ps = 369\nup_delay_ps = 180\ndn_delay_ps = 220\n")
    assert found == {"reset_s": pytest.approx(369e-12), "up_delay_s": pytest.approx(180e-12),
                     "dn_delay_s": pytest.approx(220e-12)}


@pytest.mark.parametrize("log, message", [
    ("reset_width_ps = 369\nup_delay_ps = 180\n", "no figure dn_delay_ps"),
    ("reset_width_ps = 369\nup_delay_ps = 180\ndn_delay_ps = 2.2e", "no figure dn_delay_ps"),
    ("reset_width_ps = nan\nup_delay_ps = 180\ndn_delay_ps = 220\n", "reset_width_ps is not finite"),
    ("", "no figure"),
])
def test_pfd_figures_missing_or_garbled(log, message):
    with pytest.raises(ValueError, match=message):
        pll_model.pfd_measurements(log)


def write_pump_files(folder, columns=("iup", "idn")):
    v = numpy.linspace(0, 1.8, 19)
    currents = {"iup": 47e-6 * (1 + 0.01 * v), "idn": 47e-6 * (1 - 0.02 * v)}
    write_wrdata(folder / "pump_curve.txt", {"v-sweep": v, **{name: currents[name] for name in columns}})
    t = numpy.linspace(0, 100e-9, 11)
    write_wrdata(folder / "pin_tran.txt", {"time": t, "v(vp)": 0.009 * t / 1e-9, "i(vsp)": 80e-6 - t * 1e2})
    return v, currents


def test_pump_figures_and_curves(tmp_path):
    v, currents = write_pump_files(tmp_path)
    found = pll_model.pump_measurements(tmp_path, PUMP_LOG)
    assert found["trim_pct"] == pytest.approx([60.1, 70.2, 80.3, 90.4, 100, 110.5, 120.6, 130.7])
    assert (found["vmin"], found["vmax"], found["vmid"]) == pytest.approx((0.21, 1.62, 0.899))
    assert found["up"] == pytest.approx(currents["iup"].tolist(), rel=1e-12)
    assert found["dn"] == pytest.approx(currents["idn"].tolist(), rel=1e-12)
    assert found["v"] == pytest.approx(v.tolist())
    assert found["pin_v"][-1] == pytest.approx(0.9)
    assert found["pin"][-1] == pytest.approx(70e-6)


@pytest.mark.parametrize("change, error, message", [
    ("no curve", ValueError, "pump_curve.txt: cannot read"),
    ("no idn", BenchError, "pump_curve.txt: no column idn"),
    ("garbled pin", ValueError, "pin_tran.txt"),
    ("no trim", ValueError, "no figure trim_6_pct"),
])
def test_pump_figures_missing_or_garbled(tmp_path, change, error, message):
    write_pump_files(tmp_path, ("iup",) if change == "no idn" else ("iup", "idn"))
    log = PUMP_LOG
    if change == "no curve":
        (tmp_path / "pump_curve.txt").unlink()
    elif change == "garbled pin":
        text = (tmp_path / "pin_tran.txt").read_text()
        (tmp_path / "pin_tran.txt").write_text(text[: text.rindex("  ")] + "\n")
    elif change == "no trim":
        log = log.replace("trim_6_pct = 120.6", "trim_6_pct = 12O.6")
    with pytest.raises(error, match=message):
        pll_model.pump_measurements(tmp_path, log)


def clock(t, first, period):
    # mid-level rising crossings at first + k period
    return square(t, 1 / period, ramp=0.1, delay=first - 0.05 * period)


def write_divider_edges(folder, ring_hz=1.2e9):
    # fb7 trails the ring by 300 ps through the half stage, mon by 320 ps through four halvings
    t = numpy.linspace(0, 40e-9, 16001)
    first = 0.5e-9
    columns = {"time": t, "v(ring)": clock(t, first, 1 / ring_hz)}
    columns["v(xloads.xdivider.half)"] = clock(t, first + 90e-12, 2 / ring_hz)
    columns["v(fb7)"] = clock(t, first + 300e-12, 16 / ring_hz)
    for stage in range(1, 5):
        columns[f"v(xloads.xprescaler.ck{stage})"] = clock(t, first + stage * 60e-12, 2 ** stage / ring_hz)
    columns["v(mon)"] = clock(t, first + 320e-12, 16 / ring_hz)
    write_wrdata(folder / "divider_edges.dat", columns)


def test_divider_delays_through_each_chain(tmp_path):
    write_divider_edges(tmp_path)
    fb, mon = pll_model.divider_measurements(tmp_path, "div_ok_1200 = 1\npre_ok_1200 = 1\n", 1.8)
    assert fb == pytest.approx(300e-12, abs=0.5e-12)
    assert mon == pytest.approx(320e-12, abs=0.5e-12)


@pytest.mark.parametrize("log, failures", [
    ("div_ok_1200 = 0\npre_ok_1200 = 1\n", 1),
    ("div_ok_1200 = 1\npre_ok_1200 = 0\n", 1),
    ("div_ok_1200 = 0\npre_ok_1200 = 0\n", 2),
])
def test_divider_miscount_is_counted(tmp_path, log, failures):
    with pytest.raises(DivideError) as caught:
        pll_model.divider_measurements(tmp_path, log, 1.8)
    assert caught.value.failures == failures


def test_divider_figures_missing_or_garbled(tmp_path):
    with pytest.raises(ValueError, match="no figure pre_ok_1200"):
        pll_model.divider_measurements(tmp_path, "div_ok_1200 = 1\npre_ok_1200 = one\n", 1.8)
    with pytest.raises(ValueError, match="divider_edges.dat: cannot read"):
        pll_model.divider_measurements(tmp_path, "div_ok_1200 = 1\npre_ok_1200 = 1\n", 1.8)
    write_divider_edges(tmp_path)
    text = (tmp_path / "divider_edges.dat").read_text()
    (tmp_path / "divider_edges.dat").write_text(text.replace("v(mon)", "v(mon_)"))
    with pytest.raises(KeyError, match="v\\(mon\\)"):
        pll_model.divider_measurements(tmp_path, "div_ok_1200 = 1\npre_ok_1200 = 1\n", 1.8)


def write_ring_run(folder, name, f_hz, stop):
    t = jittered_grid(stop, 1 / (24 * f_hz), seed=7)
    write_wrdata(folder / f"{name}.dat", {"time": t, "v(ring_out)": square(t, f_hz, ramp=0.2, delay=0.3e-9),
                                          "v(fb)": square(t, f_hz / 16, ramp=0.2, delay=0.3e-9)})


def test_ring_run_frequency_inside_its_window(tmp_path):
    write_ring_run(tmp_path, "ring_b2_k3", 1.37e9, 12e-9)
    run = {"name": "ring_b2_k3", **window(1.4e9, 0.9, 1.12, 0)}
    f_hz, ring, _ = pll_model.read_run(tmp_path, run, 1.8)
    assert f_hz == pytest.approx(1.37e9, rel=1e-9)
    assert ring[0] == pytest.approx(0.3e-9 + 0.1 / 1.37e9, abs=1e-15)
    assert pll_model.read_run(tmp_path, {**run, **window(0.68e9, 0.9, 1.12, 0)}, 1.8)[0] is None
    assert pll_model.read_run(tmp_path, {**run, **window(2.8e9, 0.9, 1.12, 0)}, 1.8)[0] is None


def test_ring_run_that_ends_early_gives_no_frequency(tmp_path):
    write_ring_run(tmp_path, "ring_b2_k3", 1.37e9, 5e-9)
    assert pll_model.read_run(tmp_path, {"name": "ring_b2_k3", **window(1.4e9, 0.9, 1.12, 0)}, 1.8)[0] is None
    (tmp_path / "ring_b2_k3.dat").write_text("time v(ring_out)\n0 0\n1e-9\n")
    with pytest.raises(ValueError, match="row 3 has 1 fields"):
        pll_model.read_run(tmp_path, {"name": "ring_b2_k3", **window(1.4e9, 0.9, 1.12, 0)}, 1.8)


GRID = numpy.array(pll_model.GRID_V + (1.6,))


def guess(band, vctrl):
    return 1e9 * (1 + vctrl) / (1 + 0.3 * band)


def deck_includes(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")


def fake_runs(monkeypatch, ratios=None, missing=()):
    # every run lands on its guess, and a divide run's fb divides by ratios.get(n, n)
    ratios = ratios or {}
    deck_includes(monkeypatch)
    monkeypatch.setattr(pll_model, "run_decks", lambda jobs, folder: [])

    def read_run(folder, run, vdd):
        if run["name"] in missing:
            return None, numpy.array([]), None
        if "n" not in run:
            return run["f_est"], numpy.array([]), None
        f_hz = run["f_est"]
        t = numpy.linspace(0, 60e-9, 24001)
        ring = numpy.arange(0.3e-9, 60e-9, 1 / f_hz)
        fb = square(t, f_hz / ratios.get(run["n"], run["n"]), ramp=0.02, delay=2e-9)
        return f_hz, ring, {"time": t, "v(fb)": fb}
    monkeypatch.setattr(pll_model, "read_run", read_run)


def write_pole(folder, p_hz, n_hz):
    frequency = numpy.geomspace(1e6, 1e10, 81)
    columns = {"frequency": frequency, "pole_p": 0.22 / numpy.abs(1 + 1j * frequency / p_hz),
               "pole_n": 0.25 / numpy.abs(1 + 1j * frequency / n_hz)}
    write_wrdata(folder / "pole.dat", columns)
    return columns


@pytest.mark.parametrize("p_hz, n_hz, slower", [(150e6, 300e6, "pole_p"), (300e6, 150e6, "pole_n")])
def test_oscillator_table_miscounts_and_slower_pole(monkeypatch, tmp_path, p_hz, n_hz, slower):
    fake_runs(monkeypatch, ratios={12: 11})
    columns = write_pole(tmp_path, p_hz, n_hz)
    table, errors, pole = pll_model.oscillator_measurements(tmp_path, 1.8, GRID, guess, 0.9, 1.12)
    assert table.shape == (8, GRID.size)
    assert table[3, 2] == pytest.approx(guess(3, GRID[2]))
    assert table[0, -1] == pytest.approx(guess(0, GRID[-1]))
    assert errors == 1
    assert pole["magnitude"] == pytest.approx(columns[slower].tolist())


def test_oscillator_run_out_of_every_window_fails(monkeypatch, tmp_path):
    fake_runs(monkeypatch, missing=("ring_b3_k2",))
    write_pole(tmp_path, 150e6, 300e6)
    with pytest.raises(BenchError, match="out of every window for ring_b3_k2$"):
        pll_model.oscillator_measurements(tmp_path, 1.8, GRID, guess, 0.9, 1.12)


def committed_set(grid, scale):
    values = {"vco_points": len(grid)}
    for k, vctrl in enumerate(grid):
        values[f"vco_v_{k}"] = float(vctrl)
        for band in range(8):
            values[f"vco_f_{band}_{k}"] = scale * guess(band, vctrl)
    return values


# N = 16 searches for 1.2 GHz at vmid = 0.9 V. The guesses put band 2 at 1.1875 GHz and band 1 at
# 1.4615 GHz, so band 2 is picked; with band 2 at 1.13 and band 1 at 1.21 GHz the search moves to band 1
@pytest.mark.parametrize("mid_hz, picked", [({}, 2), ({2: 1.13e9, 1: 1.21e9}, 1), ({1: 1.3e9, 2: 1.25e9}, 2)])
def test_searched_table_measures_the_picked_band(monkeypatch, tmp_path, mid_hz, picked):
    fake_runs(monkeypatch)
    names = []
    real = pll_model.read_run

    def read_run(folder, run, vdd):
        names.append(run["name"])
        if run["name"].startswith("mid_b") and run["band"] in mid_hz:
            return mid_hz[run["band"]], numpy.array([]), None
        return real(folder, run, vdd)
    monkeypatch.setattr(pll_model, "read_run", read_run)
    write_pole(tmp_path, 150e6, 300e6)
    committed_grid = numpy.array(pll_model.GRID_V + (1.5,))
    table, band, pole = pll_model.searched_table(tmp_path, 1.8, GRID, guess, 0.9, 1.12, 0.9,
                                                 committed_set(committed_grid, 0.5))
    assert band == picked
    assert sorted(names) == sorted([f"mid_b{b}" for b in range(8)] + [f"ring_b{picked}_k{k}" for k in range(6)])
    assert table[picked] == pytest.approx([guess(picked, v) for v in GRID])
    other = (picked + 3) % 8
    assert table[other, 2] == pytest.approx(0.5 * guess(other, GRID[2]))
    # the committed top point lies at 1.5 V, so the fresh grid's 1.6 V holds its value
    assert table[other, -1] == pytest.approx(0.5 * guess(other, 1.5))
    assert pole["magnitude"][0] == pytest.approx(0.22, rel=1e-3)


def test_searched_table_needs_the_committed_set_and_every_run(monkeypatch, tmp_path):
    fake_runs(monkeypatch)
    write_pole(tmp_path, 150e6, 300e6)
    with pytest.raises(BenchError, match="no committed parameter set"):
        pll_model.searched_table(tmp_path, 1.8, GRID, guess, 0.9, 1.12, 0.9, None)
    fake_runs(monkeypatch, missing=("mid_b5",))
    with pytest.raises(BenchError, match="out of every window for mid_b5$"):
        pll_model.searched_table(tmp_path, 1.8, GRID, guess, 0.9, 1.12, 0.9, committed_set(GRID, 1.0))


def write_support_files(folder, tau=0.2e-6):
    frequency = numpy.geomspace(1e3, 1e10, 141)
    s = 2j * math.pi * frequency
    admittance = s * 0.45e-12 + 1 / (7.9e3 + 1 / (s * 29.5e-12))
    write_wrdata(folder / "filter_ac.dat", {"frequency": frequency, "y_real": admittance.real,
                                            "y_imag": admittance.imag})
    v = numpy.round(numpy.arange(0, 1.615, 0.01), 6)
    write_wrdata(folder / "itune_dc.dat", {"v-sweep": v, "itune_a": 10e-6 + 40e-6 * v})
    t = numpy.arange(3001) * 1e-9
    release = pll_model.BIAS_STEP_S + 50e-12
    start = numpy.where(t > release, 40e-6 * (1 - numpy.exp(-(t - release) / tau)), 0.0)
    write_wrdata(folder / "bias_start.dat", {"time": t, "start_a": start})


def test_support_figures(tmp_path):
    write_support_files(tmp_path)
    admittance, itune, bias_start = pll_model.support_measurements(tmp_path, GRID)
    assert itune == pytest.approx((10e-6 + 40e-6 * GRID).tolist(), rel=1e-9)
    assert bias_start == pytest.approx(0.2e-6 * math.log(20), rel=1e-3)
    assert admittance["imag"][0] == pytest.approx(2 * math.pi * 1e3 * (0.45e-12 + 29.5e-12), rel=1e-4)


@pytest.mark.parametrize("change, error", [
    ("no file", ValueError),
    ("no column", KeyError),
    ("garbled", ValueError),
])
def test_support_figures_missing_or_garbled(tmp_path, change, error):
    write_support_files(tmp_path)
    path = tmp_path / "itune_dc.dat"
    if change == "no file":
        path.unlink()
    elif change == "no column":
        path.write_text(path.read_text().replace("itune_a", "itune_b"))
    else:
        path.write_text(path.read_text().replace("1.000000000000e-05", "1.0000O0000000e-05", 1))
    with pytest.raises(error):
        pll_model.support_measurements(tmp_path, GRID)


class FakeLoop:
    @staticmethod
    def natural(values, n):
        return 0.8, 2.5 / (0.8 * 0.4e-6)

    @staticmethod
    def search_band(values, n):
        return 3


class FakeSteps:
    # the ring approaches 1200 MHz from 30 MHz away with a 0.4 us time constant after release
    def __init__(self, sign, edges=True):
        self.sign, self.edges, self.calls = sign, edges, []

    def step_response(self, params_path, band, vctrl, ref_delay, release, stop, n, folder):
        self.calls.append((band, vctrl, ref_delay))
        if not self.edges:
            return {"fb_edges": [release / 2]}
        t = numpy.arange(release, stop, 50e-12)
        elapsed = t - release
        cycles = 16 * 75e6 * elapsed + self.sign * 30e6 * 0.4e-6 * (1 - numpy.exp(-elapsed / 0.4e-6))
        return {"fb_edges": list(numpy.interp(numpy.arange(n, cycles[-1], n), cycles, t))}


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_ratio_of_an_exponential_approach(sign):
    # predicted ln(30 / 1.2) / (zeta omega_n) is ln(25) 0.16 us; settling ln(25) 0.4 us from release, less
    # the first feedback period, so the ratio is 2.5 within a percent
    steps = FakeSteps(sign)
    values = {"vmid_v": 0.9, "_curves": {3: lambda v: 16 * 75e6 + sign * 30e6}}
    assert pll_model.settle_ratio(steps, "set.txt", values, FakeLoop, "folder") == pytest.approx(2.5, rel=0.02)
    # the searched band at vmid, and the second run's first reference edge on the probe's first fb edge
    probe_first = next(t for t in steps.step_response(3, 3, 0.9, 1.0, pll_model.LOOP_RELEASE_S, 40e-9, 16, "")
                       ["fb_edges"] if t > pll_model.LOOP_RELEASE_S)
    assert steps.calls[0][:2] == (3, 0.9) and steps.calls[1][:2] == (3, 0.9)
    assert steps.calls[1][2] == pytest.approx(probe_first)


def test_settle_ratio_needs_a_feedback_edge():
    values = {"vmid_v": 0.9, "_curves": {3: lambda v: 1.23e9}}
    with pytest.raises(BenchError, match="no feedback edge"):
        pll_model.settle_ratio(FakeSteps(1, edges=False), "set.txt", values, FakeLoop, "folder")


def test_drift_figure_against_the_committed_set(capsys):
    fresh = parameter_set()
    fresh["vco_f_1_2"] *= 0.96
    committed = pll_model.ROOT / "model" / "params" / "tt.txt"
    assert pll_model.model_figures(fresh, committed, parameter_set()) == {"fit_drift_pct": pytest.approx(4)}
    assert "vco_f_1_2" in capsys.readouterr().err
    with pytest.raises(BenchError, match="no committed parameter set"):
        pll_model.model_figures(fresh, committed, None)


def test_environment_of_the_bench(monkeypatch, tmp_path):
    settings = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice",
                "SIGNOFF_VDD": "1.62", "SIGNOFF_CORNER": "ss", "SIGNOFF_TEMP": "125"}
    for name, value in settings.items():
        monkeypatch.setenv(name, value)
    assert pll_model.environment() == {"folder": tmp_path, "vdd": 1.62, "corner": "ss", "temp": 125.0}
    monkeypatch.setenv("SIGNOFF_VDD", "1.62V")
    with pytest.raises(ValueError):
        pll_model.environment()
    monkeypatch.delenv("SIGNOFF_TEMP")
    with pytest.raises(BenchError, match="SIGNOFF_TEMP not set"):
        pll_model.environment()
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "absent"))
    with pytest.raises(BenchError, match="not a folder"):
        pll_model.environment()


def pulses(t, rises, width):
    # 50 ps ramps centred on each rise and fall, crossing mid-level exactly where t holds every corner
    corners = [(edge + offset, level) for edge in rises for offset, level in
               ((-25e-12, 0.0), (25e-12, 1.8), (width - 25e-12, 1.8), (width + 25e-12, 0.0))]
    times, levels = zip(*corners)
    return numpy.interp(t, times, levels, left=0.0, right=0.0)


def corners_of(rises, width):
    return [edge + offset for edge in rises for offset in (-25e-12, 25e-12, width - 25e-12, width + 25e-12)]


FIRST_FB = 7.3e-9
PERIOD = 1 / 75e6


def loop_errors(count):
    return -1.48e-9 * numpy.exp(-numpy.arange(count) / 9) + 12e-12 * numpy.cos(numpy.arange(count))


def fake_loop_runs(monkeypatch, decks):
    deck_includes(monkeypatch)
    monkeypatch.setattr(pll_model, "operating_point", lambda path, band: (0.85, 1.5e9))

    def run_deck(text, folder, name):
        decks[name] = text
        stop = 40e-9 if name == "loop_start" else pll_model.LOOP_STOP_S
        ref_delay = FIRST_FB + pll_model.PHASE_OFFSET_S
        ref = ref_delay + numpy.arange(int((stop - ref_delay) / PERIOD) + 1) * PERIOD
        fb = (ref + loop_errors(ref.size)) if name == "loop" else numpy.array([FIRST_FB, FIRST_FB + PERIOD])
        mon = 0.4e-9 + numpy.arange(int(stop * 75e6)) * PERIOD
        t = numpy.unique(numpy.concatenate([numpy.linspace(0, stop, int(stop / 0.1e-9) + 1),
                                            corners_of(ref, PERIOD / 2), corners_of(fb, PERIOD / 2),
                                            corners_of(mon, PERIOD / 2)]))
        t = t[(t >= 0) & (t <= stop)]
        write_wrdata(folder / f"{name}.dat", {
            "time": t, "v(xpll.ref)": pulses(t, ref, PERIOD / 2), "v(fb)": pulses(t, fb, PERIOD / 2),
            "v(vctrl)": 0.85 + 1e-3 * numpy.sin(2 * math.pi * 75e6 * t),
            "v(mon)": pulses(t, mon, PERIOD / 2), "i(vdd)": numpy.full(t.size, -2e-3)})
        return ""
    monkeypatch.setattr(pll_model, "run_deck", run_deck)


def test_loop_figures_from_known_edges(monkeypatch, tmp_path):
    decks = {}
    fake_loop_runs(monkeypatch, decks)
    results, preset = pll_model.transistor_loop({"folder": tmp_path, "vdd": 1.8}, 2)
    errors = loop_errors(preset["errors"].size)
    assert preset["ref_delay"] == pytest.approx(FIRST_FB + 1.5e-9, abs=1e-15)
    assert f"{FIRST_FB + 1.5e-9:.6g}" in decks["loop"]
    assert preset["errors"] == pytest.approx(errors, abs=1e-15)
    assert results["initial_phase_ps"] == pytest.approx(1480 - 12, abs=1e-3)
    assert results["final_phase_ps"] == pytest.approx(1e12 * numpy.abs(errors[-20:]).max(), abs=1e-3)
    assert results["phase_drift_ps"] == pytest.approx(1e12 * abs(errors[-1] - errors[-20]), abs=1e-3)
    assert results["power_mw"] == pytest.approx(3.6, rel=1e-9)
    assert results["vctrl_ripple_mv"] == pytest.approx(1.0, rel=1e-3)
    assert results["spur_dbc"] == pytest.approx(-40, abs=0.01)
    assert results["monitor_count"] == 16
    assert (results["band"], results["vctrl_start_v"]) == (2, pytest.approx(0.87))


def test_loop_run_without_feedback_fails(monkeypatch, tmp_path):
    fake_loop_runs(monkeypatch, {})
    real = pll_model.run_deck

    def stopped(text, folder, name):
        real(text, folder, name)
        path = folder / f"{name}.dat"
        path.write_text(path.read_text().replace("v(fb)", "v(fb_)"))
    monkeypatch.setattr(pll_model, "run_deck", stopped)
    with pytest.raises(KeyError, match="v\\(fb\\)"):
        pll_model.transistor_loop({"folder": tmp_path, "vdd": 1.8}, 2)
    monkeypatch.setattr(pll_model, "run_deck", lambda text, folder, name: write_wrdata(
        folder / f"{name}.dat", {"time": numpy.linspace(0, 40e-9, 401), "v(fb)": numpy.zeros(401)}))
    with pytest.raises(BenchError, match="no feedback edge"):
        pll_model.transistor_loop({"folder": tmp_path, "vdd": 1.8}, 2)


class FakeModel:
    # the model repeats the transistor run's phase errors, with 147 ps more on the sixth edge
    def __init__(self, first_fb):
        self.first_fb = first_fb
        self.calls = []

    def step_response(self, params_path, band, vctrl, ref_delay, release, stop, n, folder):
        self.calls.append(ref_delay)
        if len(self.calls) == 1:
            return {"fb_edges": [release - 1e-9, self.first_fb], "ref_edges": []}
        ref = ref_delay + numpy.arange(int((stop - ref_delay) / PERIOD) + 1) * PERIOD
        errors = loop_errors(ref.size)
        errors[5] += 147e-12
        return {"ref_edges": ref.tolist(), "fb_edges": (ref + errors).tolist()}


def test_model_comparison_from_known_edges(monkeypatch, tmp_path):
    model = FakeModel(pll_model.LOOP_RELEASE_S + 2.2e-9)
    monkeypatch.setattr(pll_model, "required_module", lambda name: model)
    edges = int((pll_model.LOOP_STOP_S - 8.8e-9) / PERIOD)
    ref_edges = 8.8e-9 + numpy.arange(edges) * PERIOD
    preset = {"band": 2, "vctrl_start": 0.87, "ref_edges": ref_edges, "errors": loop_errors(edges)}
    figures = pll_model.model_comparison({"folder": tmp_path}, preset)
    assert model.calls[1] == pytest.approx(model.first_fb - loop_errors(1)[0], abs=1e-15)
    assert figures["model_error_pct"] == pytest.approx(100 * 147 / 1468, rel=1e-6)


def test_model_without_a_feedback_edge_fails(monkeypatch, tmp_path):
    model = FakeModel(pll_model.LOOP_RELEASE_S - 0.5e-9)
    monkeypatch.setattr(pll_model, "required_module", lambda name: model)
    preset = {"band": 2, "vctrl_start": 0.87, "ref_edges": [8.8e-9], "errors": [-1.468e-9]}
    with pytest.raises(BenchError, match="model's divider gave no feedback edge"):
        pll_model.model_comparison({"folder": tmp_path}, preset)


def stored_set(frequencies):
    values = {"vco_points": 2.0}
    for band, f_hz in enumerate(frequencies):
        values[f"vco_f_{band}_0"] = 1e8
        values[f"vco_f_{band}_1"] = f_hz
    return values


def test_set_drift_is_the_largest_band_difference():
    committed = stored_set([1e9] * 8)
    fresh = {band: 1e9 for band in range(8)}
    assert pll_model.set_drift_pct(fresh, committed, 1) == pytest.approx(0.0)
    # 2 % high in band 1 and 3 % low in band 6, in both orders
    fresh[1], fresh[6] = 1.02e9, 0.97e9
    assert pll_model.set_drift_pct(fresh, committed, 1) == pytest.approx(3.0)
    fresh[1], fresh[6] = 0.97e9, 1.02e9
    assert pll_model.set_drift_pct(fresh, committed, 1) == pytest.approx(3.0)
    # the difference is taken over the stored figure, at the asked point only
    assert pll_model.set_drift_pct({band: 1.5e8 for band in range(8)}, committed, 0) == pytest.approx(50.0)


@pytest.mark.parametrize("change, message", [
    ("missing band", "expected"),
    ("garbled entry", "no positive frequency"),
    ("zero fresh", "no positive frequency"),
    ("point outside", "not in the set"),
])
def test_set_drift_rejects_bad_input(change, message):
    committed = stored_set([1e9] * 8)
    fresh = {band: 1e9 for band in range(8)}
    point = 1
    if change == "missing band":
        del fresh[7]
    elif change == "garbled entry":
        committed["vco_f_4_1"] = "1.0e9x"
    elif change == "zero fresh":
        fresh[2] = 0.0
    else:
        point = 2
    with pytest.raises(BenchError, match=message):
        pll_model.set_drift_pct(fresh, committed, point)


def test_loop_deck_without_options_is_the_loop_benchs(monkeypatch):
    deck_includes(monkeypatch)
    stored = (ROOT / "tests" / "cases" / "loop_deck.sp").read_text().replace("$ROOT", str(ROOT))
    assert pll_model.loop_deck(1.8, 3, 0.9123, 7.3e-9, 0.7e-6, "loop") == stored


def test_loop_deck_tone_and_extra_signal(monkeypatch):
    deck_includes(monkeypatch)
    deck = pll_model.loop_deck(1.8, 3, 0.9123, 7.3e-9, 0.7e-6, "tone", tone=(0.01, 10e6), signals=["v(clk_out)"])
    lines = deck.splitlines()
    assert "vdd vdd 0 sin({vdd} 0.01 10000000)" in lines
    assert "vdd vdd 0 {vdd}" not in lines
    assert "save time v(xpll.ref) v(fb) v(vctrl) v(mon) i(vdd) v(clk_out)" in lines
    assert "wrdata tone.dat v(xpll.ref) v(fb) v(vctrl) v(mon) i(vdd) v(clk_out)" in lines
