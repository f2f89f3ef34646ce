import sys

import pytest

from test_transfer import ROOT

sys.path.insert(0, str(ROOT / "benches"))
from dac_linearity import Garbled  # noqa: E402
from plateaus import drift, read_plateaus, settled  # noqa: E402

STEPS = "plateaus = 3.000000e+00\nstart = 2.000000e-03\nperiod = 1.001000e-04\nhold = 1.000000e-04\n\n"


def steps(tmp_path, replace=None):
    """The deck's steps file with the line of the same name replaced, or with one line more."""
    lines = STEPS.splitlines()
    if replace:
        name = replace.split(" ")[0]
        lines = [replace if line.split(" ")[0] == name else line for line in lines]
        if replace not in lines:
            lines.append(replace)
    path = tmp_path / "steps.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_ends_by_hand(tmp_path):
    # the first plateau ends at 2 ms, the next two 100.1 us apart
    ends, hold = read_plateaus(steps(tmp_path), 3)
    assert ends == pytest.approx([2e-3, 2.1001e-3, 2.2002e-3], abs=1e-15)
    assert hold == 1e-4


@pytest.mark.parametrize("line", ["start = 0", "start = -2e-3", "period = 0", "hold = -1e-4", "hold = nan",
                                  "start = inf", "hold = 1.002e-4", "start = 9.99e-5"])
def test_not_a_rising_staircase(tmp_path, line):
    # the last two: hold just past the period, and the first plateau just shorter than the hold
    with pytest.raises(Garbled, match="not a rising staircase|not finite"):
        read_plateaus(steps(tmp_path, line), 3)


@pytest.mark.parametrize("line", ["steps = 3", "start 2e-3", "start = 2e-3 = 1"])
def test_unknown_line(tmp_path, line):
    with pytest.raises(Garbled, match="'NAME = VALUE'|is none of"):
        read_plateaus(steps(tmp_path, line), 3)


def test_end_between_samples():
    # halfway from 1 at 1 ms to 3 at 3 ms
    assert settled([(0.0, 0.0), (1e-3, 1.0), (3e-3, 3.0)], [2e-3]) == pytest.approx([2.0], abs=1e-12)


@pytest.mark.parametrize("short, accepted", [(1e-10, True), (1e-8, False)])
def test_transient_end_against_the_last_plateau(short, accepted):
    # ngspice may stop a rounding short of the last end, and the value there is taken
    wave = [(0.0, 1.0), (2e-3 * (1 - short), 1.0)]
    if accepted:
        assert settled(wave, [1e-3, 2e-3]) == [1.0, 1.0]
    else:
        with pytest.raises(Garbled, match="before the last plateau"):
            settled(wave, [1e-3, 2e-3])


def test_transient_that_starts_after_the_first_end():
    with pytest.raises(Garbled, match="does not reach"):
        settled([(2.5e-3, 1.0), (3e-3, 1.0)], [2e-3, 2.5e-3])


def test_drift_of_a_ramp_by_hand():
    # a ramp of 1 over the whole 100 us hold moves by 0.5 over its second half
    wave = [(0.0, 0.0), (1.9e-3, 0.0), (2e-3, 1.0), (2.1e-3, 1.0)]
    assert drift(wave, [2e-3], 1e-4) == pytest.approx(0.5, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.3, -0.7), (-0.7, 0.3)])
def test_drift_takes_the_largest_departure_inside_the_second_half(first, second):
    # two bumps inside the second half of the plateau that return to its final value 1.0 before the end
    wave = [(0.0, 1.0), (1.96e-3, 1.0), (1.97e-3, 1.0 + first), (1.98e-3, 1.0), (1.99e-3, 1.0 + second), (2e-3, 1.0)]
    assert drift(wave, [2e-3], 1e-4) == pytest.approx(0.7, abs=1e-9)
