import math
import subprocess
import sys
from pathlib import Path

import pytest

from nemta import dynamic, kits
from nemta.spec import load
from nemta.tables import sweep

ROOT = Path(__file__).resolve().parents[1]
LOW, HIGH = 17.5e-3, 22.3e-3
STEP = HIGH - LOW
RISE, FALL, STOP = 5e-9, 66e-9, 127e-9
FINAL = 4.45e-3
BACK_POSITIVE, DOWN, BACK_NEGATIVE, END = 106e-9, 207e-9, 308e-9, 409e-9


def run(script, folder):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / script), str(folder)], capture_output=True, text=True,
                          timeout=60)
    found = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in done.stdout.splitlines() if " = " in line}
    return done.returncode, found, done.stderr


def write(folder, name, shape, stop, edges):
    times = [round(index * 20e-12, 15) for index in range(round(stop / 20e-12) + 1)]
    (folder / f"{name}.txt").write_text("".join(f"{time:.10e} {shape(time):.10e}\n" for time in times))
    (folder / f"{name}_edges.txt").write_text("".join(f"edge {edge} {start:.6E} {end:.6E}\n" for edge, start, end in edges))


def approach(start, level, target, tau):
    return lambda time: target + (level - target) * math.exp(-(time - start) / tau)


def steps(rise_tau, fall_tau, bump=0.0):
    """Exponential settling after each edge, with a 1 ns bump of the given share of the step at 40 ns."""
    up, down = approach(RISE, LOW, HIGH, rise_tau), approach(FALL, HIGH, LOW, fall_tau)

    def shape(time):
        if time < RISE:
            return LOW
        value = up(time) if time <= FALL else down(time)
        return value + (bump * STEP if 40e-9 <= time <= 41e-9 else 0.0)
    return shape


def write_settle(folder, shape):
    write(folder, "settle", shape, STOP, [("rise", RISE, FALL), ("fall", FALL, STOP)])


@pytest.mark.parametrize("bump", [0.0099, 0.0101])
def test_settle_either_side_of_the_band(tmp_path, bump):
    write_settle(tmp_path, steps(0.5e-9, 0.5e-9, bump))
    code, found, _ = run("settle.py", tmp_path)
    assert code == 0
    assert (found["t_rise_ns"] > 30) == (bump > 0.01)
    if bump > 0.01:
        assert found["t_rise_ns"] == pytest.approx(36.0, abs=0.05)


@pytest.mark.parametrize("rise_tau, fall_tau", [(2e-9, 3e-9), (3e-9, 2e-9)])
def test_settle_reports_the_worse_edge(tmp_path, rise_tau, fall_tau):
    write_settle(tmp_path, steps(rise_tau, fall_tau))
    code, found, _ = run("settle.py", tmp_path)
    assert code == 0
    assert found["t_rise_ns"] == pytest.approx(rise_tau * math.log(100) * 1e9, abs=0.05)
    assert found["t_fall_ns"] == pytest.approx(fall_tau * math.log(100) * 1e9, abs=0.05)
    assert found["t_settle_ns"] == max(found["t_rise_ns"], found["t_fall_ns"])


@pytest.mark.parametrize("damage", ["missing", "no_edges", "word", "short", "flat", "inverted", "ramp"])
def test_settle_fails_on_unusable_output(tmp_path, damage):
    settled = steps(1e-9, 1e-9)
    shape = {"flat": lambda time: LOW, "inverted": lambda time: 2 * LOW - settled(time),
             "ramp": lambda time: LOW + STEP * max(time - RISE, 0) / (FALL - RISE) if time <= FALL else settled(time)}
    write_settle(tmp_path, shape.get(damage, settled))
    wave = tmp_path / "settle.txt"
    lines = wave.read_text().splitlines()
    if damage == "missing":
        wave.unlink()
    elif damage == "no_edges":
        (tmp_path / "settle_edges.txt").unlink()
    elif damage == "word":
        wave.write_text("\n".join(lines[:100] + ["6.0e-09 nan?"] + lines[101:]) + "\n")
    elif damage == "short":
        wave.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    code, found, error = run("settle.py", tmp_path)
    assert code != 0 and not found and error
    assert ("moves the output" in error) == (damage in ("flat", "inverted"))


