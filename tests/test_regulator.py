import subprocess
import sys

import numpy
import pytest

from measure import regulator

FREQUENCY = numpy.logspace(3, 9, 241)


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


def test_dropout():
    supply = numpy.arange(1.2, 1.8001, 0.005)
    vreg = numpy.minimum(1.4, supply - 0.2)
    assert regulator.dropout(supply, vreg, 1.8, 0.01) == pytest.approx(0.2, abs=1e-6)
    assert regulator.dropout(supply, numpy.minimum(1.4, supply - 0.1), 1.8, 0.01) == \
        pytest.approx(0.1, abs=1e-6)


def test_dropout_never_reached_fails():
    supply = numpy.arange(1.6, 1.8001, 0.005)
    with pytest.raises(ValueError, match="never falls"):
        regulator.dropout(supply, numpy.full(supply.size, 1.4), 1.8, 0.01)


def step_trace(start_tau, down_tau, up_tau):
    t = numpy.arange(0, 4.5e-6, 1e-9)
    enable = numpy.where(t >= 20e-9, 1.8, 0.0)
    load = numpy.where((t >= 2.5e-6) & (t < 3.5e-6), 0.6, 9.0)
    vreg = numpy.where(t < 20e-9, 0.0, 1.38 * (1 - numpy.exp(-(t - 20e-9) / start_tau)))
    after_down = t >= 2.5e-6
    vreg[after_down] += 0.1 * numpy.exp(-(t[after_down] - 2.5e-6) / down_tau)
    after_up = t >= 3.5e-6
    vreg[after_up] -= 0.2 * numpy.exp(-(t[after_up] - 3.5e-6) / up_tau)
    return t, enable, vreg, load


def test_step_settling_picks_the_slower_step_in_both_orders():
    band = 0.01
    for down_tau, up_tau in ((50e-9, 20e-9), (20e-9, 50e-9)):
        figures = regulator.step_figures(*step_trace(100e-9, down_tau, up_tau), 1.8, band)
        expected_down = down_tau * numpy.log(0.1 / (band * 1.38))
        expected_up = up_tau * numpy.log(0.2 / (band * 1.38))
        assert figures["settle_ns"] == pytest.approx(1e9 * max(expected_down, expected_up), abs=1.5)
        assert figures["step_peak_mv"] == pytest.approx(200, abs=1)
    assert figures["start_ns"] == pytest.approx(1e9 * 100e-9 * numpy.log(1 / band), abs=1.5)


def test_step_that_never_settles_fails():
    t, enable, vreg, load = step_trace(100e-9, 50e-9, 20e-9)
    vreg = vreg + 0.05 * numpy.sin(2 * numpy.pi * t / 100e-9)
    with pytest.raises(ValueError):
        regulator.step_figures(t, enable, vreg, load, 1.8, 0.01)


def test_operating_point_checks_the_ratio_and_current():
    point = {"v(vreg)": 1.275, "v(vref)": 1.2, "i(vsup)": -9.67e-3}
    vreg, own = regulator.operating_figures(point, 9e-3)
    assert vreg == 1.275
    assert own == pytest.approx(670e-6)
    with pytest.raises(ValueError, match="not"):
        regulator.operating_figures(dict(point, **{"v(vreg)": 1.4}), 9e-3)
    with pytest.raises(ValueError, match="draws"):
        regulator.operating_figures(dict(point, **{"i(vsup)": -8e-3}), 9e-3)


def ring_trace(ripple_mv=1.0, drift_mv=-8.0, frequency=800e6, stop=60e-9):
    # vreg sags by drift_mv along the run and carries a sine of ripple_mv peak to peak in step
    # with the ring; the oscillator draws 2 mA with 10 mA more for a tenth of each cycle
    t = numpy.arange(0, stop, 25e-12)
    phase = (t * frequency) % 1
    out = numpy.where(phase < 0.5, 1.3, 0.0)
    vreg = (1.3 + 1e-3 * drift_mv * (1 - numpy.exp(-t / 100e-9))
            + 0.5e-3 * ripple_mv * numpy.sin(2 * numpy.pi * frequency * t))
    current = 2e-3 + numpy.where(phase < 0.1, 10e-3, 0.0)
    return t, vreg, out, current


def test_ring_ripple_without_its_drift():
    figures = regulator.ring_figures(*ring_trace())
    assert figures["ring_ripple_mv"] == pytest.approx(1.0, abs=0.02)
    assert figures["ring_current_ma"] == pytest.approx(3.0, abs=0.05)
    assert figures["ring_mhz"] == pytest.approx(800, abs=0.5)
    t, vreg, _, _ = ring_trace()
    late = t >= 30e-9
    assert numpy.ptp(vreg[late]) > 2e-3


def test_ring_ripple_scales_and_follows_the_frequency():
    figures = regulator.ring_figures(*ring_trace(ripple_mv=3.0, drift_mv=5.0, frequency=520e6))
    assert figures["ring_ripple_mv"] == pytest.approx(3.0, abs=0.05)
    assert figures["ring_mhz"] == pytest.approx(520, abs=0.5)


