import math
import re

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def parse_figures(text):
    # "name = number" lines as ngspice echoes them; a name given twice keeps its last value, and a
    # last value that is no number leaves the name out
    figures = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        try:
            figures[match[1]] = float(match[2])
        except ValueError:
            figures.pop(match[1], None)
    return figures


def pick(figures, names, source="log"):
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError(f"{source}: no figure {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(figures[name])]
    if bad:
        raise ValueError(f"{source}: figure {', '.join(bad)} is not finite")
    return {name: figures[name] for name in names}
