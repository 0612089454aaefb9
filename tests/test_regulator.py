import numpy
import pytest

from measure import regulator
from signals import run_post, square, write_wrdata

FREQUENCY = numpy.logspace(3, 9, 241)
VDD = 1.8
BAND = 0.01
VREF = 1.224
LOADED = 1.44
COLD = 1.40
REFERENCE = 75e6

# the long run's events at the middle of the bench's ramps
RISE_S = 20.5e-9
DOWN_S = 3.005e-6
UP_S = 4.005e-6
STOP_S = 5.505e-6
RESTART_S = 7.505e-6
ENABLE = ((0, 0), (20e-9, 0), (21e-9, VDD))
LOAD_SET = ((0, 3), (3e-6, 3), (3.01e-6, 0.15), (4e-6, 0.15), (4.01e-6, 3))
CLOCK_ON = ((0, 1), (5.5e-6, 1), (5.51e-6, 0), (7.5e-6, 0), (7.51e-6, 1))

# the long run's known answers
LIGHT_SHIFT = 2e-3
KICK_HOLD = 4e-9
PUMP_TONE = 20e-6
BOOST = 3.38
BOOST_RIPPLE = 1e-3
BOOST_FLOOR = 2.2
GATE_MAX = 3.1
SAG = 30e-3
RECOVERY_TAU = 100e-9
POINTS = {"0.15": (LOADED + LIGHT_SHIFT, 450e-6), "3": (LOADED, 470e-6)}

# the bench's two ends of the ring's load: ring frequency, mean current in ma, run length
LIGHT_RING = (120e6, 0.15, 90e-9)
HEAVY_RING = (3.1e9, 2.7, 8e-9)


def injection_runs(loop, source=2e4, admittance=None):
    # a driver h behind source impedance z into a load admittance y, with t = -h / (1 + z y)
    s = 2j * numpy.pi * FREQUENCY
    y = 30e-15 * s if admittance is None else admittance
    h = -loop * (1 + source * y)
    d1 = (h - source * y) / (h - 1 - source * y)
    l1 = d1 - 1
    i1 = y * l1
    l2 = -source / (h - 1 - source * y)
    d2 = l2
    i2 = y * l2 - 1
    return (d1, l1, i1), (d2, l2, i2)


def two_pole(gain, first, second):
    s = 2j * numpy.pi * FREQUENCY
    return gain / ((1 + s / (2 * numpy.pi * first)) * (1 + s / (2 * numpy.pi * second)))


def expected_margin(gain, first, second):
    magnitude = numpy.abs(two_pole(gain, first, second))
    dense = numpy.logspace(3, 9, 200001)
    s = 2j * numpy.pi * dense
    loop = gain / ((1 + s / (2 * numpy.pi * first)) * (1 + s / (2 * numpy.pi * second)))
    k = numpy.flatnonzero(numpy.abs(loop) <= 1)[0]
    assert magnitude[0] > 1
    return 180 + numpy.degrees(numpy.angle(loop[k])), dense[k]


def test_phase_margin_of_a_two_pole_loop():
    loop = two_pole(1e3, 1e4, 30e6)
    margin, crossing = regulator.phase_margin(FREQUENCY, regulator.loop_gain(*injection_runs(loop)))
    expected, expected_crossing = expected_margin(1e3, 1e4, 30e6)
    assert margin == pytest.approx(expected, abs=0.5)
    assert crossing == pytest.approx(expected_crossing, rel=0.02)
    assert 65 < margin < 80


def test_phase_margin_survives_a_loaded_break():
    # a load admittance comparable with the source keeps the answer of the double injection
    s = 2j * numpy.pi * FREQUENCY
    loop = two_pole(1e3, 1e4, 30e6)
    runs = injection_runs(loop, source=2e5, admittance=1e-5 + 1e-12 * s)
    margin, _ = regulator.phase_margin(FREQUENCY, regulator.loop_gain(*runs))
    assert margin == pytest.approx(expected_margin(1e3, 1e4, 30e6)[0], abs=0.5)


def test_positive_feedback_fails():
    loop = -two_pole(1e3, 1e4, 30e6)
    with pytest.raises(ValueError, match="not negative"):
        regulator.phase_margin(FREQUENCY, regulator.loop_gain(*injection_runs(loop)))


