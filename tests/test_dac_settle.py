import subprocess
import sys
from pathlib import Path

import pytest

from test_dac_linearity import STEP, ideal, simulate

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "dac_settle.py"
BENCH = ROOT / "benches" / "dac_settle.sp"
sys.path.insert(0, str(ROOT / "benches"))
import dac_settle  # noqa: E402

LSB = STEP


def run(folder):
    done = subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True, timeout=60)
    found = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in done.stdout.splitlines() if " = " in line}
    return done.returncode, found


def write(folder, points, swept):
    (folder / "dac_points.txt").write_text("".join(f"{code} {value:.9e}\n" for code, value in zip(dac_settle.POINTS, points)))
    (folder / "dac_swept.txt").write_text("".join(f"{code} {value:.9e}\n" for code, value in zip(dac_settle.SWEPT, swept)))


def test_ideal_dac_through_the_bench(tmp_path):
    simulate(tmp_path, ideal(), BENCH)
    code, found = run(tmp_path)
    assert code == 0
    assert found["settled_lsb"] < 1e-6


@pytest.mark.parametrize("offset", [0.009, 0.011])
def test_offset_either_side_of_the_limit(tmp_path, offset):
    points = [0.0, 31 * LSB, 15 * LSB, 16 * LSB, 17 * LSB]
    write(tmp_path, points, [15 * LSB, (16 + offset) * LSB, 17 * LSB])
    code, found = run(tmp_path)
    assert code == 0
    assert found["settled_lsb"] == pytest.approx(offset, abs=1e-6)
    assert (found["settled_lsb"] > 0.01) == (offset > 0.01)


@pytest.mark.parametrize("first, second", [(0.004, -0.02), (-0.02, 0.004)])
def test_unequal_differences_both_orders(tmp_path, first, second):
    points = [0.0, 31 * LSB, 15 * LSB, 16 * LSB, 17 * LSB]
    write(tmp_path, points, [(15 + first) * LSB, 16 * LSB, (17 + second) * LSB])
    code, found = run(tmp_path)
    assert code == 0
    assert found["settled_lsb"] == pytest.approx(0.02, abs=1e-6)


@pytest.mark.parametrize("damage", ["missing", "short", "word", "codes", "flat"])
def test_missing_or_garbled_output_fails(tmp_path, damage):
    points = [0.0, 31 * LSB, 15 * LSB, 16 * LSB, 17 * LSB]
    write(tmp_path, points, [15 * LSB, 16 * LSB, 17 * LSB])
    swept = tmp_path / "dac_swept.txt"
    if damage == "missing":
        swept.unlink()
    elif damage == "short":
        swept.write_text("\n".join(swept.read_text().splitlines()[:2]) + "\n")
    elif damage == "word":
        swept.write_text("15 7.5e-3\n16 error\n17 8.5e-3\n")
    elif damage == "codes":
        swept.write_text("14 7.0e-3\n15 7.5e-3\n16 8.0e-3\n")
    else:
        write(tmp_path, [0.0, 0.0, 0.0, 0.0, 0.0], [0.0, 0.0, 0.0])
    code, found = run(tmp_path)
    assert code != 0 and not found
