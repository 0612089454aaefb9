import math
from pathlib import Path


def read(path):
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        if len(fields) != 2:
            raise ValueError(f"{path}:{number}: expected 'name value', got {line!r}")
        name, value = fields
        if name in values:
            raise ValueError(f"{path}:{number}: {name} given twice")
        try:
            values[name] = float(value)
        except ValueError:
            values[name] = value
        if isinstance(values[name], float) and not math.isfinite(values[name]):
            raise ValueError(f"{path}:{number}: {name} is not a finite number")
    return values


def write(path, values, title):
    lines = [f"# {title}"]
    for name, value in values.items():
        if isinstance(value, str):
            lines.append(f"{name} {value}")
        else:
            if not math.isfinite(value):
                raise ValueError(f"{name} is not a finite number")
            lines.append(f"{name} {value:.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


def table(values, prefix, count):
    return [values[f"{prefix}_{index}"] for index in range(int(count))]
