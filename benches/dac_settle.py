#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from dac_linearity import CODES, Garbled, read  # noqa: E402

POINTS = (0, CODES - 1, 15, 16, 17)
SWEPT = (15, 16, 17)


def settled(points, swept):
    """Largest difference between a swept current and the operating point at the same code, in endpoint LSB."""
    at = dict(zip(POINTS, points))
    lsb = (at[CODES - 1] - at[0]) / (CODES - 1)
    if not lsb > 0:
        raise Garbled(f"the output falls or stays flat from code 0 to code {CODES - 1}")
    return max(abs(current - at[code]) / lsb for code, current in zip(SWEPT, swept))


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        value = settled(read(os.path.join(folder, "dac_points.txt"), POINTS),
                        read(os.path.join(folder, "dac_swept.txt"), SWEPT))
    except (OSError, Garbled) as error:
        print(f"dac_settle: {error}", file=sys.stderr)
        return 1
    print(f"settled_lsb = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
