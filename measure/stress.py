import argparse
import collections
import os
import pathlib
import re
import sys

import numpy

from .figures import report, run_inputs
from .waveform import read_table

KIT_PREFIX = "sky130_fd_pr__"
GROUND = ("0", "gnd")
SHOWN_SHARE = 0.9

# volts across any two terminals, and the group that a figure collects; a name ending in * covers
# every fixed width of that device
LIMITS = {
    "nfet_01v8": (1.98, "1v8"),
    "nfet_01v8_lvt": (1.98, "1v8"),
    "pfet_01v8": (1.98, "1v8"),
    "pfet_01v8_lvt": (1.98, "1v8"),
    "pfet_01v8_hvt": (1.98, "1v8"),
    # the drains are rated higher, but every pair is held to the gate oxide's 5 V
    "nfet_g5v0d10v5": (5.5, "5v"),
    "pfet_g5v0d10v5": (5.5, "5v"),
    "nfet_05v0_nvt": (5.5, "5v"),
    "pnp_05v5_*": (5.5, None),
    # SKY130 PDK documentation, Device Details, "MiM capacitors": |V(c0) - V(c1)| from 0 to 5.0 V
    "cap_mim_m3_1": (5.0, None),
    "cap_mim_m3_2": (5.0, None),
    # the same document, "P+ poly precision resistors" and "P- poly precision resistors": 0 to
    # 5.0 V between the ends; the substrate pin is held to it too
    "res_high_po*": (5.0, None),
    "res_xhigh_po*": (5.0, None),
}

INLINE_COMMENT = re.compile(r"(?:^|\s);|\s\$(?:\s|$)")
Device = collections.namedtuple("Device", "instance kind nodes limit group")
Stress = collections.namedtuple("Stress", "volts high low file at")


def kit_limit(kind):
    short = kind[len(KIT_PREFIX):]
    if short in LIMITS:
        return LIMITS[short]
    for name, entry in LIMITS.items():
        if name.endswith("*") and short.startswith(name[:-1]):
            return entry
    raise ValueError(f"kit device type {kind} has no voltage limit")


def in_kit(path, kit_root):
    if "/libs.tech/" in str(path):
        return True
    if not kit_root:
        return False
    return pathlib.Path(os.path.abspath(path)).is_relative_to(os.path.abspath(kit_root))


def read_cards(path, kit_root, deck=False, active=()):
    # (place, text) of each card, with includes spliced in and continuation lines joined
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from error
    if path.resolve() in active:
        raise ValueError(f"{path}: includes itself")
    active = (*active, path.resolve())

    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        if deck and number == 1:
            continue
        line = INLINE_COMMENT.split(line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"{path.name}:{number}: continuation line with nothing before it")
            lines[-1][1] += " " + line[1:].strip()
        else:
            lines.append([f"{path.name}:{number}", line])

    cards = []
    for place, line in lines:
        words = line.split()
        keyword = words[0].lower()
        # ngspice reads on past an .end in an included file
        if keyword == ".end" and deck:
            break
        if keyword == ".end":
            continue
        if keyword not in (".include", ".inc", ".lib"):
            cards.append((place, line))
            continue
        if len(words) < 2:
            raise ValueError(f"{place}: {keyword} without a path")
        included = path.parent / words[1].strip("\"'")
        if in_kit(included, kit_root):
            continue
        if keyword == ".lib":
            raise ValueError(f"{place}: .lib of {included}, outside the kit, is not followed")
        cards += read_cards(included, kit_root, active=active)
    return cards


def parameters_start(words):
    return next((k for k, word in enumerate(words) if "=" in word or word == "params:"), len(words))


def split_call(words, place):
    # the subcircuit's name is the last word before its parameters
    end = parameters_start(words)
    if end < 2:
        raise ValueError(f"{place}: no subcircuit named in '{' '.join(words)}'")
    return words[1:end - 1], words[end - 1]


def read_netlist(path, kit_root):
    definitions = {}
    top = []
    global_nodes = set()
    opened = None
    body = top
    in_control = False
    for place, card in read_cards(path, kit_root, deck=True):
        words = re.sub(r"\s*=\s*", "=", card.lower()).split()
        keyword = words[0]
        if in_control:
            in_control = keyword != ".endc"
            continue
        if keyword == ".control":
            in_control = True
        elif keyword == ".global":
            global_nodes.update(words[1:])
        elif keyword == ".subckt":
            if opened:
                raise ValueError(f"{place}: .subckt inside .subckt {opened[0]}")
            if len(words) < 2:
                raise ValueError(f"{place}: .subckt without a name")
            body = []
            opened = (words[1], words[2:parameters_start(words)], body, place)
        elif keyword == ".ends":
            if not opened:
                raise ValueError(f"{place}: .ends without .subckt")
            # ngspice keeps a subcircuit's first definition
            definitions.setdefault(opened[0], opened[1:])
            opened = None
            body = top
        elif keyword.startswith("x"):
            nodes, name = split_call(words, place)
            body.append((place, keyword, nodes, name))
    if opened:
        raise ValueError(f"{opened[3]}: .subckt {opened[0]} has no .ends")
    return definitions, top, global_nodes


