import math
from pathlib import Path

import numpy
import pytest

from model import loop, noise
from model import params as parameter_file

CASES = Path(__file__).parent / "cases"
PERIOD = 1 / 1.2e9
FREQUENCIES = numpy.array([1e4, 1e5, 1e6, 1e7])


def textbook_loop():
    values = parameter_file.read(CASES / "loop_lines.txt")
    values.update(filter_rz_ohm=100e3, filter_ci_f=1e-19, vco_pole_hz=1e13, pfd_delay_s=0.0, div_delay_s=0.0,
                  pump_up_0=0.01, pump_up_1=0.01, pump_dn_0=0.01, pump_dn_1=0.01)
    return loop.Loop(loop.load(values), 16, 2)


def test_white_noise_through_a_flat_isf():
    phases = (numpy.arange(24) + 0.5) / 24
    thermal, flicker = noise.ring_density(phases, numpy.full(24, 3e-3), phases[::2],
                                          {"m1": numpy.full(12, 1e-22)}, {}, FREQUENCIES)
    expected = 3 * (3e-3) ** 2 * 1e-22 / (2 * math.pi * FREQUENCIES) ** 2
    assert thermal == pytest.approx(expected, rel=1e-9)
    assert numpy.all(flicker == 0)


def test_sinusoidal_isf_halves_white_and_rejects_even_flicker():
    phases = (numpy.arange(48) + 0.5) / 48
    isf = 3e-3 * numpy.sin(2 * math.pi * phases)
    noise_phases = (numpy.arange(96) + 0.5) / 96
    white = {"m1": numpy.full(96, 1e-22)}
    flat = {"m1": numpy.full((96, FREQUENCIES.size), 1e-20)}
    thermal, flicker = noise.ring_density(phases, isf, noise_phases, white, flat, FREQUENCIES, stages=1)
    assert thermal == pytest.approx((3e-3) ** 2 / 2 * 1e-22 / (2 * math.pi * FREQUENCIES) ** 2, rel=0.01)
    assert numpy.all(flicker < 1e-6 * thermal)

    # flicker present only where the isf is positive: mean of h sqrt(F) is h0 sqrt(F0)/pi
    shaped = numpy.where(numpy.sin(2 * math.pi * noise_phases) > 0, 1e-20, 0.0)
    gated = {"m1": numpy.repeat(shaped[:, None], FREQUENCIES.size, axis=1)}
    _, flicker = noise.ring_density(phases, isf, noise_phases, white, gated, FREQUENCIES, stages=1)
    expected = (3e-3 * 1e-10 / math.pi) ** 2 / (2 * math.pi * FREQUENCIES) ** 2
    assert flicker == pytest.approx(expected, rel=0.03)


def test_integration_of_one_over_f_squared():
    frequencies = numpy.geomspace(1e4, 1e8, 50)
    a = 1.76e-17
    expected = math.sqrt(a * (1 / 100e3 - 1 / 37.5e6))
    assert noise.integrate(frequencies, a / frequencies ** 2) == pytest.approx(expected, rel=1e-4)
    assert noise.integrate(frequencies, 2 * a / frequencies ** 2) == pytest.approx(math.sqrt(2) * expected,
                                                                                   rel=1e-4)
    flat = noise.integrate(frequencies, numpy.full(50, 4e-30))
    assert flat == pytest.approx(math.sqrt(4e-30 * (37.5e6 - 100e3)), rel=1e-4)


def test_integration_rejects_bad_input():
    frequencies = numpy.geomspace(1e4, 1e8, 5)
    good = numpy.full(5, 1e-30)
    with pytest.raises(ValueError):
        noise.integrate(frequencies[::-1], good)
    with pytest.raises(ValueError):
        noise.integrate(frequencies, numpy.array([1e-30, numpy.nan, 1e-30, 1e-30, 1e-30]))
    with pytest.raises(ValueError):
        noise.integrate(frequencies, -good)
    with pytest.raises(ValueError):
        noise.integrate(frequencies[:4], good)
    with pytest.raises(ValueError):
        noise.integrate(numpy.geomspace(1e6, 1e8, 5), good)


def test_phase_noise_scale():
    # -93 dBc/Hz at 1200 MHz is 1.76e-29 s^2/Hz of time deviation
    assert noise.time_density(-93.0) == pytest.approx(2 * 10 ** -9.3 / (2 * math.pi * 1.2e9) ** 2, rel=1e-12)
    assert noise.time_density(-93.0) == pytest.approx(1.764e-29, rel=1e-3)
    assert noise.dbc_per_hz(noise.time_density(-93.0)) == pytest.approx(-93.0)
    assert noise.dbc_per_hz(2 * noise.time_density(-93.0)) == pytest.approx(-93.0 + 3.0103, abs=1e-3)