def test_ring_with_too_few_cycles_fails():
    with pytest.raises(ValueError, match="whole cycles"):
        regulator.ring_figures(*ring_trace(frequency=250e6))
    t, vreg, out, current = ring_trace()
    with pytest.raises(ValueError, match="whole cycles"):
        regulator.ring_figures(t, vreg, numpy.where(t < 35e-9, out, 0.0), current)


def test_ring_drawing_no_current_fails():
    t, vreg, out, current = ring_trace()
    with pytest.raises(ValueError, match="draws"):
        regulator.ring_figures(t, vreg, out, -current)


def write_table(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_run(folder, loops, rejections):
    supply = numpy.arange(1.2, 1.8001, 0.005)
    write_table(folder / "dropout.dat", ["v-sweep", "v(vreg)"],
                numpy.column_stack([supply, numpy.minimum(1.35, supply - 0.2)]))
    write_table(folder / "steps.dat", ["time", "v(en)", "v(vreg)", "v(set)"],
                numpy.column_stack(step_trace(100e-9, 50e-9, 20e-9)[:2] +
                                   (step_trace(100e-9, 50e-9, 20e-9)[2] * 1.35 / 1.38,
                                    step_trace(100e-9, 50e-9, 20e-9)[3])))
    for load, loop, rejection in zip(regulator.LOADS, loops, rejections):
        current = float(load) * 1e-3
        write_table(folder / f"op_{load}.dat",
                    ["vdd", "v(vreg)", "v(vref)", "i(vsup)", "iload"],
                    [[1.8, 1.275, 1.2, -(current + 130e-6), current]])
        for name, run in zip(("v", "i"), injection_runs(loop)):
            columns = [FREQUENCY]
            for part in run:
                columns += [part.real, part.imag]
            write_table(folder / f"loop_{name}_{load}.dat",
                        ["frequency", "fb_re", "fb_im", "fbin_re", "fbin_im", "probe_re",
                         "probe_im"], numpy.column_stack(columns))
        write_table(folder / f"tone_{load}.dat", ["frequency", "vm(vreg)"],
                    numpy.column_stack([FREQUENCY, rejection]))
    write_table(folder / "ring.dat", ["time", "v(vreg)", "v(out)", "i_osc"],
                numpy.column_stack(ring_trace()))


def run_post(folder):
    return subprocess.run([sys.executable, "-m", "measure.regulator", "--dir", str(folder),
                           "--vdd", "1.8"], capture_output=True, text=True)


def figures_of(result):
    assert result.returncode == 0, result.stderr
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines()}


def test_whole_run_takes_the_worst_load_in_both_orders(tmp_path):
    weak, strong = two_pole(1e3, 1e4, 30e6), two_pole(1e3, 1e4, 200e6)
    poor, good = rejection_curve(25, 1e6), rejection_curve(45, 1e6)
    expected_margin_weak = expected_margin(1e3, 1e4, 30e6)[0]
    for loops, rejections in (((weak, strong), (poor, good)), ((strong, weak), (good, poor))):
        write_run(tmp_path, loops, rejections)
        figures = figures_of(run_post(tmp_path))
        assert figures["phase_margin_deg"] == pytest.approx(expected_margin_weak, abs=0.5)
        assert figures["rejection_dc_db"] == pytest.approx(25, abs=0.01)
        assert figures["rejection_db"] == pytest.approx(figures["rejection_band_db"])
        assert figures["dropout_mv"] == pytest.approx(200, abs=0.1)
        assert figures["own_heavy_ua"] == pytest.approx(130, abs=0.01)
        assert figures["ring_ripple_mv"] == pytest.approx(1.0, abs=0.02)


def test_whole_run_with_a_file_missing_or_garbled_fails(tmp_path):
    loops = (two_pole(1e3, 1e4, 30e6),) * 2
    rejections = (rejection_curve(40, 1e6),) * 2
    write_run(tmp_path, loops, rejections)
    (tmp_path / "dropout.dat").unlink()
    result = run_post(tmp_path)
    assert result.returncode != 0 and result.stdout == ""

    write_run(tmp_path, loops, rejections)
    (tmp_path / "op_9.dat").write_text("vdd v(vreg)\n1.8 nonsense\n")
    result = run_post(tmp_path)
    assert result.returncode != 0 and result.stdout == ""

    write_run(tmp_path, loops, rejections)
    (tmp_path / "ring.dat").unlink()
    result = run_post(tmp_path)
    assert result.returncode != 0 and result.stdout == ""

    write_run(tmp_path, loops, rejections)
    text = (tmp_path / "ring.dat").read_text().splitlines()
    text[500] = text[500].rsplit(" ", 1)[0]
    (tmp_path / "ring.dat").write_text("\n".join(text) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0 and result.stdout == ""
