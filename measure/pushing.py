from .tables import settled_frequency
from .waveform import check_number, load, rising_edges


def run_frequency(path, node, threshold, skip, settle_s, periods):
    """Settled frequency of one node in a wrdata file, over a whole number of periods."""
    data = load(path)
    for name in ("time", node):
        if name not in data:
            raise ValueError(f"{path}: no column {name}")
    edges = rising_edges(data["time"], data[node], threshold)
    f_hz = settled_frequency(edges, skip, settle_s, periods)
    if f_hz is None:
        raise ValueError(f"{path}: {edges.size} rising edges of {node}, too few for {periods} periods "
                         f"after {skip} edges and {settle_s:g} s")
    return f_hz


def pushing(frequencies):
    """Relative frequency change over relative supply change, from {supply_v: f_hz} at three supplies.

    The middle supply is the reference for both ratios. The sign is kept, so a ring that slows as the
    supply rises gives a negative figure.
    """
    if len(frequencies) != 3:
        raise ValueError(f"{len(frequencies)} supplies given, pushing needs three")
    checked = {}
    for supply, f_hz in frequencies.items():
        supply = check_number(supply, "supply", positive=True)
        checked[supply] = check_number(f_hz, f"frequency at {supply:g} V", positive=True)
    if len(checked) != 3:
        raise ValueError("two of the supplies are equal")
    low, nominal, high = sorted(checked)
    return ((checked[high] - checked[low]) / checked[nominal]) / ((high - low) / nominal)
