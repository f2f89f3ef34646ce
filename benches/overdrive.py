#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from settle import BAND, WINDOW, Unusable, level, moved, read_edges, read_waveform, settling  # noqa: E402


def recovery(wave, start, end, sign):
    """Recovery after a return edge: the output, overdriven to the side of sign, must come back
    within BAND of its final value."""
    driven = level(wave, start - WINDOW, start)
    final = level(wave, end - WINDOW, end)
    if final == 0:
        raise Unusable(f"the output after the return at {start * 1e9:g} ns settles at zero")
    if not moved(final, driven, sign):
        raise Unusable(f"the overdrive before {start * 1e9:g} ns moves the output by {(driven - final) * 1e6:+.4g} uA, "
                       f"expected a move {'up' if sign > 0 else 'down'}")
    return settling(wave, start, end, final, BAND * abs(final))


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        wave = read_waveform(os.path.join(folder, "overdrive.txt"))
        edges = read_edges(os.path.join(folder, "overdrive_edges.txt"), ("positive", "negative"))
        positive = recovery(wave, *edges["positive"], 1)
        negative = recovery(wave, *edges["negative"], -1)
    except (OSError, Unusable) as error:
        print(f"overdrive: {error}", file=sys.stderr)
        return 1
    print(f"t_recover_ns = {max(positive, negative) * 1e9:.6g}")
    print(f"t_recover_pos_ns = {positive * 1e9:.6g}")
    print(f"t_recover_neg_ns = {negative * 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
