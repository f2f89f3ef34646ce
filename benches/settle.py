#!/usr/bin/env python3
import math
import os
import sys

WINDOW = 5e-9
BAND = 0.01
# below this share of the level a step is taken as none, since the window means differ by rounding
RESOLUTION = 1e-9

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from dac_linearity import Garbled as Unusable, pairs  # noqa: E402


def read_waveform(path):
    """Time and laser current from lines of two numbers, times rising."""
    rows = []
    for number, time, value in pairs(path, "time"):
        if rows and time < rows[-1][0]:
            raise Unusable(f"{path}:{number}: time runs backwards")
        rows.append((time, value))
    if len(rows) < 2:
        raise Unusable(f"{path}: {len(rows)} rows, too few for a waveform")
    return rows


def read_edges(path, names):
    """{name: (start, end)} from lines "edge NAME START END" that the deck wrote."""
    edges = {}
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 4 or words[0] != "edge":
                raise Unusable(f"{path}:{number}: expected 'edge NAME START END', got {line.strip()!r}")
            try:
                start, end = float(words[2]), float(words[3])
            except ValueError:
                raise Unusable(f"{path}:{number}: not a number: {line.strip()!r}") from None
            if not (math.isfinite(start) and math.isfinite(end) and 0 <= start and start + WINDOW < end):
                raise Unusable(f"{path}:{number}: the plateau after the edge is shorter than {WINDOW * 1e9:g} ns")
            edges[words[1]] = (start, end)
    missing = [name for name in names if name not in edges]
    if missing:
        raise Unusable(f"{path}: no edge {', '.join(missing)}")
    return edges


def value_at(wave, time):
    for (t0, v0), (t1, v1) in zip(wave, wave[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    raise Unusable(f"the waveform does not reach {time * 1e9:g} ns")


def level(wave, start, stop):
    """Time-weighted mean over a window, clipped to the start of the waveform."""
    start = max(start, wave[0][0])
    if not stop > start:
        raise Unusable(f"no waveform before {stop * 1e9:g} ns")
    points = [(start, value_at(wave, start))] + [row for row in wave if start < row[0] < stop] + [(stop, value_at(wave, stop))]
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def settling(wave, start, end, target, band):
    """Time from start until the waveform stays within band of target up to end."""
    if wave[-1][0] < end * (1 - 1e-9):
        raise Unusable(f"the waveform ends at {wave[-1][0] * 1e9:g} ns, before {end * 1e9:g} ns")
    inside = [row for row in wave if start <= row[0] <= end]
    outside = [index for index, (_, value) in enumerate(inside) if abs(value - target) > band]
    if not outside:
        return 0.0
    last = outside[-1]
    if last == len(inside) - 1:
        raise Unusable(f"the output is still outside {band * 1e6:.4g} uA of its final level at {end * 1e9:g} ns")
    (t0, v0), (t1, v1) = inside[last], inside[last + 1]
    boundary = target + math.copysign(band, v0 - target)
    return t0 + (t1 - t0) * (boundary - v0) / (v1 - v0) - start


def moved(before, after, sign):
    step = after - before
    return step * sign > RESOLUTION * max(abs(before), abs(after))


def step_settling(wave, start, end, sign):
    """Settling of one step: sign is that of the input edge, and the output must move the same way."""
    before = level(wave, start - WINDOW, start)
    after = level(wave, end - WINDOW, end)
    step = after - before
    if not moved(before, after, sign):
        raise Unusable(f"the edge at {start * 1e9:g} ns moves the output by {step * 1e6:+.4g} uA, "
                       f"expected a step {'up' if sign > 0 else 'down'}")
    return settling(wave, start, end, after, BAND * abs(step))


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        wave = read_waveform(os.path.join(folder, "settle.txt"))
        edges = read_edges(os.path.join(folder, "settle_edges.txt"), ("rise", "fall"))
        rise = step_settling(wave, *edges["rise"], 1)
        fall = step_settling(wave, *edges["fall"], -1)
    except (OSError, Unusable) as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    print(f"t_settle_ns = {max(rise, fall) * 1e9:.6g}")
    print(f"t_rise_ns = {rise * 1e9:.6g}")
    print(f"t_fall_ns = {fall * 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