def kit_devices(path, kit_root):
    definitions, top, global_nodes = read_netlist(path, kit_root)
    devices = []

    def walk(instances, prefix, pins, parents):
        for place, name, nodes, subcircuit in instances:
            full = []
            for node in nodes:
                if node in GROUND:
                    full.append("0")
                elif node in pins:
                    full.append(pins[node])
                elif node in global_nodes:
                    full.append(node)
                else:
                    full.append(prefix + node)
            instance = prefix + name
            if subcircuit.startswith(KIT_PREFIX):
                try:
                    limit, group = kit_limit(subcircuit)
                except ValueError as error:
                    raise ValueError(f"{place}: {instance}: {error}") from None
                devices.append(Device(instance, subcircuit, tuple(full), limit, group))
                continue
            if subcircuit not in definitions:
                raise ValueError(f"{place}: {instance} calls {subcircuit}, which is defined nowhere")
            if subcircuit in parents:
                raise ValueError(f"{place}: {instance} calls {subcircuit} inside itself")
            names, body, _ = definitions[subcircuit]
            if len(names) != len(full):
                raise ValueError(f"{place}: {instance} gives {len(full)} nodes to {subcircuit}, "
                                 f"which has {len(names)} pins")
            walk(body, instance + ".", dict(zip(names, full)), parents | {subcircuit})

    walk(top, "", {}, frozenset())
    if not devices:
        raise ValueError(f"{path}: no kit device in the netlist")
    return devices


def read_stress(path):
    headers, table = read_table(path)
    names = [re.sub(r"^v\((.+)\)$", r"\1", name.lower()) for name in headers]
    if names[0] == "time" and numpy.any(numpy.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path.name}: time is not strictly increasing")

    # columns are looked up by node name, so currents (vdd#branch) and device internals
    # (m.x1.m0#body) never match one, while Magic's node names may hold # themselves
    columns = {}
    for index, name in enumerate(names):
        if name == "time" and index > 0:
            continue
        if name in columns:
            if not numpy.array_equal(columns[name], table[:, index]):
                raise ValueError(f"{path.name}: two columns {name} differ")
            continue
        columns[name] = table[:, index]
    return names[0], table[:, 0], columns


def sample_name(scale_name, scale, row):
    if scale_name == "time":
        return f"{scale[row]:.6g} s"
    if scale.size == 1:
        return "operating point"
    return f"{scale_name} {scale[row]:.6g}"


def file_stress(devices, path):
    # the largest voltage between any two terminals of each device that this file covers
    scale_name, scale, columns = read_stress(path)
    ground = numpy.zeros(scale.size)
    found = {}
    for number, device in enumerate(devices):
        if not all(node == "0" or node in columns for node in device.nodes):
            continue
        volts = numpy.array([ground if node == "0" else columns[node] for node in device.nodes])
        spans = volts.max(axis=0) - volts.min(axis=0)
        row = int(numpy.argmax(spans))
        high = device.nodes[int(numpy.argmax(volts[:, row]))]
        low = device.nodes[int(numpy.argmin(volts[:, row]))]
        found[number] = Stress(float(spans[row]), high, low, path.name,
                               sample_name(scale_name, scale, row))
    return found, set(columns)


def device_stress(devices, paths):
    worst = {}
    held = set()
    for path in paths:
        found, names = file_stress(devices, path)
        held |= names
        for number, stress in found.items():
            if number not in worst or stress.volts > worst[number].volts:
                worst[number] = stress

    for number, device in enumerate(devices):
        missing = [node for node in device.nodes if node != "0" and node not in held]
        if missing:
            raise ValueError(f"no stress file holds node {missing[0]} of {device.instance}")
        if number not in worst:
            raise ValueError(f"no stress file holds all nodes of {device.instance} together")
    return [worst[number] for number in range(len(devices))]


def table(devices, stresses):
    shown = sorted(((stress.volts / device.limit, device, stress)
                    for device, stress in zip(devices, stresses)
                    if stress.volts > SHOWN_SHARE * device.limit),
                   key=lambda entry: -entry[0])
    lines = [f"kit devices above {100 * SHOWN_SHARE:.0f} % of their voltage limit, worst first; "
             "V is the largest voltage between the two nodes, the first node the higher", ""]
    if not shown:
        return "\n".join(lines + ["none", ""])
    lines += ["| instance | type | nodes | V | limit V | ratio | file | at |",
              "|---|---|---|---|---|---|---|---|"]
    for ratio, device, stress in shown:
        lines.append(f"| {device.instance} | {device.kind} | {stress.high}, {stress.low} | "
                     f"{stress.volts:.4g} | {device.limit:g} | {ratio:.3f} | {stress.file} | "
                     f"{stress.at} |")
    return "\n".join(lines + [""])


def measure(options):
    folder, _ = run_inputs(options)
    devices = kit_devices(folder / "run.sp", os.environ.get("PDK_ROOT"))
    paths = sorted(folder.glob("stress_*.dat"))
    if not paths:
        raise ValueError(f"{folder}: no stress_*.dat file")
    stresses = device_stress(devices, paths)

    ratios = [stress.volts / device.limit for device, stress in zip(devices, stresses)]
    figures = {
        "overstressed_devices": sum(stress.volts > device.limit
                                    for device, stress in zip(devices, stresses)),
        "stress_worst_ratio": max(ratios),
    }
    # a group with no device in this netlist prints no figure, so a row that judges it fails
    for group in ("1v8", "5v"):
        volts = [stress.volts for device, stress in zip(devices, stresses) if device.group == group]
        if volts:
            figures[f"stress_{group}_max_v"] = max(volts)

    (folder / "stress_table.md").write_text(table(devices, stresses))
    worst = ratios.index(max(ratios))
    device, stress = devices[worst], stresses[worst]
    sys.stdout.write(f"worst stress: {device.instance} ({device.kind}), {stress.volts:.4g} V "
                     f"between {stress.high} and {stress.low}, limit {device.limit:g} V, "
                     f"in {stress.file} at {stress.at}\n")
    return figures


def arguments():
    parser = argparse.ArgumentParser(prog="python3 -m measure.stress")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"),
                        help="the corner's supply; the limits do not depend on it")
    return parser.parse_args()


if __name__ == "__main__":
    arguments_given = arguments()
    sys.exit(report("measure.stress", lambda: measure(arguments_given)))
