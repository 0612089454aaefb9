import subprocess
import sys


def source_lines(levels, vdd):
    # static control inputs, each through a driver resistance and a wire load
    lines = []
    for name, level in levels.items():
        lines += [f"v{name}s {name}s 0 {level * vdd}",
                  f"r{name} {name}s {name} 10k",
                  f"cw{name} {name} 0 5f"]
    return lines


def run_deck(text, folder, name):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            stdout=log.open("w"), stderr=subprocess.STDOUT)
    messages = [line for line in log.read_text(errors="replace").splitlines()
                if line.lower().startswith(("error", "fatal")) or "simulation interrupted" in line.lower()
                or "timestep too small" in line.lower()]
    if result.returncode != 0 or messages:
        sys.exit(f"loop: ngspice failed on {deck} (exit {result.returncode}): "
                 + "; ".join(messages[:3]) + f"; see {log}")
