"""Spread of tracking over the pair bench's mismatch samples"""

import math
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^track_pct\s*=\s*([-+\d.eE]+)\s*$", re.M)
LIMIT = 4.0


def read_samples(folder):
    """track_pct of each sample folder, or None where the sample gave no value."""
    samples = sorted(Path(folder).glob("*_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    values = {}
    for sample in samples:
        # a deck bench prints its figures in post.log, a command bench in command.log
        found = []
        for name in ("command.log", "post.log"):
            log = sample / name
            if log.is_file():
                found += FIGURE.findall(log.read_text(errors="replace"))
        values[sample.name] = float(found[-1]) if found else None
    return values


def summary(values, expected):
    if len(values) != expected:
        raise SystemExit(f"found {len(values)} sample folders, expected {expected}")
    measured = [value for value in values.values() if value is not None]
    if len(measured) < 2:
        raise SystemExit("fewer than two samples gave a value")
    mean = sum(measured) / len(measured)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in measured) / (len(measured) - 1))
    failed = sorted(name for name, value in values.items() if value is None)
    over = sorted(name for name, value in values.items() if value is not None and value > LIMIT)
    lines = [
        f"samples {expected}, measured {len(measured)}, no value {len(failed)}",
        f"track_pct mean {mean:.3f} %, sigma {sigma:.3f} %, largest {max(measured):.3f} %",
        f"over {LIMIT} %: {len(over)}",
    ]
    lines += [f"no value: {name}" for name in failed]
    lines += [f"over the limit: {name} {values[name]:.3f} %" for name in over]
    lines += [f"{name}: " + ("no value" if value is None else f"{value:.3f} %") for name, value in values.items()]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    folder, expected = sys.argv[1], int(sys.argv[2])
    text = summary(read_samples(folder), expected)
    print(text, end="")
    (Path(folder) / "summary.txt").write_text(text)
