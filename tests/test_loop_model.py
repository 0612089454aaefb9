import math
from pathlib import Path

import numpy
import pytest
from scipy.linalg import expm

from model import loop
from model import params as parameter_file

CASES = Path(__file__).parent / "cases"
LINES = CASES / "loop_lines.txt"
MID_RAIL = [1600e6, 1320e6, 1100e6, 950e6, 800e6, 700e6, 600e6, 500e6]


def lines(**changes):
    values = parameter_file.read(LINES)
    values.update(changes)
    return loop.load(values)


def second_order(zeta, omega, frequencies):
    s = 2j * math.pi * numpy.asarray(frequencies)
    return (2 * zeta * omega * s + omega ** 2) / (s ** 2 + 2 * zeta * omega * s + omega ** 2)


def test_lock_point_on_a_straight_line():
    point = loop.operating_point(lines(), 16, 2)
    assert point["vctrl"] == pytest.approx(1.8 * (1200 / 1100 - 0.5), abs=1e-7)
    assert point["kv_hz_per_v"] == pytest.approx(1100e6 / 1.8, rel=1e-6)
    itune = (point["vctrl"] + 0.3) / 33600
    assert point["itune_a"] == pytest.approx(itune, rel=1e-5)
    # the smaller of I_UP and I_DN sets the gain
    assert point["icp_a"] == pytest.approx(itune * 1.0, rel=1e-5)
    assert point["fu_hz"] == pytest.approx(itune * 10e3 * 1100e6 / 1.8 / (2 * math.pi * 16), rel=1e-5)


def test_smaller_pump_current_sets_the_gain_in_either_order():
    itune = (1.8 * (1200 / 1100 - 0.5) + 0.3) / 33600
    point = loop.operating_point(lines(pump_up_0=0.97, pump_up_1=0.97), 16, 2)
    assert point["icp_a"] == pytest.approx(itune * 0.97, rel=1e-5)
    assert (point["up_a"], point["dn_a"]) == pytest.approx((itune * 0.97, itune * 1.0), rel=1e-5)
    point = loop.operating_point(lines(pump_dn_0=0.95, pump_dn_1=0.95), 16, 2)
    assert point["icp_a"] == pytest.approx(itune * 0.95, rel=1e-5)


def test_trim_code_scales_the_pump_current():
    base = loop.operating_point(lines(), 16, 2)["icp_a"]
    assert loop.operating_point(lines(), 16, 2, trim=0)["icp_a"] == pytest.approx(0.6 * base, rel=1e-9)
    assert loop.operating_point(lines(), 16, 2, trim=7)["icp_a"] == pytest.approx(1.3 * base, rel=1e-9)


def test_missing_trim_code_fails():
    values = {name: value for name, value in parameter_file.read(LINES).items() if name != "pump_trim_7"}
    with pytest.raises(ValueError):
        loop.operating_point(loop.load(values), 16, 2, trim=7)


def test_band_search_follows_the_count_rule():
    params = lines()
    assert loop.monitor_count(params, 1) == pytest.approx(4 * 1320 / 75)
    # every target lies within a fifth under the slowest band that reaches it, which is kept:
    # 1320 MHz for 1200, though 1100 MHz is nearer
    assert [loop.search_band(params, n) for n in loop.RATIOS] == [6, 4, 3, 2, 1]


def mid_rail_set(frequencies):
    values = parameter_file.read(LINES)
    for band, f_mid in enumerate(frequencies):
        for k, scale in enumerate([0.5, 1.0, 1.5]):
            values[f"vco_f_{band}_{k}"] = f_mid * scale
    return loop.load(values)


def test_band_search_keeps_the_faster_band_within_a_fifth():
    # the third window's code is band 3 at 51.2 counts, within a fifth over the target of 48;
    # band 4 at 46.9 is nearer, but the faster band stays
    params = mid_rail_set([1600e6, 1320e6, 1100e6, 960e6, 880e6, 700e6, 600e6, 500e6])
    assert loop.monitor_count(params, 3) == pytest.approx(51.2)
    assert loop.monitor_count(params, 4) == pytest.approx(46.93333, rel=1e-5)
    assert loop.search_band(params, 12) == 3


def test_band_search_takes_the_neighbour_when_it_is_closer():
    # band 3 counts 58.1, more than a fifth over 48, and band 4 at 46.9 is nearer
    params = mid_rail_set([1600e6, 1320e6, 1150e6, 1090e6, 880e6, 700e6, 600e6, 500e6])
    assert loop.search_band(params, 12) == 4


def test_band_search_keeps_the_faster_band_on_a_tie():
    # 1100 and 700 MHz lie 200 MHz either side of 900
    params = mid_rail_set([1600e6, 1320e6, 1100e6, 700e6, 650e6, 600e6, 550e6, 500e6])
    assert loop.monitor_count(params, 2) - 48 == pytest.approx(48 - loop.monitor_count(params, 3))
    assert loop.search_band(params, 12) == 2


