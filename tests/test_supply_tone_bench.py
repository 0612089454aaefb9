import math

import numpy
import pytest

from benches import supply_tone
from signals import write_wrdata

VDD = 1.8
FIRST_EDGE = 7.3e-9
RING_HZ = 1.2e9


def fake_bench(monkeypatch, tmp_path, tone, spur, columns=("v(clk_out)", "v(vctrl)")):
    for name, value in {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "header.spice",
                        "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_VDD": str(VDD), "SIGNOFF_CORNER": "tt",
                        "SIGNOFF_TEMP": "27"}.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(supply_tone, "first_feedback_edge", lambda *args, **options: numpy.array([FIRST_EDGE]))

    # clk_out's rising edges lag the grid by the two modulations and 0.2 ns
    def run_deck(text, folder, name):
        stop = float(text.split(".tran ")[1].split()[1])
        t = numpy.arange(0, stop, 10e-12)
        lag = (0.2e-9 + tone * numpy.cos(2 * math.pi * 10e6 * t + 0.3)
               + spur * numpy.sin(2 * math.pi * 75e6 * t + 1.2))
        signals = {"v(clk_out)": VDD / 2 * (1 + numpy.sin(2 * math.pi * RING_HZ * (t - FIRST_EDGE - lag))),
                   "v(vctrl)": numpy.full(t.size, 1.03)}
        write_wrdata(folder / f"{name}.dat", {"time": t, **{key: signals[key] for key in columns}})

    monkeypatch.setattr(supply_tone, "run_deck", run_deck)


def test_bench_reads_the_tone_beside_the_spur(monkeypatch, tmp_path, capsys):
    fake_bench(monkeypatch, tmp_path, 60e-12, 8e-12)
    assert supply_tone.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["tone_ps"]) == pytest.approx(60, abs=0.3)
    assert float(figures["tone_rms_ps"]) == pytest.approx(60 / math.sqrt(2), abs=0.3)
    assert float(figures["spur_75_ps"]) == pytest.approx(8, abs=0.3)
    assert float(figures["window_stop_ns"]) - float(figures["window_start_ns"]) == pytest.approx(400, abs=1e-3)
    assert float(figures["window_start_ns"]) == pytest.approx((FIRST_EDGE + 10 / 75e6) * 1e9, abs=1e-3)


def test_bench_reads_the_spur_beside_the_tone(monkeypatch, tmp_path, capsys):
    fake_bench(monkeypatch, tmp_path, 5e-12, 50e-12)
    assert supply_tone.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["tone_ps"]) == pytest.approx(5, abs=0.3)
    assert float(figures["spur_75_ps"]) == pytest.approx(50, abs=0.3)


def test_bench_without_clk_out_fails(monkeypatch, tmp_path, capsys):
    fake_bench(monkeypatch, tmp_path, 60e-12, 8e-12, columns=("v(vctrl)",))
    assert supply_tone.main() == 1
    assert capsys.readouterr().out == ""


def test_bench_without_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert supply_tone.main() == 1
    assert capsys.readouterr().out == ""
