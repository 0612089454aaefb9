import math
import pathlib
import re
import sys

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


def run_inputs(options):
    # the run folder and the corner's supply, from the options or signoff's environment
    if not options.dir:
        raise ValueError("no folder: give --dir or set SIGNOFF_DIR")
    if options.vdd is None:
        raise ValueError("no supply voltage: give --vdd or set SIGNOFF_VDD")
    try:
        vdd = float(options.vdd)
    except ValueError as error:
        raise ValueError(f"supply voltage is not a number: {options.vdd!r}") from error
    if not math.isfinite(vdd) or vdd <= 0:
        raise ValueError(f"supply voltage must be positive and finite: {vdd}")
    return pathlib.Path(options.dir), vdd


def report(program, measure):
    # figures as signoff reads them, or the reason on stderr and a failing exit, never both
    try:
        lines = [f"{name} = {value:.6g}\n" for name, value in measure().items()]
    except (OSError, ValueError) as error:
        sys.stderr.write(f"{program}: {error}\n")
        return 1
    sys.stdout.write("".join(lines))
    return 0