def test_textbook_second_order_loop():
    # negligible ripple capacitor, V-to-I pole and delays, and a loop far below the reference
    params = lines(filter_rz_ohm=100e3, filter_ci_f=1e-19, vco_pole_hz=1e13, pfd_delay_s=0.0,
                   div_delay_s=0.0, pump_up_0=0.01, pump_up_1=0.01, pump_dn_0=0.01, pump_dn_1=0.01)
    vctrl = 1.8 * (1200 / 1100 - 0.5)
    omega = math.sqrt(0.01 * (vctrl + 0.3) / 33600 * 1100e6 / 1.8 / 16 / 30e-12)
    zeta = 100e3 * 30e-12 * omega / 2
    model = loop.Loop(params, 16, 2)
    assert model.natural() == pytest.approx((zeta, omega), rel=1e-4)

    core = 1 + 2 * zeta ** 2
    bandwidth = omega * math.sqrt(core + math.sqrt(core ** 2 + 1)) / (2 * math.pi)
    x = (math.sqrt(1 + 8 * zeta ** 2) - 1) / (4 * zeta ** 2)
    peak = (1 + 4 * zeta ** 2 * x) / ((1 - x) ** 2 + 4 * zeta ** 2 * x)
    measured_bw, measured_peak = model.bandwidth_peaking()
    assert measured_bw == pytest.approx(bandwidth, rel=0.01)
    assert measured_peak == pytest.approx(10 * math.log10(peak), abs=0.03)

    frequencies = numpy.geomspace(1e4, 1e6, 7)
    expected = second_order(zeta, omega, frequencies)
    assert numpy.abs(loop.response(params, 16, 2, frequencies)) == pytest.approx(numpy.abs(expected), rel=0.01)


def test_sampled_gain_equals_the_sum_over_images():
    model = loop.Loop(lines(), 16, 2)
    frequencies = numpy.array([2e5, 3e6, 30e6])
    images = numpy.arange(-40000, 40001) / model.period
    direct = [numpy.sum(model.open_loop(f + images) * numpy.exp(-2j * math.pi * (f + images) * model.delay))
              for f in frequencies]
    assert model.sampled(frequencies) == pytest.approx(numpy.array(direct), rel=1e-6)


def simulate_tone(model, f_mod, side, periods=6000, records=8):
    # the linear loop stepped from event to event: the output phase is sampled before each
    # reference edge, the pump charge lands after it, and the output is recorded evenly
    point, period = model.point, model.period
    cz_ci = 1 / model.pole_filter / model.tau_zero
    ci = 30e-12 * cz_ci / (1 - cz_ci)
    cz, rz = 30e-12, model.tau_zero / 30e-12
    kv_time = point["kv_hz_per_v"] / (point["n"] / period)
    states = numpy.array([
        [-1 / (rz * ci), 1 / (rz * ci), 0, 0],
        [1 / (rz * cz), -1 / (rz * cz), 0, 0],
        [model.pole_vtoi, 0, -model.pole_vtoi, 0],
        [0, 0, kv_time, 0]])
    divider_delay = model.delay - model.pump_delay
    events = sorted([(-divider_delay, "sample"), (model.pump_delay, "pump")]
                    + [(index * period / records, "record") for index in range(records)])
    steps = {}
    omega = 2 * math.pi * f_mod
    added = (lambda t: math.sin(omega * t)) if side == "oscillator" else (lambda t: 0.0)
    reference = (lambda t: math.sin(omega * t)) if side == "reference" else (lambda t: 0.0)
    state, now, error = numpy.zeros(4), events[0][0], 0.0
    samples, times = [], []
    for k in range(1, periods + 1):
        for offset, kind in events:
            t = k * period + offset
            gap = round((t - now) / period * 1e9)
            if gap not in steps:
                steps[gap] = expm(states * (t - now))
            state, now = steps[gap] @ state, t
            if kind == "sample":
                error = reference(k * period) - state[3] - added(t)
            elif kind == "pump":
                state[0] += point["icp_a"] * error / ci
            elif k > periods // 2:
                times.append(t)
                samples.append(state[3] + added(t))
    times, samples = numpy.array(times), numpy.array(samples)
    basis = numpy.column_stack([numpy.sin(omega * times), numpy.cos(omega * times)])
    amplitude = numpy.linalg.lstsq(basis, samples, rcond=None)[0]
    return math.hypot(*amplitude)


def test_transfers_agree_with_an_edge_by_edge_simulation():
    model = loop.Loop(lines(filter_ci_f=1.2e-12, vco_pole_hz=60e6), 16, 2)
    for f_mod in (loop.F_REF / 60, loop.F_REF / 20, loop.F_REF / 12):
        assert simulate_tone(model, f_mod, "reference") == pytest.approx(
            abs(model.reference_transfer(f_mod)), rel=2e-3)
        assert simulate_tone(model, f_mod, "oscillator") == pytest.approx(
            abs(model.oscillator_transfer(f_mod)), rel=2e-3)


