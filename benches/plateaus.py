import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from dac_linearity import Garbled, named  # noqa: E402
from settle import value_at  # noqa: E402

NAMES = ("plateaus", "start", "period", "hold")


def read_plateaus(path, count):
    """End times of the plateaus of a staircase and the hold of each, from the deck's lines
    "plateaus = COUNT", "start = FIRST_END", "period = PERIOD" and "hold = HOLD"."""
    found = named(path)
    unknown = sorted(set(found) - set(NAMES))
    if unknown:
        raise Garbled(f"{path}: {', '.join(unknown)} is none of {', '.join(NAMES)}")
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise Garbled(f"{path}: no {', '.join(missing)}")
    first, period, hold = found["start"], found["period"], found["hold"]
    if found["plateaus"] != count:
        raise Garbled(f"{path}: {found['plateaus']:g} plateaus, expected {count}")
    if not all(math.isfinite(value) and value > 0 for value in (first, period, hold)) or hold > period or hold > first:
        raise Garbled(f"{path}: the plateaus are not a rising staircase: start {first:g}, period {period:g}, hold {hold:g}")
    return [first + index * period for index in range(count)], hold


def settled(wave, ends):
    """The waveform at the end of every plateau."""
    if wave[-1][0] < ends[-1] * (1 - 1e-9):
        raise Garbled(f"the transient ends at {wave[-1][0] * 1e6:g} us, before the last plateau at {ends[-1] * 1e6:g} us")
    return [value_at(wave, min(end, wave[-1][0])) for end in ends]


def drift(wave, ends, hold):
    """Largest departure of the waveform from a plateau's final value over the plateau's second half."""
    finals = settled(wave, ends)
    found = 0.0
    for final, end in zip(finals, ends):
        inside = [value for time, value in wave if end - hold / 2 < time < end]
        found = max([found, abs(final - value_at(wave, end - hold / 2))] + [abs(final - value) for value in inside])
    return found
