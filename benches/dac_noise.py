#!/usr/bin/env python3
import math
import os
import re
import sys

TOTAL = "onoise_total"


class Garbled(ValueError):
    pass


def read(path):
    """{name: value} of the integrated output noise, in A^2."""
    found = {}
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            if not line.strip():
                continue
            match = re.fullmatch(r"\s*(\S.*?)\s*=\s*(\S+)\s*", line)
            if not match:
                raise Garbled(f"{path}:{number}: expected name = value, got {line.strip()!r}")
            name, text = match.groups()
            try:
                value = float(text)
            except ValueError:
                raise Garbled(f"{path}:{number}: not a number: {line.strip()!r}") from None
            if not math.isfinite(value):
                raise Garbled(f"{path}:{number}: {name} is {text}")
            found[name] = value
    if TOTAL not in found:
        raise Garbled(f"{path}: no {TOTAL}")
    if not found[TOTAL] > 0:
        raise Garbled(f"{path}: {TOTAL} is {found[TOTAL]:g}, not a positive noise power")
    return found


def sources(values):
    """The integrated noise of each source: the onoise_total entries that no other entry refines."""
    names = [name for name in values if name.startswith(TOTAL) and name != TOTAL]
    parts = set()
    for name in names:
        for cut in (name.rfind("."), name.rfind("_")):
            if cut > len(TOTAL) and name[:cut] in values:
                parts.add(name)
    return {name: values[name] for name in names if name not in parts}


def figures(values):
    negative = sum(value for value in sources(values).values() if value < 0)
    return {"noise_ua": math.sqrt(values[TOTAL]) * 1e6, "negative_ppm": -negative / values[TOTAL] * 1e6}


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "dac_noise.txt")
    try:
        found = figures(read(path))
    except (OSError, Garbled) as error:
        print(f"dac_noise: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