def test_isf_from_kicked_and_unkicked_edges():
    base = 2e-9 + PERIOD * numpy.arange(60)
    kicks = numpy.array([10.2, 20.5, 30.9, 40.1]) * PERIOD + 2e-9
    values = numpy.array([2e-4, -5e-4, 1e-4, 4e-4])
    charge = 2e-15
    kicked = base.copy()
    for kick, value in zip(kicks, values):
        kicked[base > kick] += value * charge
    rises = base - 0.25 * PERIOD
    phases, isf = noise.isf_from_edges(base, kicked, kicks, rises, charge, PERIOD)
    assert phases == pytest.approx([0.15, 0.35, 0.45, 0.75], abs=1e-9)
    assert isf == pytest.approx([1e-4, 4e-4, 2e-4, -5e-4], rel=1e-3)


def test_isf_rejects_bad_edges():
    base = 2e-9 + PERIOD * numpy.arange(30)
    kicks = numpy.array([10.2]) * PERIOD + 2e-9
    with pytest.raises(ValueError, match="edges"):
        noise.isf_from_edges(base, base[:-1], kicks, base, 1e-15, PERIOD)
    with pytest.raises(ValueError, match="quarter"):
        noise.isf_from_edges(base, base + 0.3 * PERIOD, kicks, base, 1e-15, PERIOD)
    with pytest.raises(ValueError, match="charge"):
        noise.isf_from_edges(base, base, kicks, base, 0.0, PERIOD)


def test_edges_paired_inside_the_run():
    base = 1e-9 + numpy.arange(20) * PERIOD
    kicked = base + 1.5e-12
    stop = base[-1] + 0.5e-12
    pair_base, pair_kicked = noise.paired_edges(base, kicked[:-1], 4 * PERIOD, stop, PERIOD)
    assert pair_base.size == pair_kicked.size == 16
    assert pair_base[0] == base[3] and pair_kicked[-1] == kicked[18]
    with pytest.raises(ValueError, match="kicked copy gave 15 edges, unkicked 16"):
        noise.paired_edges(base, numpy.delete(kicked, 10), 4 * PERIOD, stop, PERIOD)
    with pytest.raises(ValueError, match="kicked copy gave 17 edges, unkicked 16"):
        noise.paired_edges(base[:-1], numpy.insert(kicked[:-1], 10, kicked[9] + PERIOD / 2), 4 * PERIOD, stop, PERIOD)


def test_loop_shaping_of_oscillator_and_reference_noise():
    model = textbook_loop()
    zeta, omega = model.natural()
    frequencies = numpy.geomspace(1e4, 1e6, 9)
    s = 2j * math.pi * frequencies
    high_pass = numpy.abs(s ** 2 / (s ** 2 + 2 * zeta * omega * s + omega ** 2)) ** 2
    low_pass = numpy.abs((2 * zeta * omega * s + omega ** 2) / (s ** 2 + 2 * zeta * omega * s + omega ** 2)) ** 2

    def free(f):
        return 1e-17 / numpy.asarray(f) ** 2

    shaped = noise.oscillator_output(model, frequencies, free)
    assert shaped == pytest.approx(free(frequencies) * high_pass, rel=0.02)
    flat = noise.reference_output(model, frequencies, numpy.full(9, 1e-33))
    assert flat == pytest.approx(1e-33 * low_pass, rel=0.02)


def test_pump_noise_as_reference_time_noise():
    white = noise.pump_density(1e-22, 0.0, 0.03, 40e-6)
    assert white == pytest.approx(0.03 * 1e-22 / (40e-6 * 75e6) ** 2, rel=1e-12)
    assert noise.pump_density(1e-22, 0.0, 0.06, 40e-6) == pytest.approx(2 * white, rel=1e-12)
    flicker = noise.pump_density(0.0, 1e-22, 0.03, 40e-6)
    assert noise.pump_density(0.0, 1e-22, 0.06, 40e-6) == pytest.approx(4 * flicker, rel=1e-12)
    with pytest.raises(ValueError):
        noise.pump_density(1e-22, 0.0, 1.5, 40e-6)
    with pytest.raises(ValueError):
        noise.pump_density(1e-22, 0.0, 0.03, 0.0)


