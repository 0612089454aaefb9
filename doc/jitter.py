import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.noise import LABELS, SOURCES, integrate, time_density  # noqa: E402


def jitter_by_source(path):
    table = numpy.genfromtxt(path, delimiter=",", names=True, skip_header=1)
    if table.size == 0:
        raise SystemExit(f"{path}: no rows")
    offsets = table["offset_hz"]
    return {name: integrate(offsets, time_density(table[name])) * 1e12 for name in SOURCES + ["total"]}


def main():
    if len(sys.argv) < 2:
        raise SystemExit("usage: jitter.py CORNER=PHASE_NOISE_CSV ...")
    corners = dict(argument.split("=", 1) for argument in sys.argv[1:])
    figures = {corner: jitter_by_source(Path(path)) for corner, path in corners.items()}
    print("| Source | " + " | ".join(corners) + " |")
    print("|---|" + "---|" * len(corners))
    for name in SOURCES + ["total"]:
        label = LABELS.get(name, name)
        print(f"| {label} | " + " | ".join(f"{figures[corner][name]:.2f}" for corner in corners) + " |")


if __name__ == "__main__":
    main()