def test_loop_under_unity_fails():
    loop = two_pole(0.5, 1e4, 30e6)
    with pytest.raises(ValueError, match="under unity"):
        regulator.phase_margin(FREQUENCY, regulator.loop_gain(*injection_runs(loop)))


def rejection_curve(dc_db, corner):
    s = 1j * FREQUENCY / corner
    return numpy.abs(10 ** (-dc_db / 20) * (1 + s) / (1 + s / 10))


def test_rejection_points():
    figures = regulator.rejection_figures(FREQUENCY, rejection_curve(40, 1e6))
    assert figures["dc"] == pytest.approx(40, abs=0.01)
    assert figures["1mhz"] == pytest.approx(40 - 20 * numpy.log10(abs((1 + 1j) / (1 + 0.1j))),
                                            abs=0.05)
    assert figures["10mhz"] == pytest.approx(40 - 20 * numpy.log10(abs((1 + 10j) / (1 + 1j))),
                                             abs=0.05)
    assert figures["band"] == pytest.approx(figures["10mhz"], abs=0.05)


def test_rejection_band_sees_a_dip_between_points():
    gain = rejection_curve(40, 1e6)
    dip = (FREQUENCY > 2.5e6) & (FREQUENCY < 3.5e6)
    gain[dip] = 10 ** (-15 / 20)
    figures = regulator.rejection_figures(FREQUENCY, gain)
    assert figures["band"] == pytest.approx(15, abs=0.01)


def test_rejection_needs_a_positive_gain_and_the_points():
    with pytest.raises(ValueError):
        regulator.rejection_figures(FREQUENCY, -rejection_curve(40, 1e6))
    with pytest.raises(ValueError, match="misses"):
        regulator.rejection_figures(FREQUENCY[:60], rejection_curve(40, 1e6)[:60])


def test_operating_point_checks_the_ratio_and_current():
    point = {"vdd": VDD, "v(vreg)": LOADED, "v(vref)": VREF, "i(vsup)": -3.47e-3,
             "iload": 3e-3, "v(vboost)": 3.26}
    vreg, own = regulator.operating_figures(point, 3e-3)
    assert vreg == LOADED
    assert own == pytest.approx(470e-6)
    assert regulator.operating_figures({**point, "i(vsup)": -0.62e-3}, 0.15e-3)[1] == \
        pytest.approx(470e-6)
    with pytest.raises(ValueError, match="not"):
        regulator.operating_figures({**point, "v(vreg)": 1.6}, 3e-3)
    with pytest.raises(ValueError, match="not"):
        regulator.operating_figures({**point, "v(vreg)": 1.2}, 3e-3)
    with pytest.raises(ValueError, match="draws"):
        regulator.operating_figures({**point, "i(vsup)": -2.9e-3}, 3e-3)


def pwl(t, *corners):
    times, values = zip(*corners)
    return numpy.interp(t, times, values)


def settling(t, start, size, tau, hold=0.0):
    # size from start, held for hold, then decaying with tau; nothing before start
    decay = numpy.exp(-numpy.maximum(t - start - hold, 0) / tau)
    return numpy.where(t >= start, size * decay, 0.0)


def start_trace(t, level, tau):
    return numpy.where(t >= RISE_S, level, 0.0) - settling(t, RISE_S, level, tau)


def cold_run(tau, level=COLD):
    t = numpy.arange(4001) * 1e-9
    return {"time": t, "v(en)": pwl(t, *ENABLE), "v(vreg)": start_trace(t, level, tau),
            "v(vboost)": BOOST - settling(t, 0, BOOST - VDD, 200e-9)}


def start_of(run, loaded=COLD, end=None):
    end = run["time"][-1] if end is None else end
    return regulator.start_time(run["time"], run["v(en)"], run["v(vreg)"], loaded, VDD, BAND,
                                end)


@pytest.mark.parametrize("tau", [80e-9, 250e-9])
def test_start_time_from_en_to_the_loaded_point(tau):
    assert start_of(cold_run(tau)) == pytest.approx(tau * numpy.log(1 / BAND), abs=1.5e-9)


