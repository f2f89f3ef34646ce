import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "dac_linearity.py"
BENCH = ROOT / "benches" / "dac_cell.sp"
IDEAL = ROOT / "tests" / "cases" / "dac_ideal.sp"
STEP = 500e-6


def ideal(errors=None):
    currents, level = [], 0.0
    for code in range(32):
        if code:
            level += STEP + (errors or {}).get(code, 0.0)
        currents.append(level)
    return currents


def ideal_bench(bench, currents):
    """The bench with the cell and its start values replaced by an ideal DAC of the given currents."""
    table = ", ".join(f"{code}, {current:.9e}" for code, current in enumerate(currents))
    lines = [line for line in bench.read_text().splitlines() if not line.lower().startswith(("xdut", ".nodeset"))]
    return "\n".join(lines[:-1] + [IDEAL.read_text().replace("CODE_TABLE", table), lines[-1], ""])


def simulate(tmp_path, currents, bench=BENCH):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    (tmp_path / "deck.sp").write_text(ideal_bench(bench, currents))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:]
    return tmp_path / "dac_codes.txt"


def figures(path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True, timeout=60)
    return done.returncode, {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in done.stdout.splitlines() if " = " in line}


def test_ideal_steps(tmp_path):
    code, found = figures(simulate(tmp_path, ideal()))
    assert code == 0
    assert found["dnl_lsb"] < 1e-4 and found["inl_lsb"] < 1e-4
    assert found["lsb_ua"] == pytest.approx(500.0, abs=0.05)
    assert found["fs_ma"] == pytest.approx(15.5, abs=1e-4)


@pytest.mark.parametrize("target", [0.49, 0.51])
def test_single_step_either_side_of_half_lsb(tmp_path, target):
    # a step of (1 + d) endpoint LSB at code 16 needs an error e with 31 (STEP + e) = (1 + d) (31 STEP + e)
    error = (1 + target) * 31 * STEP - 31 * STEP
    error /= 31 - (1 + target)
    code, found = figures(simulate(tmp_path, ideal({16: error})))
    assert code == 0
    assert found["dnl_lsb"] == pytest.approx(target, abs=2e-4)
    assert (found["dnl_lsb"] > 0.5) == (target > 0.5)
    assert found["worst_dnl_code"] == 16


@pytest.mark.parametrize("first, second", [(0.3, -0.6), (-0.6, 0.3)])
def test_unequal_steps_both_orders(tmp_path, first, second):
    code, found = figures(simulate(tmp_path, ideal({5: first * STEP, 20: second * STEP})))
    assert code == 0
    lsb = (31 * STEP + (first + second) * STEP) / 31
    worst = max(abs((1 + first) * STEP / lsb - 1), abs((1 + second) * STEP / lsb - 1))
    assert found["dnl_lsb"] == pytest.approx(worst, abs=2e-4)
    assert found["worst_dnl_code"] == (5 if abs(first) > abs(second) else 20)


def test_inl_against_hand_calculation(tmp_path):
    # one step 0.25 LSB long at code 10: the LSB grows by 0.25/31, code 9 sits 9 * 0.25/31 below the
    # endpoint line and code 10 sits (0.25 - 10 * 0.25/31) / (1 + 0.25/31) = 0.168 LSB above it
    code, found = figures(simulate(tmp_path, ideal({10: 0.25 * STEP})))
    assert code == 0
    lsb = STEP * (1 + 0.25 / 31)
    assert found["inl_lsb"] == pytest.approx((10.25 * STEP - 10 * lsb) / lsb, abs=2e-4)
    assert found["inl_lsb"] == pytest.approx(0.1680, abs=2e-4)
    assert found["lsb_ua"] == pytest.approx(504.03, abs=0.01)


def test_missing_output_fails(tmp_path):
    code, found = figures(tmp_path / "dac_codes.txt")
    assert code != 0 and not found


@pytest.mark.parametrize("damage", ["truncated", "word", "nan", "falling"])
def test_garbled_output_fails(tmp_path, damage):
    path = simulate(tmp_path, ideal())
    lines = path.read_text().splitlines()
    if damage == "truncated":
        lines = lines[:-1]
    elif damage == "word":
        lines[7] = lines[7].split()[0] + " error"
    elif damage == "nan":
        lines[7] = lines[7].split()[0] + " nan"
    else:
        lines = [f"{code} {-float(current)}" for code, current in (line.split() for line in lines)]
    path.write_text("\n".join(lines) + "\n")
    code, found = figures(path)
    assert code != 0 and not found
