import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "transfer.py"
BENCH = ROOT / "benches" / "transfer.sp"
IDEAL = ROOT / "tests" / "cases" / "channel_ideal.sp"
GAIN = 6.25e-3
STEP = 500e-6
VIN = [round(-0.4 + 0.025 * index, 6) for index in range(33)]
START, HOLD, PERIOD = 2e-3, 100e-6, 100.1e-6


def ideal_bench(bench, gain=GAIN, bow=0.0, weights=None, bias_code=None):
    """The bench with the ideal channel in place of the cell, bits weighted as given."""
    weights = weights or [STEP * 2 ** bit for bit in range(5)]
    cell = IDEAL.read_text().replace("GAIN", f"{gain:.9e}").replace("BOW", f"{bow:.9e}")
    for bit, weight in enumerate(weights):
        cell = cell.replace(f"WEIGHT{bit}", f"{weight:.9e}")
    text = bench.read_text()
    if bias_code is not None:
        text, count = re.subn(r"\bbias_code=\d+", f"bias_code={bias_code}", text, count=1)
        assert count == 1, f"{bench.name} sets no bias_code"
    lines = text.splitlines()
    return "\n".join(lines[:-1] + [cell.rstrip(), lines[-1], ""])


def simulate(tmp_path, bench, **values):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    (tmp_path / "deck.sp").write_text(ideal_bench(bench, **values))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:]
    return tmp_path


def run(script, folder):
    done = subprocess.run([sys.executable, str(script), str(folder)], capture_output=True, text=True, timeout=60)
    found = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in done.stdout.splitlines() if " = " in line}
    return done.returncode, found, done.stderr


def assert_refused(script, folder):
    """The script must stop with its own one-line message and print no figure."""
    code, found, error = run(script, folder)
    assert code != 0 and not found, found
    assert error.startswith(f"{script.stem}: ") and "Traceback" not in error, error


def write_steps(path, count, start=START, period=PERIOD, hold=HOLD):
    values = {"plateaus": count, "start": start, "period": period, "hold": hold}
    path.write_text("".join(f"{name} = {value:.6e}\n" for name, value in values.items()) + "\n")


def plateau_waves(values, late=None, early=None):
    """Time and value of a staircase whose plateau k ends at values[k]. late and early move a plateau
    by the given amount over the second or the first half of its hold, ending at its value."""
    late, early = late or {}, early or {}
    rows = []
    for index, value in enumerate(values):
        end = START + index * PERIOD
        begin = end - HOLD if index else 0.0
        second, first = late.get(index, 0.0), early.get(index, 0.0)
        rows += [(begin, value - second - first), (end - HOLD / 2, value - second), (end, value)]
    return rows + [(rows[-1][0] + HOLD / 10, values[-1])]


def write_wave(path, rows):
    path.write_text("".join(f" {time!r} {value!r} \n" for time, value in rows))


def write(folder, currents, vin=VIN, late=None, early=None):
    """transfer_tran.txt, transfer_vin.txt and transfer_steps.txt as the deck writes them."""
    write_wave(folder / "transfer_tran.txt", plateau_waves(currents, late, early))
    write_wave(folder / "transfer_vin.txt", plateau_waves(vin))
    write_steps(folder / "transfer_steps.txt", len(currents))


def bowed(gain, bow):
    return [17.5e-3 + gain * x + bow * x * x for x in VIN]


def bow_for(inl_pct, gain=GAIN):
    # On the 33 points the mean of x^2 is 34/96 of 0.16 V^2, so the deviation of bow * x^2 from its
    # line is largest at the ends, bow * 0.16 * 62/96. The span is 0.8 V * gain.
    return inl_pct / 100 * 0.8 * gain / (0.16 * 62 / 96)


def test_square_law_bow_by_hand(tmp_path):
    # 3e-4 A/V^2: 3e-4 * 0.16 * 62/96 = 31.0 uA at either end, against a span of 5 mA
    write(tmp_path, bowed(GAIN, 3e-4))
    code, found, _ = run(SCRIPT, tmp_path)
    assert code == 0
    assert found["inl_pct"] == pytest.approx(0.62, abs=1e-5)
    assert found["span_ma"] == pytest.approx(5.0, abs=1e-8)
    # a symmetric bow leaves the slope of the least-squares line at the linear term
    assert found["gain_ms"] == pytest.approx(GAIN * 1e3, rel=1e-9)
    assert found["settled_pct"] == 0


def test_falling_output_keeps_its_sign(tmp_path):
    write(tmp_path, bowed(-GAIN, 3e-4))
    code, found, _ = run(SCRIPT, tmp_path)
    assert code == 0
    assert found["span_ma"] == pytest.approx(-5.0, abs=1e-8)
    assert found["inl_pct"] == pytest.approx(0.62, abs=1e-5)
    assert found["gain_ms"] == pytest.approx(-GAIN * 1e3, rel=1e-9)


@pytest.mark.parametrize("target", [0.99, 1.01])
def test_inl_either_side_of_the_limit(tmp_path, target):
    write(tmp_path, bowed(GAIN, bow_for(target)))
    code, found, _ = run(SCRIPT, tmp_path)
    assert code == 0
    assert found["inl_pct"] == pytest.approx(target, abs=1e-5)
    assert (found["inl_pct"] > 1.0) == (target > 1.0)


@pytest.mark.parametrize("span", [4.749, 4.751, 5.249, 5.251])
def test_span_either_side_of_the_limits(tmp_path, span):
    write(tmp_path, bowed(span * 1e-3 / 0.8, 0.0))
    code, found, _ = run(SCRIPT, tmp_path)
    assert code == 0
    assert found["span_ma"] == pytest.approx(span, abs=1e-6)
    assert (4.75 <= found["span_ma"] <= 5.25) == (4.75 < span < 5.25)