def test_start_that_never_settles_fails():
    with pytest.raises(ValueError, match="not within"):
        start_of(cold_run(100e-9, level=0.97 * COLD))
    with pytest.raises(ValueError, match="not within"):
        start_of(cold_run(100e-9), end=300e-9)


def test_start_needs_en_to_rise_once():
    run = cold_run(100e-9)
    twice = {**run, "v(en)": pwl(run["time"], *ENABLE, (1e-6, VDD), (1.001e-6, 0), (2e-6, 0),
                                 (2.001e-6, VDD))}
    with pytest.raises(ValueError, match="rises 2 times"):
        start_of(twice)
    with pytest.raises(ValueError, match="rises 0 times"):
        start_of({**run, "v(en)": numpy.zeros(run["time"].size)})


def test_start_with_en_after_the_end_fails():
    run = cold_run(100e-9)
    late = {**run, "v(en)": pwl(run["time"], (0, 0), (3e-6, 0), (3.001e-6, VDD))}
    with pytest.raises(ValueError):
        start_of(late, end=2e-6)


def long_run(start_tau=100e-9, down=(60e-3, 50e-9), up=(90e-3, 20e-9),
             recovery_tau=RECOVERY_TAU):
    # the kicks hold a few samples, so the first sample of each window sees their peak
    t = numpy.arange(9001) * 1e-9
    clock_on = pwl(t, *CLOCK_ON)
    light = (t >= DOWN_S) & (t < UP_S)
    stopped = (t >= STOP_S) & (t < RESTART_S)
    vreg = (start_trace(t, LOADED, start_tau)
            + numpy.where(light, LIGHT_SHIFT + settling(t, DOWN_S, *down, KICK_HOLD), 0.0)
            - settling(t, UP_S, *up, KICK_HOLD)
            + PUMP_TONE * clock_on * numpy.sin(2 * numpy.pi * REFERENCE * t))

    # the stop: vreg sags over 300 ns and vboost falls at 1 V/us to its floor
    vreg -= numpy.where(stopped, SAG * numpy.minimum((t - STOP_S) / 300e-9, 1), 0.0)
    vreg -= settling(t, RESTART_S, SAG, recovery_tau)
    droop = numpy.where(stopped, numpy.minimum(1e6 * (t - STOP_S), BOOST - BOOST_FLOOR), 0.0)
    droop += settling(t, RESTART_S, BOOST - BOOST_FLOOR, 100e-9)
    vboost = (BOOST - settling(t, 0, BOOST - VDD, 200e-9) - droop
              + BOOST_RIPPLE * clock_on * numpy.sin(4 * numpy.pi * REFERENCE * t))

    gate = pwl(t, (0, 0), (1e-6, 2.7), (UP_S, 2.7), (4.02e-6, GATE_MAX), (4.2e-6, 2.7),
               (9e-6, 2.7))
    return {"time": t, "v(en)": pwl(t, *ENABLE), "v(vreg)": vreg, "v(set)": pwl(t, *LOAD_SET),
            "v(clkon)": clock_on, "v(vboost)": vboost, "v(xldo.gate)": gate}


def kick_settling(kick, tau, final):
    return KICK_HOLD + tau * numpy.log(kick / (BAND * final))


def steps_of(run, loaded=LOADED, **options):
    return regulator.step_figures(run["time"], run["v(en)"], run["v(vreg)"], run["v(set)"],
                                  loaded, VDD, BAND, **options)


STEP_CASES = [((60e-3, 50e-9), (90e-3, 20e-9)), ((90e-3, 20e-9), (60e-3, 50e-9))]


def step_answers(start_tau, down, up):
    settle = max(kick_settling(*down, LOADED + LIGHT_SHIFT), kick_settling(*up, LOADED))
    return {"start_ns": (1e9 * start_tau * numpy.log(1 / BAND), 1.5),
            "settle_ns": (1e9 * settle, 1.5),
            "step_peak_mv": (1e3 * max(down[0], up[0]), 0.5)}


def assert_figures(figures, expected):
    for name, (value, tolerance) in expected.items():
        assert figures[name] == pytest.approx(value, abs=tolerance), name


@pytest.mark.parametrize("down, up", STEP_CASES)
def test_step_settling_picks_the_slower_step_in_both_orders(down, up):
    assert_figures(steps_of(long_run(150e-9, down, up)), step_answers(150e-9, down, up))


