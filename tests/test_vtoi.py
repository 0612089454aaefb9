import math
import shutil

import numpy
import pytest

from measure import vtoi
from signals import ROOT, run_post, write_wrdata

CASE = ROOT / "tests" / "cases" / "vtoi"
VDD = "1.8"

# the case's known answers
DC = {"n_dc_450mv": 0.012, "n_dc_900mv": -0.004, "n_dc_1350mv": -0.030,
      "p_dc_450mv": 0.008, "p_dc_900mv": -0.006, "p_dc_1350mv": -0.041}
TONE = {"n_10mhz_450mv": 0.044, "n_10mhz_900mv": 0.009, "n_10mhz_1350mv": 0.033,
        "p_10mhz_450mv": 0.037, "p_10mhz_900mv": 0.007, "p_10mhz_1350mv": 0.040}
SLOWEST_POLE_MHZ = 60
# second-order steps with damping 0.4 and 0.5 in the case; the first is the larger
OVERSHOOT_PCT = 100 * math.exp(-math.pi * 0.4 / math.sqrt(1 - 0.4 ** 2))
HEADROOM_MV = 105


def case(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder)
    return folder


def post(folder):
    return run_post("measure.vtoi", folder, "--vdd", VDD)


def read(path):
    lines = path.read_text().splitlines()
    names = lines[0].split()
    values = [float(value) for value in lines[1].split()]
    return dict(zip(names, values))


def rewrite(path, **changes):
    row = read(path)
    for name, value in changes.items():
        if name not in row:
            raise KeyError(f"{path.name} has no column {name}")
        row[name] = value
    write_wrdata(path, {name: numpy.array([value]) for name, value in row.items()})


def set_tone(folder, control, output, sensitivity):
    # a 10 MHz reading with the given sensitivity against the case's nominal current
    nominal = read(folder / f"op_{control}.dat")[f"i_copy{output}"]
    size = sensitivity * nominal / float(VDD)
    rewrite(folder / f"tone_{control}.dat", **{f"{output}_re": size * math.cos(0.4),
                                                f"{output}_im": size * math.sin(0.4)})


def set_dc(folder, control, output, sensitivity):
    nominal = read(folder / f"op_{control}.dat")[f"i_copy{output}"]
    rewrite(folder / f"low_{control}.dat", **{f"i_copy{output}": nominal * (1 - 0.01 * sensitivity)})
    rewrite(folder / f"high_{control}.dat", **{f"i_copy{output}": nominal * (1 + 0.01 * sensitivity)})


def test_case_gives_its_known_answers(tmp_path):
    code, figures, error = post(case(tmp_path))
    assert code == 0, error
    assert figures["supply_sensitivity"] == pytest.approx(0.044, rel=1e-5)
    for name, value in {**DC, **TONE}.items():
        assert figures[name] == pytest.approx(value, rel=1e-5), name
    assert figures["pole_mhz"] == pytest.approx(SLOWEST_POLE_MHZ, rel=0.005)
    assert figures["peaking_db"] == pytest.approx(0, abs=1e-9)
    assert figures["overshoot_pct"] == pytest.approx(OVERSHOOT_PCT, abs=0.3)
    assert figures["headroom_mv"] == pytest.approx(HEADROOM_MV, abs=1e-6)
    assert figures["ref_stack_mv"] == pytest.approx(120, abs=1e-6)
    for tag in ("450mv", "900mv", "1350mv"):
        assert figures[f"n_ratio_{tag}"] == pytest.approx(1.38, rel=1e-5)
        assert figures[f"p_ratio_{tag}"] == pytest.approx(1.724, rel=1e-5)
    assert figures["n_ua_450mv"] == pytest.approx(6 * 1.38 * (0.45 / 4200 + 22e-6) * 1e6, rel=1e-5)
    assert figures["itune_ua_0mv"] > 0


def test_sign_of_a_falling_current_is_kept_and_its_size_judged(tmp_path):
    folder = case(tmp_path)
    set_dc(folder, "1.35", "p", -0.07)
    code, figures, error = post(folder)
    assert code == 0, error
    assert figures["p_dc_1350mv"] == pytest.approx(-0.07, rel=1e-5)
    assert figures["supply_sensitivity"] == pytest.approx(0.07, rel=1e-5)


@pytest.mark.parametrize("n_value, p_value", [(0.06, 0.05), (0.05, 0.06)])
def test_worst_output_is_picked_in_either_order(tmp_path, n_value, p_value):
    folder = case(tmp_path)
    set_tone(folder, "0.9", "n", n_value)
    set_tone(folder, "0.9", "p", p_value)
    code, figures, error = post(folder)
    assert code == 0, error
    assert figures["supply_sensitivity"] == pytest.approx(0.06, rel=1e-5)
    assert figures["n_10mhz_900mv"] == pytest.approx(n_value, rel=1e-5)
    assert figures["p_10mhz_900mv"] == pytest.approx(p_value, rel=1e-5)


@pytest.mark.parametrize("dc_value, tone_value", [(-0.08, 0.07), (-0.07, 0.08)])
def test_worst_of_dc_and_tone_is_picked_in_either_order(tmp_path, dc_value, tone_value):
    folder = case(tmp_path)
    set_dc(folder, "0.45", "n", dc_value)
    set_tone(folder, "0.45", "n", tone_value)
    code, figures, error = post(folder)
    assert code == 0, error
    assert figures["supply_sensitivity"] == pytest.approx(0.08, rel=1e-5)


