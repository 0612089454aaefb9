import math
import re
import sys
from pathlib import Path

SLOW = ("sky130_fd_sc_hd__ss_100C_1v60.lib", "sky130_fd_sc_hd__ss_n40C_1v60.lib")
FAST = ("sky130_fd_sc_hd__ff_n40C_1v95.lib",)
FIGURES = ("route_violations", "setup_slack_slow_ns", "hold_slack_slow_ns",
           "setup_slack_fast_ns", "hold_slack_fast_ns", "derate_pct")


class FlowError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: '{text}' is not finite")
    return value


def single(pattern, text, what):
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{what}: {len(found)} lines found, expected one")
    return found[0]


# one corner's report
def corner_slacks(text):
    unmatched = re.findall(r"^(?:Warning \d+|\[WARNING STA-\d+\]):? .* not found\.?\s*$", text, flags=re.MULTILINE)
    if unmatched:
        raise FlowError(f"constraints name objects that are not there: {unmatched[0]}")
    liberty = single(r"^liberty (\S+)\s*$", text, "liberty line")
    setup = number(single(r"^worst slack max (\S+)\s*$", text, f"setup slack of {liberty}"), f"setup slack of {liberty}")
    hold = number(single(r"^worst slack min (\S+)\s*$", text, f"hold slack of {liberty}"), f"hold slack of {liberty}")
    return liberty, setup, hold


def worst_slacks(reports, libraries):
    # the worst over the named libraries, whatever the order of the reports
    slacks = {}
    for text in reports:
        liberty, setup, hold = corner_slacks(text)
        if liberty in slacks:
            raise FlowError(f"{liberty} reported twice")
        slacks[liberty] = (setup, hold)
    missing = [name for name in libraries if name not in slacks]
    if missing:
        raise FlowError(f"no report for {', '.join(missing)}")
    return (min(slacks[name][0] for name in libraries),
            min(slacks[name][1] for name in libraries))


# global derates as OpenSTA writes them back, since instance and cell derates cover only part of the design
def derate_pct(sdc_text):
    factors = {}
    for line in sdc_text.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        options = [word for word in words[1:] if word.startswith("-")]
        values = [word for word in words[1:] if not word.startswith("-")]
        if len(values) != 1:
            continue
        if "-cell_check" in options:
            continue
        sides = [side for side in ("early", "late") if f"-{side}" in options] or ["early", "late"]
        kinds = [kind for kind in ("cell", "net") if f"-{kind}_delay" in options] or ["cell", "net"]
        factor = number(values[0], "set_timing_derate")
        for side in sides:
            for kind in kinds:
                factors[side, kind] = factor
    missing = [f"{side} {kind}" for side in ("early", "late") for kind in ("cell", "net") if (side, kind) not in factors]
    if missing:
        raise FlowError(f"no global derate for {', '.join(missing)} delays")
    early = max(factors["early", kind] for kind in ("cell", "net"))
    late = min(factors["late", kind] for kind in ("cell", "net"))
    return round(100 * min(1 - early, late - 1), 6)


def last(pattern, text, what):
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if not found:
        raise FlowError(f"{what}: no line found")
    return found[-1]


# the router's last DRC count and the last antenna check after it, both from the route stage's log
def route_violations(route_log):
    drc = number(last(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", route_log, "route DRC count"),
                 "route DRC count")
    nets = number(last(r"^\[INFO ANT-0002\] Found (\S+) net violations\.?\s*$", route_log, "antenna net count"),
                  "antenna net count")
    pins = number(last(r"^\[INFO ANT-0001\] Found (\S+) pin violations\.?\s*$", route_log, "antenna pin count"),
                  "antenna pin count")
    return int(drc + max(nets, pins))


def figures(work):
    work = Path(work)
    route = work / "logs" / "sky130hd" / "pll_ctrl" / "base" / "5_2_route.log"
    stems = [Path(name).stem for name in SLOW + FAST]
    needed = [route] + [work / "sta" / f"{stem}.{kind}" for stem in stems for kind in ("rpt", "sdc")]
    absent = [str(path) for path in needed if not path.is_file()]
    if absent:
        raise FlowError(f"missing: {', '.join(absent)}")
    reports = [(work / "sta" / f"{stem}.rpt").read_text() for stem in stems]
    setup_slow, hold_slow = worst_slacks(reports, SLOW)
    setup_fast, hold_fast = worst_slacks(reports, FAST)
    return {
        "route_violations": route_violations(route.read_text()),
        "setup_slack_slow_ns": setup_slow,
        "hold_slack_slow_ns": hold_slow,
        "setup_slack_fast_ns": setup_fast,
        "hold_slack_fast_ns": hold_fast,
        "derate_pct": min(derate_pct((work / "sta" / f"{stem}.sdc").read_text()) for stem in stems),
    }


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python3 -m measure.flow WORK_FOLDER")
    try:
        values = figures(argv[1])
    except (FlowError, OSError) as error:
        sys.exit(f"flow: {error}")
    for name in FIGURES:
        print(f"{name} = {values[name]:.6g}")


if __name__ == "__main__":
    main(sys.argv)
