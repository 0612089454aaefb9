import math

import numpy
import pytest

from doc import jitter
from model import noise

OFFSETS = numpy.geomspace(100e3, 37.5e6, 9)


def write(path, levels, total=-97.0):
    result = {"corner": "tt", "frequencies_hz": OFFSETS, "total_dbc": numpy.full(OFFSETS.size, total),
              "phase_noise_dbc": {name: numpy.full(OFFSETS.size, level) for name, level in zip(noise.SOURCES, levels)}}
    noise.write_table(result, path)
    return path


def flat_ps(dbc):
    # a flat level L over the band is 2 10^(L/10) / (2 pi f)^2 of time deviation on each hertz
    return 1e12 * math.sqrt(2 * 10 ** (dbc / 10) * (37.5e6 - 100e3)) / (2 * math.pi * 1.2e9)


def test_jitter_of_flat_noise_by_source(tmp_path):
    figures = jitter.jitter_by_source(write(tmp_path / "tt.csv", [-100, -103, -106, -110, -120, -94]))
    assert figures["ring"] == pytest.approx(flat_ps(-100), rel=1e-6)
    assert figures["vtoi"] == pytest.approx(flat_ps(-103), rel=1e-6)
    assert figures["pfd_dividers"] == pytest.approx(flat_ps(-94), rel=1e-6)
    assert figures["total"] == pytest.approx(flat_ps(-97), rel=1e-6)


def test_table_prints_a_row_a_source(tmp_path, monkeypatch, capsys):
    path = write(tmp_path / "ss.csv", [-100] * 6)
    monkeypatch.setattr("sys.argv", ["doc/jitter.py", f"ss={path}"])
    jitter.main()
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "| Source | ss |"
    assert lines[2] == f"| ring | {flat_ps(-100):.2f} |"
    assert len(lines) == 2 + len(noise.SOURCES) + 1


@pytest.mark.filterwarnings("ignore:genfromtxt")
@pytest.mark.parametrize("change", ["no file", "empty", "header only", "garbled", "truncated", "no column"])
def test_bad_table_fails(tmp_path, change):
    path = write(tmp_path / "tt.csv", [-100] * 6)
    text = path.read_text()
    if change == "no file":
        path.unlink()
    elif change == "empty":
        path.write_text("")
    elif change == "header only":
        path.write_text("\n".join(text.splitlines()[:2]) + "\n")
    elif change == "garbled":
        path.write_text(text.replace("-100.00", "-1OO.00", 1))
    elif change == "truncated":
        path.write_text(text[: text.rindex(",")] + "\n")
    elif change == "no column":
        path.write_text(text.replace(",pump,", ",pmup,"))
    with pytest.raises((OSError, ValueError, IndexError, SystemExit)):
        jitter.jitter_by_source(path)
