import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss", "ff"]

# what each bench's figures come from: the ring, the divide-by-2, the prescaler and the output buffer
# are drawn and extracted, the other blocks are schematics
DRAWN = "extracted ring, divide-by-2, prescaler and outbuf"
SOURCES = {"ring": f"{DRAWN}, schematic V-to-I and bias", "loop": f"{DRAWN}, other blocks' schematics",
           "model": "model fitted to the extracted cells and the schematics", "logic": "model",
           "temperature": "model", "ring_alone": "extracted ring",
           "tempset": f"{DRAWN}, schematic V-to-I and bias, against the committed set",
           "tspc2_alone": "extracted divide-by-2", "prescaler_alone": "extracted prescaler",
           "outbuf_alone": "extracted outbuf",
           "duty": f"{DRAWN}, schematic V-to-I and bias, mismatch samples",
           "flow": "routed logic, stock OpenROAD flow",
           "supply": f"{DRAWN}, other blocks' schematics", "supply_tone": f"{DRAWN}, other blocks' schematics",
           "reference": "schematic bandgap", "regulator": "schematic regulator, doubler and bandgap",
           "vtoi": "schematic V-to-I for the rail and bias"}
FIGURE_SOURCES = {"model.rj_ps": "estimate from the extracted cells and the schematics",
                  "loop.model_error_pct": "model and transistors with the extracted cells"}


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts)


def holds(row, value):
    return row.get("min", -float("inf")) <= value <= row.get("max", float("inf"))


# a corner run with mismatch samples shows the span of its samples
def corner_cell(measured, corner):
    if corner in measured:
        return f"{measured[corner][0]:g}"
    samples = [value for where, (value, _) in measured.items() if where.startswith(f"{corner} sample ")]
    if samples:
        return f"{min(samples):g} to {max(samples):g} ({len(samples)} samples)"
    # a row run at other temperatures of the corner shows each, as "value at T C"
    temperatures = sorted((float(where.split("temp=")[1]), value) for where, (value, _) in measured.items()
                          if where.startswith(f"{corner} temp="))
    return "; ".join(f"{value:g} at {temp:g} C" for temp, value in temperatures)


def main():
    paths = list(map(Path, sys.argv[1:]))
    limit_paths = [path for path in paths if path.suffix == ".toml"]
    value_paths = [path for path in paths if path.suffix != ".toml"]
    if not limit_paths or not value_paths:
        raise SystemExit("usage: results.py LIMITS_TOML [CONFIG_TOML ...] VALUES_CSV [VALUES_CSV ...]")
    rows = []
    for path in limit_paths:
        rows += tomllib.loads(path.read_text()).get("spec", [])
    if not rows:
        raise SystemExit("results.py: no [[spec]] rows in " + ", ".join(map(str, limit_paths)))
    values = {}
    for path in value_paths:
        with path.open() as handle:
            for record in csv.DictReader(handle):
                values.setdefault(record["row"], {})[record["where"]] = (float(record["value"]), record["netlist"])

    print("| Row | Limit | Unit | tt | ss | ff | Bench | Source | Status |")
    print("|---|---|---|---|---|---|---|---|---|")
    for row in rows:
        measured = values.get(row["name"], {})
        cells = [corner_cell(measured, corner) for corner in CORNERS]
        bench = row["figure"].split(".")[0]
        source = FIGURE_SOURCES.get(row["figure"], SOURCES.get(bench, "")) if measured else ""
        netlists = {netlist for _, netlist in measured.values()}
        if netlists - {"schematic", "configured", "layout"}:
            raise SystemExit(f"{row['name']}: netlist {sorted(netlists)} is not schematic, configured or layout")
        if not measured:
            status = "not measured"
        elif all(holds(row, value) for value, _ in measured.values()):
            status = "met"
        else:
            status = "missed"
        if row.get("stretch"):
            status += " (stretch)"
        print(f"| {row['name']} | {limit_text(row)} | {row.get('unit', '')} | "
              + " | ".join(cells) + f" | {bench} | {source} | {status} |")


if __name__ == "__main__":
    main()
