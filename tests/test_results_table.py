import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import results  # noqa: E402


def test_corner_cell_shows_the_corner_its_samples_or_its_temperatures():
    measured = {"tt": (1.5, "layout"), "tt sample 1": (9.0, "layout"), "ss temp=125.0": (0.2, "layout"),
                "ss temp=-40.0": (0.4, "layout"), "ff sample 2": (3.0, "layout"), "ff sample 1": (2.0, "layout")}
    assert results.corner_cell(measured, "tt") == "1.5"
    assert results.corner_cell(measured, "ss") == "0.4 at -40 C; 0.2 at 125 C"
    assert results.corner_cell(measured, "ff") == "2 to 3 (2 samples)"
    assert results.corner_cell({}, "tt") == ""
