#!/usr/bin/env python3
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from dac_linearity import CODES, Garbled, linearity, named, publish, read  # noqa: E402
from plateaus import read_plateaus, settled  # noqa: E402
from settle import read_waveform  # noqa: E402

STEPPED = (15, 16, 17)
OPERATING_POINT = re.compile(r"op_(\d+)")


def sample(folder):
    """The laser current at the end of every code's plateau, written to dac_codes.txt."""
    ends, _ = read_plateaus(os.path.join(folder, "dac_steps.txt"), CODES)
    currents = settled(read_waveform(os.path.join(folder, "dac_tran.txt")), ends)
    with open(os.path.join(folder, "dac_codes.txt"), "w") as stream:
        stream.writelines(f"{code} {current:.12e}\n" for code, current in enumerate(currents))


def read_operating_points(path, codes=STEPPED):
    """{code: current} from the deck's lines "op_CODE = CURRENT"."""
    found = {}
    for name, current in named(path).items():
        match = OPERATING_POINT.fullmatch(name)
        if not match:
            raise Garbled(f"{path}: {name} is not an operating point 'op_CODE'")
        found[int(match.group(1))] = current
    if sorted(found) != sorted(codes):
        raise Garbled(f"{path}: operating points at codes {sorted(found)}, expected {list(codes)}")
    return found


def settled_lsb(currents, points):
    """Largest difference between the end of a stepped code's plateau and the operating point at that
    code, in endpoint LSB."""
    lsb = (currents[-1] - currents[0]) / (CODES - 1)
    if not lsb > 0:
        raise Garbled(f"the output falls or stays flat from code 0 to code {CODES - 1}")
    return max(abs(currents[code] - current) / lsb for code, current in points.items())


def figures(folder):
    sample(folder)
    currents = read(os.path.join(folder, "dac_codes.txt"))
    found = linearity(currents)
    points = read_operating_points(os.path.join(folder, "dac_ops.txt"))
    return {"dnl_lsb": found["dnl_lsb"], "inl_lsb": found["inl_lsb"], "lsb_ua": found["lsb_ua"],
            "worst_dnl_code": found["worst_dnl_code"], "settled_lsb": settled_lsb(currents, points)}


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    return publish("dac_channel", lambda: figures(folder))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