@pytest.mark.parametrize("early, late", [(10e-6, -30e-6), (-30e-6, 10e-6)])
def test_worst_deviation_first_or_last(tmp_path, early, late):
    # spikes at -300 mV and +300 mV on a straight line: the fit moves by their mean, (early + late)/33,
    # and tilts by (late - early) * 0.3 V / 1.87 V^2, the sum of x^2 over the points
    currents = [17.5e-3 + GAIN * x + (early if x == -0.3 else late if x == 0.3 else 0.0) for x in VIN]
    write(tmp_path, currents)
    code, found, _ = run(SCRIPT, tmp_path)
    assert code == 0
    mean, tilt = (early + late) / 33, (late - early) * 0.3 / 1.87
    worst = max(abs(early - mean + tilt * 0.3), abs(late - mean - tilt * 0.3))
    assert worst == pytest.approx(27.47e-6, abs=0.01e-6)
    assert found["inl_pct"] == pytest.approx(worst / 5e-3 * 100, abs=1e-5)


@pytest.mark.parametrize("moving, settled", [(0.499e-6, 0.00998), (0.501e-6, 0.01002)])
def test_settled_either_side_of_the_limit(tmp_path, moving, settled):
    # 0.499 uA and 0.501 uA over the second half of plateau 10, against the span of 5 mA
    write(tmp_path, bowed(GAIN, 0.0), late={10: moving})
    code, found, _ = run(SCRIPT, tmp_path)
    assert code == 0
    assert found["settled_pct"] == pytest.approx(settled, abs=1e-8)
    assert (found["settled_pct"] > 0.01) == (moving > 0.5e-6)


@pytest.mark.parametrize("first, last", [(0.2e-6, -0.6e-6), (-0.6e-6, 0.2e-6)])
def test_unequal_drift_both_orders(tmp_path, first, last):
    # the larger drift, 0.6 uA of 5 mA, on the first or the last plateau
    write(tmp_path, bowed(GAIN, 0.0), late={0: first, 32: last})
    code, found, _ = run(SCRIPT, tmp_path)
    assert code == 0
    assert found["settled_pct"] == pytest.approx(0.012, abs=1e-8)


def test_drift_in_the_first_half_does_not_count(tmp_path):
    write(tmp_path, bowed(GAIN, 0.0), early={10: 5e-6, 11: -5e-6})
    code, found, _ = run(SCRIPT, tmp_path)
    assert code == 0
    assert found["settled_pct"] == 0
    assert found["span_ma"] == pytest.approx(5.0, abs=1e-8)


def test_ideal_channel_through_the_bench(tmp_path):
    # Every plateau ends on the DC solution of the ideal cell, so the bow of 3e-4 A/V^2 reads as in
    # the hand case above: 31.0 uA against 6.25 mS * 0.8 V = 5 mA, 0.62 %.
    simulate(tmp_path, BENCH, bow=3e-4)
    code, found, _ = run(SCRIPT, tmp_path)
    assert code == 0
    rows = (tmp_path / "transfer.txt").read_text().split()
    assert float(rows[0]) == pytest.approx(-0.4, abs=1e-9) and float(rows[-2]) == pytest.approx(0.4, abs=1e-9)
    assert found["inl_pct"] == pytest.approx(0.62, abs=1e-4)
    assert found["span_ma"] == pytest.approx(5.0, abs=1e-6)
    assert found["settled_pct"] < 1e-6


@pytest.mark.parametrize("damage", ["no_current", "no_input", "no_steps", "count", "word", "no_hold", "twice",
                                    "hold", "short", "current_nan", "input_nan", "flat", "shrunk", "backwards"])
def test_missing_or_garbled_output_fails(tmp_path, damage):
    write(tmp_path, bowed(GAIN, 3e-4))
    steps = tmp_path / "transfer_steps.txt"
    lines = steps.read_text().splitlines()
    if damage == "no_current":
        (tmp_path / "transfer_tran.txt").unlink()
    elif damage == "no_input":
        (tmp_path / "transfer_vin.txt").unlink()
    elif damage == "no_steps":
        steps.unlink()
    elif damage == "count":
        write_steps(steps, 32)
    elif damage == "word":
        steps.write_text("\n".join(lines).replace("period = 1.001000e-04", "period = long") + "\n")
    elif damage == "no_hold":
        steps.write_text("\n".join(lines[:3]) + "\n")
    elif damage == "twice":
        steps.write_text("\n".join(lines[:3] + lines[2:]) + "\n")
    elif damage == "hold":
        write_steps(steps, 33, hold=2 * HOLD)
    elif damage == "short":
        # ends on the plateau before the last
        write_wave(tmp_path / "transfer_tran.txt", plateau_waves(bowed(GAIN, 3e-4))[:-4])
    elif damage in ("current_nan", "input_nan"):
        wave = tmp_path / ("transfer_tran.txt" if damage == "current_nan" else "transfer_vin.txt")
        rows = wave.read_text().splitlines()
        rows[20] = rows[20].split()[0] + " nan"
        wave.write_text("\n".join(rows) + "\n")
    elif damage == "flat":
        write(tmp_path, [1e-3] * len(VIN))
    elif damage == "shrunk":
        write(tmp_path, bowed(GAIN, 3e-4), [x / 2 for x in VIN])
    else:
        vin = list(VIN)
        vin[5], vin[6] = vin[6], vin[5]
        write(tmp_path, bowed(GAIN, 3e-4), vin)
    assert_refused(SCRIPT, tmp_path)