def test_step_start_is_against_the_loaded_point():
    with pytest.raises(ValueError, match="loaded operating point"):
        steps_of(long_run(), loaded=COLD)


def test_step_windows_end_at_the_end_given():
    # the reference's stop lies past the default end and inside a later one
    run = long_run()
    assert steps_of(run, end=5.5e-6) == steps_of(run)
    with pytest.raises(ValueError, match="moves"):
        steps_of(run, end=8e-6)
    with pytest.raises(ValueError, match="before"):
        steps_of(run, end=3.5e-6)


def test_step_that_never_settles_fails():
    run = long_run()
    t = run["time"]
    ringing = numpy.where(t >= UP_S, 20e-3 * numpy.sin(2 * numpy.pi * 10e6 * (t - UP_S)), 0.0)
    with pytest.raises(ValueError, match="vreg still"):
        steps_of({**run, "v(vreg)": run["v(vreg)"] + ringing})


def pump_window_trace(drift=numpy.zeros_like, other=0.0):
    t = 4.5e-6 + numpy.arange(2001) * 0.5e-9
    tone = PUMP_TONE * numpy.sin(2 * numpy.pi * REFERENCE * t + 0.7)
    return t, LOADED + tone + other * numpy.cos(2 * numpy.pi * 10e6 * t + 0.3) + drift(t)


def tone_of(t, v, start=4.6e-6, stop=5.4e-6):
    return regulator.tone_amplitude(t, v, REFERENCE, start, stop)


def bowl(size):
    # a drift with equal ends and no slope across the pump window
    return lambda t: size * ((t - 5e-6) / 0.4e-6) ** 2


def test_tone_amplitude_beside_an_offset_a_drift_and_another_tone():
    assert tone_of(*pump_window_trace(bowl(0.2e-3), other=100e-6)) == \
        pytest.approx(PUMP_TONE, rel=0.02)


def test_tone_window_under_ten_periods_fails():
    t, v = pump_window_trace()
    assert tone_of(t, v, 5e-6, 5.14e-6) == pytest.approx(PUMP_TONE, rel=0.02)
    with pytest.raises(ValueError, match="ten periods"):
        tone_of(t, v, 5e-6, 5.12e-6)


def test_tone_amplitude_beside_a_steady_drift():
    def ramp(t):
        return -3e-3 * (t - 4.6e-6) / 0.8e-6

    assert tone_of(*pump_window_trace(ramp)) == pytest.approx(PUMP_TONE, rel=0.02)


def test_tone_amplitude_beside_a_larger_bowl():
    assert tone_of(*pump_window_trace(bowl(1e-3))) == pytest.approx(PUMP_TONE, rel=0.02)


def pump_of(run):
    return regulator.pump_figures(run["time"], run["v(vreg)"], run["v(vboost)"], run["v(clkon)"])


PUMP_FIGURES = {
    "vboost_v": (BOOST, 1e-4),
    "vboost_ripple_mv": (2e3 * BOOST_RIPPLE, 0.01),
    "pump_ripple_uv": (1e6 * PUMP_TONE, 0.4),
    "stop_sag_mv": (1e3 * SAG, 0.05),
    "stop_vboost_min_v": (BOOST_FLOOR, 1e-3),
    "stop_recovery_ns": (1e9 * RECOVERY_TAU * numpy.log(SAG / (0.005 * LOADED)), 1.5),
}


def test_pump_figures():
    assert_figures(pump_of(long_run()), PUMP_FIGURES)


def test_pump_without_recovery_fails():
    with pytest.raises(ValueError, match="not come back"):
        pump_of(long_run(recovery_tau=numpy.inf))


def test_pump_with_a_reference_that_never_stops_fails():
    run = long_run()
    with pytest.raises(ValueError, match="stop once"):
        pump_of({**run, "v(clkon)": numpy.ones(run["time"].size)})


def ring_trace(frequency, current_ma, stop, ripple_mv):
    # three edges a ring period, each a sixth of it at twice the mean; vreg sags along the run
    # and carries a sine of ripple_mv peak to peak at the ring frequency
    t = numpy.arange(int(round(120 * stop * frequency)) + 1) / (120 * frequency)
    edge = square(t, 3 * frequency, high=2 * current_ma)
    vreg = (LOADED - 8e-3 * (1 - numpy.exp(-t / stop))
            + 0.5e-3 * ripple_mv * numpy.sin(2 * numpy.pi * frequency * t))
    return t, vreg, edge