def test_dc_sensitivity_scales_with_the_step():
    # a current that moves 0.2 % over a 2 % supply step is 0.1, and over 1 % it is 0.2
    assert vtoi.dc_sensitivity((0.999e-3, 1.782), (1.001e-3, 1.818), (1e-3, 1.8)) == \
        pytest.approx(0.1, rel=1e-9)
    assert vtoi.dc_sensitivity((0.999e-3, 1.791), (1.001e-3, 1.809), (1e-3, 1.8)) == \
        pytest.approx(0.2, rel=1e-9)
    assert vtoi.dc_sensitivity((1.001e-3, 1.782), (0.999e-3, 1.818), (1e-3, 1.8)) == \
        pytest.approx(-0.1, rel=1e-9)


def test_dc_sensitivity_refuses_a_bad_point():
    with pytest.raises(ValueError, match="not upwards"):
        vtoi.dc_sensitivity((0.999e-3, 1.818), (1.001e-3, 1.782), (1e-3, 1.8))
    with pytest.raises(ValueError, match="not positive"):
        vtoi.dc_sensitivity((0.0, 1.782), (0.0, 1.818), (0.0, 1.8))


def test_tone_sensitivity_is_the_magnitude():
    assert vtoi.tone_sensitivity(3e-6, -4e-6, 1e-4, 1.8) == pytest.approx(0.09, rel=1e-9)
    assert vtoi.tone_sensitivity(-3e-6, 4e-6, 1e-4, 1.8) == pytest.approx(0.09, rel=1e-9)


def test_pole_of_a_peaking_second_order_response():
    frequency = numpy.logspace(5, 9.5, 181)
    zeta, natural = 0.3, 200e6
    s = 1j * frequency / natural
    magnitude = numpy.abs(1 / (1 + 2 * zeta * s + s ** 2))
    corner, peaking = vtoi.pole(frequency, magnitude)
    expected = natural * math.sqrt(1 - 2 * zeta ** 2 + math.sqrt((1 - 2 * zeta ** 2) ** 2 + 1))
    assert corner == pytest.approx(expected, rel=0.005)
    assert peaking == pytest.approx(-20 * math.log10(2 * zeta * math.sqrt(1 - zeta ** 2)), abs=0.05)


def test_pole_that_never_falls_fails():
    frequency = numpy.logspace(5, 9, 81)
    with pytest.raises(ValueError, match="stays above"):
        vtoi.pole(frequency, 1 / numpy.sqrt(1 + (frequency / 5e9) ** 2))


def test_step_too_small_to_read_fails():
    t = numpy.linspace(0, 22e-9, 1101)
    with pytest.raises(ValueError, match="too little"):
        vtoi.overshoot(t, 1e-3 + 1e-10 * (t > 2e-9))


@pytest.mark.parametrize("name", ["op_0.dat", "op_1.35.dat", "low_0.9.dat", "high_0.45.dat",
                                  "tone_1.35.dat", "pole_0.9.dat", "step_0.45.dat",
                                  "headroom.dat"])
def test_missing_file_fails(tmp_path, name):
    folder = case(tmp_path)
    (folder / name).unlink()
    code, figures, error = post(folder)
    assert code != 0
    assert figures == {}
    assert name in error


def garble_value(path):
    lines = path.read_text().splitlines()
    fields = lines[1].split()
    fields[1] = "1.05e-3x"
    lines[1] = "  ".join(fields)
    path.write_text("\n".join(lines) + "\n")


def drop_column(path):
    lines = path.read_text().splitlines()
    lines = [" ".join(line.split()[:-1]) for line in lines]
    path.write_text("\n".join(lines) + "\n")


def repeat_row(path):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines + [lines[1]]) + "\n")


def truncate(path):
    lines = path.read_text().splitlines()
    path.write_text(lines[0] + "\n")


def not_a_number(path):
    lines = path.read_text().splitlines()
    fields = lines[1].split()
    fields[2] = "nan"
    lines[1] = "  ".join(fields)
    path.write_text("\n".join(lines) + "\n")


def cut_short(path):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:40]) + "\n" + lines[40].split()[0] + "\n")


@pytest.mark.parametrize("name, damage", [
    ("op_0.45.dat", garble_value),
    ("op_0.9.dat", drop_column),
    ("op_1.55.dat", repeat_row),
    ("low_1.35.dat", truncate),
    ("tone_0.45.dat", not_a_number),
    ("high_0.9.dat", drop_column),
    ("headroom.dat", garble_value),
    ("pole_1.35.dat", cut_short),
    ("step_0.9.dat", cut_short),
])
def test_garbled_file_fails(tmp_path, name, damage):
    folder = case(tmp_path)
    damage(folder / name)
    code, figures, error = post(folder)
    assert code != 0
    assert figures == {}
    assert error.strip()


@pytest.mark.parametrize("name, changes, says", [
    ("op_0.9.dat", {"v(vctrl)": 0.95}, "holds vctrl"),
    ("low_0.45.dat", {"v(vdd)": 1.764}, "not 0.99"),
    ("high_1.35.dat", {"v(vdd)": 1.8}, "not 1.01"),
    ("tone_0.9.dat", {"frequency": 1e6}, "not 1e+07 Hz"),
    ("op_0.45.dat", {"i_xpa": -2.2e-5}, "not positive"),
    ("op_1.35.dat", {"i_copyn": 0.0}, "not positive"),
])
def test_inconsistent_run_fails(tmp_path, name, changes, says):
    folder = case(tmp_path)
    rewrite(folder / name, **changes)
    code, figures, error = post(folder)
    assert code != 0
    assert figures == {}
    assert says in error


def test_missing_supply_voltage_fails(tmp_path):
    folder = case(tmp_path)
    code, figures, error = run_post("measure.vtoi", folder)
    assert code != 0
    assert figures == {}
    assert "supply voltage" in error