def test_edge_jitter_from_node_charge_noise():
    sigma = noise.edge_jitter([("gate", 1, 10e-15, 80e-12)], 300.0, 1.8)
    expected = math.sqrt(2 * noise.BOLTZMANN * 300 * (80e-12) ** 2 / (10e-15 * 1.8 ** 2))
    assert sigma == pytest.approx(expected, rel=1e-12)
    four = noise.edge_jitter([("gate", 4, 10e-15, 80e-12)], 300.0, 1.8)
    assert four == pytest.approx(2 * sigma, rel=1e-12)
    assert noise.sampled_white(sigma) == pytest.approx(2 * sigma ** 2 / 75e6, rel=1e-12)


def test_kicks_walk_through_the_cycle():
    kicks = noise.kick_times(PERIOD)
    assert kicks.size == noise.KICKS
    noise.check_coverage(kicks / PERIOD)
    # a ring 1.1 % slow or fast still has every part of its cycle kicked
    for scale in (1.011, 1 / 1.011):
        noise.check_coverage(kicks / (PERIOD * scale))
    # steps of 1/24 cycle on top of two whole cycles cover only half the cycle at 1.1 % off
    even = numpy.arange(24) * (2 + 1 / 24)
    with pytest.raises(ValueError, match="unsampled"):
        noise.check_coverage(even / 1.011)


def test_noise_summary_by_device():
    devices = noise.device_spectra(noise.read_raw(CASES / "noise_good.txt"))
    assert sorted(devices) == ["m.xa.m1", "r1"]
    assert devices["m.xa.m1"]["flicker"] == pytest.approx([4e-20, 4e-23, 4e-26])
    assert devices["r1"]["total"] == pytest.approx([2e-23] * 3)
    total, flicker = noise.group(devices, ["xa"])
    assert total == pytest.approx([4e-20 + 1e-22, 4e-23 + 1e-22, 4e-26 + 1e-22])
    with pytest.raises(ValueError):
        noise.group(devices, ["xb"])


def test_noise_group_follows_instance_paths():
    one = numpy.array([1.0, 2.0])
    devices = {"m.xtuning.xvtoi.m1": {"total": 3 * one, "flicker": one},
               "m.xtuning.xbias.m2": {"total": 5 * one, "flicker": 0 * one},
               "m.xtuning2.xvtoi.m1": {"total": 7 * one, "flicker": 2 * one},
               "m.xpump_in": {"total": 11 * one, "flicker": 0 * one}}
    total, flicker = noise.group(devices, ["xtuning.xvtoi", "xpump_in"])
    assert total == pytest.approx(14 * one)
    assert flicker == pytest.approx(one)
    # a path names whole instances: xtuning does not take in xtuning2
    total, _ = noise.group(devices, ["xtuning"])
    assert total == pytest.approx(8 * one)
    total, flicker = noise.group(devices, ["xtuning2"])
    assert total == pytest.approx(7 * one) and flicker == pytest.approx(2 * one)
    with pytest.raises(ValueError):
        noise.group(devices, ["xtuning.xpump"])


def test_bad_noise_files_fail():
    with pytest.raises(ValueError, match="do not add up"):
        noise.device_spectra(noise.read_raw(CASES / "noise_unbalanced.txt"))
    with pytest.raises(ValueError, match="unreadable"):
        noise.read_raw(CASES / "noise_garbled.txt")
    with pytest.raises(ValueError, match="values for"):
        noise.read_raw(CASES / "noise_short.txt")
    with pytest.raises(FileNotFoundError):
        noise.read_raw(CASES / "noise_absent.txt")


def test_estimate_fails_without_its_decks(tmp_path):
    with pytest.raises(FileNotFoundError):
        noise.estimate(tmp_path, tmp_path / "absent_header.spice", tmp_path / "absent_cells.spice", 1.8,
                       CASES / "loop_lines.txt")


def test_every_noise_input_source_has_an_ac_value():
    deck = noise.noise_deck("header.spice", "cells.spice", 1.8, 0.9, 1, 0.6, 1.0, [(0.2, 1.6, 0.9)] * 2)
    lines = deck.splitlines()
    sources = {line.split()[2] for line in lines if line.startswith("noise ")}
    assert sources == {"vvc", "vhold", "vn1"}
    for source in sources:
        definition = next(line for line in lines if line.split()[0] == source)
        assert definition.endswith("ac 1")
    assert sum(line.startswith("noise v(sense_n1)") for line in lines) == 2