@pytest.mark.parametrize("ring, ripple_mv", [(LIGHT_RING, 0.4), (LIGHT_RING, 1.5),
                                             (HEAVY_RING, 0.4), (HEAVY_RING, 1.5)])
def test_ring_figures(ring, ripple_mv):
    frequency, current_ma, stop = ring
    t, vreg, edge = ring_trace(*ring, ripple_mv)
    figures = regulator.ring_figures(t, vreg, edge)
    assert figures["ripple_mv"] == pytest.approx(ripple_mv, rel=0.02)
    assert figures["current_ma"] == pytest.approx(current_ma, rel=0.005)
    assert figures["mhz"] == pytest.approx(frequency / 1e6, rel=0.001)
    assert numpy.ptp(vreg[t >= stop / 2]) > ripple_mv * 1e-3 + 1.5e-3


def test_ring_with_too_few_periods_fails():
    with pytest.raises(ValueError, match="ring periods"):
        regulator.ring_figures(*ring_trace(120e6, 0.15, 50e-9, 0.4))


def test_ring_load_with_no_current_fails():
    t, vreg, edge = ring_trace(*LIGHT_RING, 0.4)
    with pytest.raises(ValueError, match="no current"):
        regulator.ring_figures(t, vreg, numpy.zeros_like(edge))


def write_run(folder, loops, rejections, start_taus=(150e-9, 80e-9), ring_ripples=(0.4, 1.5)):
    for load, loop, rejection in zip(regulator.LOADS, loops, rejections):
        vreg, own = POINTS[load]
        current = 1e-3 * float(load)
        write_wrdata(folder / f"op_{load}.dat",
                     {"vdd": VDD, "v(vreg)": vreg, "v(vref)": VREF, "i(vsup)": -(current + own),
                      "iload": current, "v(vboost)": 3.26})
        for name, run in zip(("v", "i"), injection_runs(loop)):
            columns = {"frequency": FREQUENCY}
            for part, values in zip(("fb", "fbin", "probe"), run):
                columns[f"{part}_re"] = values.real
                columns[f"{part}_im"] = values.imag
            write_wrdata(folder / f"loop_{name}_{load}.dat", columns)
        write_wrdata(folder / f"tone_{load}.dat", {"frequency": FREQUENCY, "vm(vreg)": rejection})

    write_wrdata(folder / "long.dat", long_run(start_taus[0]))
    write_wrdata(folder / "cold.dat", cold_run(start_taus[1]))
    write_wrdata(folder / "op_cold.dat", {"vdd": VDD, "v(vreg)": COLD, "v(vref)": 1.19,
                                          "i(vsup)": -3.45e-3, "v(vboost)": 3.3})
    for end, ring, ripple_mv in zip(("light", "heavy"), (LIGHT_RING, HEAVY_RING), ring_ripples):
        write_wrdata(folder / f"ring_{end}.dat",
                     dict(zip(("time", "v(vreg)", "v(edge)"), ring_trace(*ring, ripple_mv))))


def post(folder):
    return run_post("measure.regulator", folder, "--vdd", "1.8")


def figures_of(folder):
    code, figures, error = post(folder)
    assert code == 0, error
    return figures


WEAK, STRONG = two_pole(1e3, 1e4, 30e6), two_pole(1e3, 1e4, 200e6)
POOR, GOOD = rejection_curve(25, 1e6), rejection_curve(45, 1e6)


