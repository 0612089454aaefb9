from pathlib import Path

import pytest

from model import params

CASES = Path(__file__).parent / "cases"


def test_reads_numbers_text_and_comments():
    values = params.read(CASES / "params_good.txt")
    assert values["corner"] == "ss"
    assert values["vdd"] == pytest.approx(1.71)
    assert values["vco_f_3_1"] == pytest.approx(9.75e8)
    assert params.table(values, "vco_f_3", values["vco_points"]) == [2.5e8, 9.75e8]


def test_round_trip(tmp_path):
    written = {"corner": "ff", "filter_rz_ohm": 9512.25, "pfd_reset_s": 2.84e-10}
    params.write(tmp_path / "set.txt", written, "test set")
    assert (tmp_path / "set.txt").read_text().startswith("# test set\n")
    assert params.read(tmp_path / "set.txt") == written


@pytest.mark.parametrize("name", ["params_three_fields.txt", "params_twice.txt", "params_nan.txt"])
def test_garbled_file_fails(name):
    with pytest.raises(ValueError):
        params.read(CASES / name)


def test_missing_file_and_key_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        params.read(tmp_path / "absent.txt")
    values = params.read(CASES / "params_good.txt")
    with pytest.raises(KeyError):
        params.table(values, "vco_f_4", values["vco_points"])


def test_write_refuses_infinite(tmp_path):
    with pytest.raises(ValueError):
        params.write(tmp_path / "set.txt", {"vdd": float("inf")}, "bad")
