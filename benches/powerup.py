#!/usr/bin/env python3
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from dac_linearity import Garbled, publish  # noqa: E402

CURRENT = "i(vlaser)"
# the node differences listed beside the figures, largest first
LISTED = 10


def read_raw(path):
    """Names and the rows of values of an ngspice ASCII raw file."""
    try:
        with open(path) as stream:
            lines = stream.read().split("\n")
    except UnicodeDecodeError:
        raise Garbled(f"{path}: not an ASCII raw file") from None
    count, points, names = None, None, []
    for index, line in enumerate(lines):
        key, _, value = line.partition(":")
        if key in ("No. Variables", "No. Points"):
            if not value.strip().isdigit():
                raise Garbled(f"{path}: {line.strip()!r}")
            if key == "No. Variables":
                count = int(value)
            else:
                points = int(value)
        elif key == "Variables":
            if count is None:
                raise Garbled(f"{path}: variables listed before their count")
            names = [row.split()[1] for row in lines[index + 1:index + 1 + count] if len(row.split()) >= 2]
            if len(names) != count:
                raise Garbled(f"{path}: {len(names)} variables listed, expected {count}")
        elif key == "Values":
            words = " ".join(lines[index + 1:]).split()
            break
    else:
        raise Garbled(f"{path}: no values")
    if not names or points is None or len(words) != points * (count + 1):
        raise Garbled(f"{path}: {len(words)} words of values, expected {points} points of {count} variables")
    try:
        rows = [[float(word) for word in words[point * (count + 1) + 1:(point + 1) * (count + 1)]] for point in range(points)]
    except ValueError:
        raise Garbled(f"{path}: a value that is not a number") from None
    if not rows or not all(math.isfinite(value) for row in rows for value in row):
        raise Garbled(f"{path}: no points, or a value that is not finite")
    return names, rows


def compare(transient, operating):
    """The laser current at the end of the power-up and at the operating point, its drift over the
    kept window, and every node voltage present in both, largest difference first."""
    names, rows = transient
    point_names, point_rows = operating
    if len(point_rows) != 1:
        raise Garbled(f"the operating point has {len(point_rows)} points")
    end = dict(zip(names, rows[-1]))
    start = dict(zip(names, rows[0]))
    point = dict(zip(point_names, point_rows[0]))
    if CURRENT not in end or CURRENT not in point:
        raise Garbled(f"no {CURRENT} in the power-up or the operating point")
    if end.get("time", 0) <= start.get("time", 0):
        raise Garbled("the power-up kept fewer than two time points")
    nodes = sorted(((abs(end[name] - point[name]), name) for name in end if name.startswith("v(") and name in point), reverse=True)
    if not nodes:
        raise Garbled("no node voltage in both the power-up and the operating point")
    return end[CURRENT], point[CURRENT], end[CURRENT] - start[CURRENT], nodes


def figures(folder):
    powered, solved, moving, nodes = compare(read_raw(os.path.join(folder, "powerup_tran.raw")),
                                             read_raw(os.path.join(folder, "powerup_op.raw")))
    if solved == 0:
        raise Garbled("the operating point carries no laser current")
    with open(os.path.join(folder, "powerup_nodes.txt"), "w") as stream:
        stream.writelines(f"{name} {difference * 1e3:.6g} mV\n" for difference, name in nodes[:LISTED])
    return {"error_pct": abs(powered - solved) / abs(solved) * 100, "i_powerup_ma": powered * 1e3, "i_dc_ma": solved * 1e3,
            "drift_pct": abs(moving) / abs(solved) * 100, "node_mv": nodes[0][0] * 1e3}


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    return publish("powerup", lambda: figures(folder))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