def test_phase_noise_table_has_every_source(tmp_path):
    frequencies = numpy.array([1e5, 1e6])
    result = {"corner": "ss", "frequencies_hz": frequencies, "total_dbc": numpy.array([-90.0, -95.0]),
              "phase_noise_dbc": {name: numpy.array([-100.0 - index, -110.0]) for index, name in
                                  enumerate(noise.SOURCES)}}
    noise.write_table(result, tmp_path / "table.csv")
    lines = (tmp_path / "table.csv").read_text().splitlines()
    assert lines[0].startswith("# written by model/noise.py")
    assert lines[1] == "offset_hz," + ",".join(noise.SOURCES) + ",total"
    assert lines[2] == "100000,-100.00,-101.00,-102.00,-103.00,-104.00,-105.00,-90.00"
    with pytest.raises(KeyError):
        noise.write_table({**result, "phase_noise_dbc": {}}, tmp_path / "broken.csv")


def test_rising_edges_of_a_ramp_ignore_falling_ones():
    t = numpy.arange(8) * 1e-12
    v = numpy.array([0.0, 1.8, 1.8, 0.0, 0.0, 0.6, 1.2, 1.8])
    assert noise.rising_edges(t, v, 0.9) == pytest.approx([0.5e-12, 5.5e-12], abs=1e-18)
    assert noise.rising_edges(t, 1.8 - v, 0.9) == pytest.approx([2.5e-12], abs=1e-18)


def test_waveforms_read_by_name(tmp_path):
    path = tmp_path / "isf.dat"
    path.write_text("time v(out_base) v(out_kick)\n0 0 1.8\n1e-12 0.9 1.2\n2e-12 1.8 0.3\n")
    waves = noise.load_waveforms(path)
    assert waves["v(out_base)"] == pytest.approx([0, 0.9, 1.8])
    assert waves["v(out_kick)"][2] == pytest.approx(0.3)


@pytest.mark.parametrize("text, error", [
    ("", ValueError),
    ("time v(out_base)\n0 0\n", ValueError),
    ("time v(out_base)\n0 0\n1e-12 0.9x\n2e-12 1.8\n", ValueError),
    ("time v(out_base)\n0 0\n1e-12\n2e-12 1.8\n", ValueError),
    ("time v(out_base) v(out_kick)\n0 0\n1e-12 0.9\n2e-12 1.8\n", ValueError),
])
def test_short_or_garbled_waveforms_fail(tmp_path, text, error):
    path = tmp_path / "isf.dat"
    path.write_text(text)
    with pytest.raises(error):
        noise.load_waveforms(path)


def test_absent_waveform_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        noise.load_waveforms(tmp_path / "isf.dat")


def test_waveforms_with_a_nan_fail(tmp_path):
    path = tmp_path / "isf.dat"
    path.write_text("time v(out_base)\n0 0\n1e-12 nan\n2e-12 1.8\n")
    with pytest.raises(ValueError):
        noise.load_waveforms(path)


def test_raw_files_without_values_fail(tmp_path):
    good = (CASES / "noise_good.txt").read_text()
    for name, text in [("empty", ""), ("no_values", good.split("Values:")[0]),
                       ("nan", good.replace("1.000000000000000e-22", "nan", 1))]:
        (tmp_path / name).write_text(text)
        with pytest.raises(ValueError):
            noise.read_raw(tmp_path / name)


def test_noise_summary_needs_devices_and_the_output():
    raw = noise.read_raw(CASES / "noise_good.txt")
    with pytest.raises(ValueError, match="no output noise"):
        noise.device_spectra({name: values for name, values in raw.items() if name != "onoise_spectrum"})
    with pytest.raises(ValueError, match="no per-device"):
        noise.device_spectra({"frequency": raw["frequency"], "onoise_spectrum": raw["onoise_spectrum"]})


def test_isf_needs_a_node_edge_and_a_settled_edge():
    base = 2e-9 + PERIOD * numpy.arange(30)
    kicks = numpy.array([10.2]) * PERIOD + 2e-9
    with pytest.raises(ValueError, match="no node edge"):
        noise.isf_from_edges(base, base, kicks, base[12:], 1e-15, PERIOD)
    with pytest.raises(ValueError, match="no settled edge"):
        noise.isf_from_edges(base, base, numpy.array([29.5]) * PERIOD + 2e-9, base, 1e-15, PERIOD)
