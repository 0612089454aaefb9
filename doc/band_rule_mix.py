import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import loop, params  # noqa: E402

WINDOW = (0.45, 1.35)
MIXED = ("vco_v_", "vco_f_", "vco_itune_", "vmid_v")


# tables mixed between the tt set and the ss or ff set stand in for dies between the corners,
# as a model of such a die and not a simulation of one
def mix(first, second, weight):
    out = dict(first)
    for name, value in first.items():
        if name.startswith(MIXED) and isinstance(value, float):
            out[name] = value * (1 - weight) + second[name] * weight
    return out


def nearer_count(values, n):
    # the earlier rule: the binary search's band or the next slower one, whichever count is nearer
    target = loop.SEARCH_CYCLES * n / loop.PRESCALE
    code = 0
    for bit in (4, 2, 1):
        if loop.monitor_count(values, code | bit) >= target:
            code |= bit
    if code == loop.BANDS - 1:
        return code
    slower = code + 1
    closer = abs(loop.monitor_count(values, slower) - target) < abs(loop.monitor_count(values, code) - target)
    return slower if closer else code


def margin(sets, first, second, n, rule):
    band = rule(sets[first], n)
    points = []
    for temperature in (first, second):
        try:
            points.append(loop.operating_point(sets[temperature], n, band)["vctrl"])
        except ValueError:
            return None, band, points
    return min(min(points) - WINDOW[0], WINDOW[1] - max(points)), band, points


def worst(sets, rule):
    cases = []
    for first, second in (("cold", "hot"), ("hot", "cold")):
        for n in loop.RATIOS:
            value, band, points = margin(sets, first, second, n, rule)
            cases.append((float("-inf") if value is None else value, first, n, band, points))
    return min(cases, key=lambda case: case[0])


def describe(case):
    value, first, n, band, points = case
    text = " to ".join(f"{point:.3f}" for point in points)
    where = f"from {'-40' if first == 'cold' else '125'} C, N = {n}, band {band}, {text} V"
    return ("no lock point" if value == float("-inf") else f"{value * 1000:.0f}"), where


def main():
    folder = ROOT / "model" / "params"
    sets = {name: params.read(folder / f"{name}.txt") for name in
            ["tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]}
    print("| Mix | Share of the second corner | Margin, this rule (mV) | Case | Margin, nearer count (mV) | Case |")
    print("|---|---|---|---|---|---|")
    for other in ("ss", "ff"):
        for step in range(21):
            weight = step / 20
            mixed = {temperature: loop.load(mix(sets[f"tt_{temperature}"], sets[f"{other}_{temperature}"], weight))
                     for temperature in ("cold", "hot")}
            new = describe(worst(mixed, loop.search_band))
            old = describe(worst(mixed, nearer_count))
            print(f"| tt to {other} | {weight:.2f} | {new[0]} | {new[1]} | {old[0]} | {old[1]} |")


if __name__ == "__main__":
    main()
