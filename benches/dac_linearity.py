#!/usr/bin/env python3
import math
import os
import sys

CODES = 32


class Garbled(ValueError):
    pass


def pairs(path, first="code"):
    """(line number, first value, current) of every line of two finite numbers; anything else is garbled."""
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 2:
                raise Garbled(f"{path}:{number}: expected {first} and current, got {line.strip()!r}")
            try:
                value, current = float(words[0]), float(words[1])
            except ValueError:
                raise Garbled(f"{path}:{number}: not a number: {line.strip()!r}") from None
            if not (math.isfinite(value) and math.isfinite(current)):
                raise Garbled(f"{path}:{number}: not finite: {line.strip()!r}")
            yield number, value, current


def named(path):
    """{name: value} from the lines "NAME = VALUE" that ngspice prints, each name once and every value
    a finite number; any other line is garbled."""
    found = {}
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            if not line.strip():
                continue
            words = line.split("=")
            name = words[0].strip()
            if len(words) != 2 or not name.replace("_", "").isalnum():
                raise Garbled(f"{path}:{number}: expected 'NAME = VALUE', got {line.strip()!r}")
            if name in found:
                raise Garbled(f"{path}:{number}: {name} a second time")
            try:
                value = float(words[1])
            except ValueError:
                raise Garbled(f"{path}:{number}: not a number: {line.strip()!r}") from None
            if not math.isfinite(value):
                raise Garbled(f"{path}:{number}: not finite: {line.strip()!r}")
            found[name] = value
    return found


def read(path, codes=range(CODES)):
    """Currents at the given codes, in that order, from lines of code and current."""
    rows = [(code, current) for _, code, current in pairs(path)]
    if [round(code) for code, _ in rows] != list(codes) or any(abs(code - round(code)) > 1e-6 for code, _ in rows):
        raise Garbled(f"{path}: expected codes {list(codes)} in order, got {[code for code, _ in rows]}")
    return [current for _, current in rows]


def linearity(currents):
    lsb = (currents[-1] - currents[0]) / (len(currents) - 1)
    if not lsb > 0:
        raise Garbled(f"the output falls or stays flat from code 0 to code {len(currents) - 1}")
    dnl = [(currents[code] - currents[code - 1]) / lsb - 1 for code in range(1, len(currents))]
    inl = [(currents[code] - currents[0] - code * lsb) / lsb for code in range(len(currents))]
    return {
        "dnl_lsb": max(abs(value) for value in dnl),
        "inl_lsb": max(abs(value) for value in inl),
        "lsb_ua": lsb * 1e6,
        "fs_ma": currents[-1] * 1e3,
        "worst_dnl_code": 1 + max(range(len(dnl)), key=lambda index: abs(dnl[index])),
    }


def publish(script, figures):
    """Print the figures as signoff reads them, or the script's error and no figure."""
    try:
        found = figures()
    except (OSError, Garbled) as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "dac_codes.txt")
    return publish("dac_linearity", lambda: linearity(read(path)))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
