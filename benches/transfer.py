#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from dac_linearity import Garbled, pairs, publish  # noqa: E402
from plateaus import drift, read_plateaus, settled  # noqa: E402
from settle import read_waveform  # noqa: E402

LOW, HIGH = -0.4, 0.4
POINTS = 33
# the pins' differential voltage must meet each end of the sweep within this
END_TOLERANCE = 1e-3


def read(path):
    """Differential input and laser current of the sweep, checked to run from LOW to HIGH."""
    rows = [(vin, current) for _, vin, current in pairs(path, "input")]
    if len(rows) < POINTS:
        raise Garbled(f"{path}: {len(rows)} points, expected at least {POINTS}")
    if any(after <= before for (before, _), (after, _) in zip(rows, rows[1:])):
        raise Garbled(f"{path}: the input does not rise at every point")
    if abs(rows[0][0] - LOW) > END_TOLERANCE or abs(rows[-1][0] - HIGH) > END_TOLERANCE:
        raise Garbled(f"{path}: the sweep runs from {rows[0][0] * 1e3:g} mV to {rows[-1][0] * 1e3:g} mV, "
                      f"expected {LOW * 1e3:g} mV to {HIGH * 1e3:g} mV")
    return [vin for vin, _ in rows], [current for _, current in rows]


def line(vin, current):
    """Slope of the least-squares line, and the deviation of every point from it."""
    count = len(vin)
    mean_vin, mean_current = sum(vin) / count, sum(current) / count
    slope = (sum((x - mean_vin) * (y - mean_current) for x, y in zip(vin, current))
             / sum((x - mean_vin) ** 2 for x in vin))
    return slope, [y - mean_current - slope * (x - mean_vin) for x, y in zip(vin, current)]


def deviation(vin, current):
    return line(vin, current)[1]


def transfer(vin, current):
    span = current[-1] - current[0]
    if span == 0:
        raise Garbled("the laser current is the same at both ends of the sweep")
    slope, errors = line(vin, current)
    return {"inl_pct": max(abs(error) for error in errors) / abs(span) * 100, "span_ma": span * 1e3, "gain_ms": slope * 1e3}


def sample(folder):
    """Input and laser current at the end of every plateau of the staircase, written to transfer.txt,
    and the largest drift of the current over the second half of a plateau."""
    ends, hold = read_plateaus(os.path.join(folder, "transfer_steps.txt"), POINTS)
    current = read_waveform(os.path.join(folder, "transfer_tran.txt"))
    vin = read_waveform(os.path.join(folder, "transfer_vin.txt"))
    rows = zip(settled(vin, ends), settled(current, ends))
    with open(os.path.join(folder, "transfer.txt"), "w") as stream:
        stream.writelines(f"{x:.9e} {y:.12e}\n" for x, y in rows)
    return drift(current, ends, hold)


def figures(folder):
    moving = sample(folder)
    found = transfer(*read(os.path.join(folder, "transfer.txt")))
    found["settled_pct"] = moving / abs(found["span_ma"] * 1e-3) * 100
    return found


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    return publish("transfer", lambda: figures(folder))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
