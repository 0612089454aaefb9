import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MOSFET_RUNS = 2
CPU_SECONDS = {}


class SimulationError(RuntimeError):
    pass


def source_lines(levels, vdd):
    # static control inputs, each through a driver resistance and a wire load
    lines = []
    for name, level in levels.items():
        lines += [f"v{name}s {name}s 0 {level * vdd}",
                  f"r{name} {name}s {name} 10k",
                  f"cw{name} {name} 0 5f"]
    return lines


def corner_includes():
    # the corner's models and leaf cells as the sign-off tool hands them over, then the parents
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"{', '.join(missing)} not set")
    return [f".include {os.environ['SIGNOFF_HEADER']}",
            f".include {os.environ['SIGNOFF_NETLIST']}"]


def parent_includes(names=("pfd", "divider", "ring_loads", "tuning", "oscillator", "pll")):
    return [f".include {ROOT}/circuits/{name}.spice" for name in names]


def plain_deck(path):
    # a deck that signoff could run by itself: its title, the corner, then its own lines
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise SimulationError(f"{path}: empty deck")
    body = [line.replace("$ROOT", str(ROOT)) for line in lines[1:]]
    return "\n".join([lines[0]] + corner_includes() + body) + "\n"


def run_deck(text, folder, name):
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with log.open("w") as handle:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder,
                                   stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    returncode = os.waitstatus_to_exitcode(status)
    CPU_SECONDS[name] = usage.ru_utime + usage.ru_stime
    text = log.read_text(errors="replace")
    messages = [line for line in text.splitlines()
                if line.lower().startswith(("error", "fatal")) or "simulation interrupted" in line.lower()
                or "timestep too small" in line.lower()]
    if returncode != 0 or messages:
        raise SimulationError(f"ngspice failed on {deck} (exit {returncode}): "
                              + "; ".join(messages[:3]) + f"; see {log}")
    return text


def run_decks(jobs, folder):
    # jobs: (text, name) pairs, at most two transistor runs at a time
    with ThreadPoolExecutor(MOSFET_RUNS) as pool:
        futures = [pool.submit(run_deck, text, folder, name) for text, name in jobs]
        return [future.result() for future in futures]