def test_sampling_raises_peaking_over_the_continuous_loop():
    model = loop.Loop(lines(), 16, 2)
    bandwidth, peaking = model.bandwidth_peaking()
    grid = numpy.geomspace(1e4, 37.5e6, 20000)
    gain = model.open_loop(grid)
    continuous = numpy.abs(gain / (1 + gain))
    assert peaking > 20 * math.log10(continuous.max()) - 0.5
    assert 3e6 < bandwidth < 6e6


def test_factor_of_two_in_pump_current_or_gain_moves_the_bandwidth():
    base, _ = loop.bandwidth_peaking(lines(), 16)
    pump, _ = loop.bandwidth_peaking(lines(pump_dn_0=2.0, pump_dn_1=2.0, pump_up_0=2.04, pump_up_1=2.04), 16)
    values = parameter_file.read(LINES)
    for band in range(8):
        for k in range(3):
            values[f"vco_v_{k}"] = 0.45 * k
    gain, _ = loop.bandwidth_peaking(loop.load(dict(values, vmid_v=0.45)), 16)
    assert 1.45 < pump / base < 2.3
    assert 1.45 < gain / base < 2.3


def test_oscillator_transfer_is_a_high_pass():
    model = loop.Loop(lines(), 16, 2)
    low, high = numpy.abs(model.oscillator_transfer([1e3, 30e6]))
    assert low < 1e-4
    assert high == pytest.approx(1, abs=0.1)


def test_worst_picks_in_both_orders():
    near_high = {"bw_hz": 5.5e6, "peaking_db": 1.8}
    near_low = {"bw_hz": 3.0e6, "peaking_db": 1.0}
    assert loop.worst([near_high, near_low]) == (5.5e6, 1.8)
    assert loop.worst([near_low, near_high]) == (5.5e6, 1.8)
    low = {"bw_hz": 2.6e6, "peaking_db": 0.5}
    high = {"bw_hz": 4.0e6, "peaking_db": 1.2}
    assert loop.worst([low, high]) == (2.6e6, 1.2)
    assert loop.worst([high, low]) == (2.6e6, 1.2)
    with pytest.raises(ValueError):
        loop.worst([])


def test_worst_over_ratios_covers_every_ratio():
    rows = loop.sweep(lines())
    assert [row["n"] for row in rows] == list(loop.RATIOS)
    assert loop.bandwidth_peaking(lines()) == loop.worst(rows)


def test_bad_parameter_files_fail():
    with pytest.raises(ValueError, match="filter_ci_f"):
        loop.load(CASES / "loop_missing.txt")
    with pytest.raises(ValueError, match="expected 'name value'"):
        loop.load(CASES / "loop_garbled.txt")
    with pytest.raises(ValueError, match="vco_f_2_1"):
        loop.load(CASES / "loop_text.txt")
    with pytest.raises(FileNotFoundError):
        loop.load(CASES / "loop_absent.txt")
    with pytest.raises(ValueError, match="ascending"):
        lines(vco_v_2=0.5)
    with pytest.raises(ValueError, match="N = 9"):
        loop.search_band(lines(), 9)
    with pytest.raises(ValueError, match="does not reach"):
        loop.operating_point(lines(), 16, 7)
    with pytest.raises(ValueError, match="filter_rz_ohm is not a number"):
        lines(filter_rz_ohm="10k")
    with pytest.raises(ValueError, match="lacks table entry 'pump_dn_1'"):
        loop.load({name: value for name, value in parameter_file.read(LINES).items() if name != "pump_dn_1"})


def test_search_from_counts_and_frequencies():
    # 1.2 GHz over 64 reference cycles prescaled by 16 is 64 counts, N = 16's target
    assert loop.count_from_frequency(1.2e9) == pytest.approx(64)
    assert loop.count_from_frequency(600e6) == pytest.approx(32)
    faster = {0: 90, 1: 70, 2: 65, 3: 55, 4: 50, 5: 40, 6: 35, 7: 30}
    assert loop.search(faster.get, 16) == 2
    # within a fifth over the target the faster band stays, however near the slower one
    assert loop.search({**faster, 3: 63.5}.get, 16) == 2
    # at N = 10 (40 counts) the boundary is 48: at 48 band 2 stays, at 49 band 3 at 39 is nearer
    tens = {0: 90, 1: 70, 2: 48, 3: 39, 4: 30, 5: 25, 6: 20, 7: 15}
    assert loop.search(tens.get, 10) == 2
    assert loop.search({**tens, 2: 49}.get, 10) == 3
    # beyond the fifth the slower band wins only when strictly closer
    beyond = {0: 90, 1: 85, 2: 78, 3: 55, 4: 50, 5: 40, 6: 35, 7: 30}
    assert loop.search(beyond.get, 16) == 3
    assert loop.search({**beyond, 3: 50}.get, 16) == 2
    assert loop.search(lambda band: 100, 16) == 7
    assert loop.search(lambda band: 10, 8) == 0
    with pytest.raises(ValueError, match="N = 9"):
        loop.search(faster.get, 9)