@pytest.mark.parametrize("heavy_worse", [False, True])
def test_whole_run_takes_the_worse_in_both_orders(tmp_path, heavy_worse):
    # the light load, then the heavy one, has the weaker loop, the poorer rejection, the larger
    # ring ripple and the slower start (the corner's against the cold one)
    order = slice(None, None, -1 if heavy_worse else 1)
    slow, fast = 250e-9, 80e-9
    write_run(tmp_path, (WEAK, STRONG)[order], (POOR, GOOD)[order], (slow, fast)[order],
              (1.5, 0.4)[order])
    figures = figures_of(tmp_path)

    weak_margin = expected_margin(1e3, 1e4, 30e6)[0]
    strong_margin = expected_margin(1e3, 1e4, 200e6)[0]
    worse, better = ("heavy", "light") if heavy_worse else ("light", "heavy")
    assert figures["phase_margin_deg"] == pytest.approx(weak_margin, abs=0.5)
    assert figures[f"phase_margin_{worse}_deg"] == pytest.approx(weak_margin, abs=0.5)
    assert figures[f"phase_margin_{better}_deg"] == pytest.approx(strong_margin, abs=0.5)
    assert figures["rejection_dc_db"] == pytest.approx(25, abs=0.01)
    assert figures["rejection_db"] == pytest.approx(figures["rejection_band_db"])
    assert figures[f"ring_{worse}_ripple_mv"] == pytest.approx(1.5, rel=0.02)
    assert figures[f"ring_{better}_ripple_mv"] == pytest.approx(0.4, rel=0.02)
    assert figures["ring_ripple_mv"] == pytest.approx(1.5, rel=0.02)

    corner, cold = (fast, slow) if heavy_worse else (slow, fast)
    assert figures["start_ns"] == pytest.approx(1e9 * corner * numpy.log(1 / BAND), abs=1.5)
    assert figures["start_cold_ns"] == pytest.approx(1e9 * cold * numpy.log(1 / BAND), abs=1.5)
    assert figures["start_us"] == pytest.approx(1e6 * slow * numpy.log(1 / BAND), abs=2e-3)


def test_whole_run_figures(tmp_path):
    write_run(tmp_path, (WEAK, WEAK), (POOR, POOR))
    figures = figures_of(tmp_path)
    expected = step_answers(150e-9, *STEP_CASES[0])
    expected.update(PUMP_FIGURES)
    expected.update({
        "vreg_v": (LOADED, 1e-6),
        "vreg_light_v": (LOADED + LIGHT_SHIFT, 1e-6),
        "load_regulation_mv": (1e3 * LIGHT_SHIFT, 1e-3),
        "own_light_ua": (450, 0.01),
        "own_heavy_ua": (470, 0.01),
        "gate_max_v": (GATE_MAX, 1e-6),
        "ring_light_mhz": (120, 0.1),
        "ring_heavy_mhz": (3100, 1),
        "ring_light_current_ma": (0.15, 1e-3),
        "ring_heavy_current_ma": (2.7, 0.01),
    })
    assert_figures(figures, expected)


def drop_field(path):
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].rsplit(None, 1)[0]
    path.write_text("\n".join(lines) + "\n")


def nonsense(path):
    header, row = path.read_text().splitlines()
    path.write_text(f"{header}\n{row.rsplit(None, 1)[0]} nonsense\n")


def missing(path):
    path.unlink()


def renamed(old, new):
    def spoil(path):
        path.write_text(path.read_text().replace(old, new, 1))
    return spoil


@pytest.mark.parametrize("name, spoil", [
    ("op_cold.dat", missing),
    ("cold.dat", missing),
    ("long.dat", missing),
    ("ring_heavy.dat", missing),
    ("loop_i_3.dat", missing),
    ("op_0.15.dat", nonsense),
    ("op_cold.dat", nonsense),
    ("long.dat", drop_field),
    ("ring_light.dat", drop_field),
    ("long.dat", renamed("v(clkon)", "v(clock)")),
    ("cold.dat", renamed("v(en)", "v(enable)")),
    ("ring_heavy.dat", renamed("v(edge)", "v(ring)")),
])
def test_whole_run_with_a_file_missing_or_garbled_fails(tmp_path, name, spoil):
    write_run(tmp_path, (WEAK, WEAK), (POOR, POOR))
    spoil(tmp_path / name)
    code, figures, error = post(tmp_path)
    assert code != 0 and figures == {}
    assert error.startswith("measure.regulator: ") and name in error


def test_whole_run_with_a_column_missing_from_an_operating_point_fails(tmp_path):
    write_run(tmp_path, (WEAK, WEAK), (POOR, POOR))
    renamed("v(vreg)", "v(out)")(tmp_path / "op_cold.dat")
    code, figures, error = post(tmp_path)
    assert code != 0 and figures == {}
    assert error.startswith("measure.regulator: ") and "op_cold.dat" in error