def recoveries(positive_tau, negative_tau):
    back_up, back_down = approach(BACK_POSITIVE, FINAL + 4e-3, FINAL, positive_tau), approach(BACK_NEGATIVE, 0.2e-3, FINAL, negative_tau)

    def shape(time):
        if time < BACK_POSITIVE:
            return FINAL + 4e-3
        if time <= DOWN:
            return back_up(time)
        return 0.2e-3 if time < BACK_NEGATIVE else back_down(time)
    return shape


def write_overdrive(folder, shape):
    write(folder, "overdrive", shape, END, [("positive", BACK_POSITIVE, DOWN), ("negative", BACK_NEGATIVE, END)])


@pytest.mark.parametrize("positive_tau, negative_tau", [(3e-9, 5e-9), (5e-9, 3e-9)])
def test_overdrive_reports_the_worse_sign(tmp_path, positive_tau, negative_tau):
    write_overdrive(tmp_path, recoveries(positive_tau, negative_tau))
    code, found, _ = run("overdrive.py", tmp_path)
    assert code == 0
    band = 0.01 * FINAL
    assert found["t_recover_pos_ns"] == pytest.approx(positive_tau * math.log(4e-3 / band) * 1e9, abs=0.05)
    assert found["t_recover_neg_ns"] == pytest.approx(negative_tau * math.log((FINAL - 0.2e-3) / band) * 1e9, abs=0.05)
    assert found["t_recover_ns"] == max(found["t_recover_pos_ns"], found["t_recover_neg_ns"])


@pytest.mark.parametrize("damage", ["missing", "word", "zero", "flat", "inverted"])
def test_overdrive_fails_on_unusable_output(tmp_path, damage):
    shape = {"zero": lambda time: 0.0, "flat": lambda time: FINAL,
             "inverted": lambda time: 2 * FINAL - recoveries(3e-9, 3e-9)(time)}
    write_overdrive(tmp_path, shape.get(damage, recoveries(3e-9, 3e-9)))
    wave = tmp_path / "overdrive.txt"
    if damage == "missing":
        wave.unlink()
    elif damage == "word":
        wave.write_text(wave.read_text().replace("\n", " x\n", 1))
    code, found, error = run("overdrive.py", tmp_path)
    assert code != 0 and not found and error


def test_deck_holds_stand_in_and_bench():
    kit = kits.load("sky130")
    netlist = (ROOT / "design" / "sky130" / "lld_gm.spice").read_text()
    text = dynamic.deck(kit, sweep.corner("sky130", "tt"), netlist, load(), dynamic.BENCHES["settle"], 31)
    lines = text.splitlines()
    assert lines[0].startswith("* nemta settle") and lines[-1] == ".end"
    assert ".param vdd=3.3 bias_code=31" in lines
    assert sum("bias_code=" in line for line in lines if line.startswith(".param")) == 1
    assert ".subckt lld_gm INP INN OUT IREF VDDA VDDO VSS" in lines
    assert ".subckt lld_channel INP INN OUT IREF B4 B3 B2 B1 B0 VDDA VDDO VSS" in lines
    assert "x1 INP INN OUT IREF VDDA VDDO VSS lld_gm" in lines
    assert next(line for line in lines if line.startswith("bdac OUT VSS i=")).count("u(") == 5
    assert "xdut inp inn out iref b4 b3 b2 b1 b0 vdda vddo 0 lld_channel" in lines
    assert "wrdata settle.txt i(vlaser)" in lines
    assert lines.index("echo nemta settle done") == lines.index(".endc") - 1
