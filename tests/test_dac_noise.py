import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "dac_noise.py"
BENCH = ROOT / "benches" / "dac_noise.sp"
RESISTOR = ROOT / "tests" / "cases" / "dac_noise_resistor.sp"
BOLTZMANN = 1.380649e-23


def run(path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True, timeout=60)
    found = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in done.stdout.splitlines() if " = " in line}
    return done.returncode, found


def write(path, entries):
    path.write_text("".join(f"{name} = {value}\n" for name, value in entries.items()))
    return path


def test_resistor_noise_against_hand_calculation(tmp_path):
    # the bench's own analysis on a lone 1 kOhm resistor at 27 C: 4kT/R over 1 kHz to 100 MHz
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    control = re.search(r"^\.control$.*?^\.endc$", BENCH.read_text(), re.M | re.S).group(0)
    (tmp_path / "deck.sp").write_text(RESISTOR.read_text() + control + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:]
    code, found = run(tmp_path / "dac_noise.txt")
    assert code == 0
    expected = math.sqrt(4 * BOLTZMANN * 300.15 / 1e3 * (100e6 - 1e3)) * 1e6
    assert found["noise_ua"] == pytest.approx(expected, rel=0.01)
    assert found["noise_ua"] == pytest.approx(0.04071, rel=0.01)
    assert found["negative_ppm"] == 0


def test_negative_shares_are_summed_over_sources_only(tmp_path):
    path = write(tmp_path / "noise.txt", {
        "onoise_total": 4e-12,
        "onoise_total.m.xdut.xm1.msky130_fd_pr__nfet_g5v0d10v5": 4.00001e-12,
        "onoise_total.m.xdut.xm1.msky130_fd_pr__nfet_g5v0d10v5.id": 1e-12,
        "onoise_total.m.xdut.xm2.msky130_fd_pr__nfet_g5v0d10v5": -4e-18,
        "onoise_total.m.xdut.xm2.msky130_fd_pr__nfet_g5v0d10v5.id": -4e-18,
        "onoise_total.m.xdut.xm3.msky130_fd_pr__nfet_g5v0d10v5": -6e-18,
        "onoise_total_r.xdut.r1": 1e-20,
        "onoise_total_r.xdut.r1_thermal": -5e-15,
        "inoise_total": 1.0,
    })
    code, found = run(path)
    assert code == 0
    assert found["noise_ua"] == pytest.approx(2.0)
    assert found["negative_ppm"] == pytest.approx(2.5)


@pytest.mark.parametrize("damage", ["missing", "no total", "nan", "word", "zero", "line"])
def test_missing_or_garbled_output_fails(tmp_path, damage):
    entries = {"onoise_total": 4e-12, "onoise_total.m.xdut.xm1.msky130_fd_pr__nfet_g5v0d10v5": 4e-12}
    path = tmp_path / "noise.txt"
    if damage == "no total":
        del entries["onoise_total"]
    elif damage == "nan":
        entries["onoise_total.m.xdut.xm1.msky130_fd_pr__nfet_g5v0d10v5"] = "nan"
    elif damage == "word":
        entries["onoise_total"] = "error"
    elif damage == "zero":
        entries["onoise_total"] = 0.0
    if damage != "missing":
        write(path, entries)
    if damage == "line":
        path.write_text(path.read_text() + "Error: noise simulation aborted\n")
    code, found = run(path)
    assert code != 0 and not found
