import pytest

from test_transfer import ROOT, STEP, assert_refused, run, simulate, write_steps, write_wave

SCRIPT = ROOT / "benches" / "dac_channel.py"
BENCH = ROOT / "benches" / "dac.sp"
START, HOLD, PERIOD = 2e-3, 600e-6, 600.01e-6
STEPPED = (15, 16, 17)
QUIESCENT = 4.5e-3


def table(errors=None, step=STEP):
    currents, level = [], QUIESCENT
    for code in range(32):
        if code:
            level += step + (errors or {}).get(code, 0.0)
        currents.append(level)
    return currents


def transient(currents, offsets=None, kicks=None):
    """Two points a plateau: the code's current plus its offset at the end, and the kick on top of
    that right after the edge."""
    offsets, kicks = offsets or {}, kicks or {}
    rows = []
    for code, current in enumerate(currents):
        end = START + code * PERIOD
        level = current + offsets.get(code, 0.0)
        rows += [(end - HOLD if code else 0.0, level + kicks.get(code, 0.0)), (end, level)]
    return rows + [(rows[-1][0] + HOLD / 10, rows[-1][1])]


def write(folder, currents, offsets=None, kicks=None):
    """dac_tran.txt, dac_steps.txt and dac_ops.txt as the deck writes them, the operating points at
    the table's currents."""
    write_wave(folder / "dac_tran.txt", transient(currents, offsets, kicks))
    write_steps(folder / "dac_steps.txt", len(currents), START, PERIOD, HOLD)
    (folder / "dac_ops.txt").write_text("".join(f"op_{code} = {currents[code]:.12e}\n" for code in STEPPED))


@pytest.mark.parametrize("error, dnl, inl, lsb", [(0.5, 10 / 21, 5 / 21, 508.0645), (-0.5, 15 / 30.5, 7.5 / 30.5, 491.9355)])
def test_one_long_step_by_hand(tmp_path, error, dnl, inl, lsb):
    # A step of 1.5 LSB at code 16 makes the endpoint LSB 31.5/31 of nominal and that step
    # 1.5 * 31/31.5 = 1 + 10/21 of it, and code 15 falls 15 * (1 - 31/31.5) = 5/21 below the line.
    # A step of 0.5 LSB leaves 0.5 * 31/30.5 = 1 - 15/30.5, and code 15 is 15 * 0.5/30.5 above.
    write(tmp_path, table({16: error * STEP}))
    code, found, _ = run(SCRIPT, tmp_path)
    assert code == 0
    assert found["dnl_lsb"] == pytest.approx(dnl, abs=1e-5)
    assert found["inl_lsb"] == pytest.approx(inl, abs=1e-5)
    assert found["lsb_ua"] == pytest.approx(lsb, abs=1e-3)
    assert found["worst_dnl_code"] == 16
    assert found["settled_lsb"] == 0


@pytest.mark.parametrize("target", [0.49, 0.51])
def test_dnl_either_side_of_the_limit(tmp_path, target):
    # a step of (1 + d) endpoint LSB at code 16 needs an error e with 31 (STEP + e) = (1 + d) (31 STEP + e)
    error = target * 31 * STEP / (31 - (1 + target))
    write(tmp_path, table({16: error}))
    code, found, _ = run(SCRIPT, tmp_path)
    assert code == 0
    assert found["dnl_lsb"] == pytest.approx(target, abs=1e-5)
    assert (found["dnl_lsb"] > 0.5) == (target > 0.5)


@pytest.mark.parametrize("lsb", [449.9, 450.1, 549.9, 550.1])
def test_lsb_either_side_of_the_limits(tmp_path, lsb):
    write(tmp_path, table(step=lsb * 1e-6))
    code, found, _ = run(SCRIPT, tmp_path)
    assert code == 0
    assert found["lsb_ua"] == pytest.approx(lsb, abs=1e-4)
    assert (450 <= found["lsb_ua"] <= 550) == (450 < lsb < 550)


@pytest.mark.parametrize("first, second", [(0.3, -0.6), (-0.6, 0.3)])
def test_unequal_steps_both_orders(tmp_path, first, second):
    write(tmp_path, table({5: first * STEP, 20: second * STEP}))
    code, found, _ = run(SCRIPT, tmp_path)
    assert code == 0
    # the LSB is (31 - 0.3) / 31 of nominal, and the step of 0.4 LSB is the worse one
    assert found["dnl_lsb"] == pytest.approx(1 - 0.4 * 31 / 30.7, abs=1e-5)
    assert found["worst_dnl_code"] == (5 if first < 0 else 20)


@pytest.mark.parametrize("first, second", [(0.004, -0.02), (-0.02, 0.004)])
def test_settled_difference_both_orders(tmp_path, first, second):
    write(tmp_path, table(), {16: first * STEP, 17: second * STEP})
    code, found, _ = run(SCRIPT, tmp_path)
    assert code == 0
    assert found["settled_lsb"] == pytest.approx(0.02, abs=1e-6)


@pytest.mark.parametrize("offset", [-0.0101, -0.0099, 0.0099, 0.0101])
def test_settled_either_side_of_the_limit(tmp_path, offset):
    write(tmp_path, table(), {16: offset * STEP})
    code, found, _ = run(SCRIPT, tmp_path)
    assert code == 0
    assert found["settled_lsb"] == pytest.approx(abs(offset), abs=1e-6)
    assert (found["settled_lsb"] > 0.01) == (abs(offset) > 0.01)


def test_settled_reads_the_end_of_each_plateau(tmp_path):
    # each stepped plateau starts 0.3 LSB off, and only code 15 ends off its operating point
    write(tmp_path, table(), {15: 0.006 * STEP}, {15: 0.3 * STEP, 16: -0.3 * STEP, 17: 0.3 * STEP})
    code, found, _ = run(SCRIPT, tmp_path)
    assert code == 0
    assert found["settled_lsb"] == pytest.approx(0.006, abs=1e-6)


def test_ideal_channel_through_the_bench(tmp_path):
    # the MSB half an LSB heavy: the same long step at code 16 as in the hand case
    simulate(tmp_path, BENCH, weights=[STEP * 2 ** bit + (0.5 * STEP if bit == 4 else 0.0) for bit in range(5)])
    code, found, _ = run(SCRIPT, tmp_path)
    assert code == 0
    assert found["dnl_lsb"] == pytest.approx(10 / 21, abs=1e-5)
    assert found["lsb_ua"] == pytest.approx(508.0645, abs=1e-3)
    assert found["worst_dnl_code"] == 16
    assert found["settled_lsb"] < 1e-3


@pytest.mark.parametrize("damage", ["no_transient", "no_steps", "no_ops", "op_word", "op_name", "op_missing",
                                    "op_extra", "op_twice", "op_nan",
                                    "transient_nan", "transient_short", "count", "flat"])
def test_missing_or_garbled_output_fails(tmp_path, damage):
    write(tmp_path, table())
    wave, ops = tmp_path / "dac_tran.txt", tmp_path / "dac_ops.txt"
    points = ops.read_text().splitlines()
    if damage == "no_transient":
        wave.unlink()
    elif damage == "no_steps":
        (tmp_path / "dac_steps.txt").unlink()
    elif damage == "no_ops":
        ops.unlink()
    elif damage == "op_word":
        points[1] = "op_16 = error"
    elif damage == "op_name":
        points[1] = points[1].replace("op_16", "op16")
    elif damage == "op_missing":
        points = points[:2]
    elif damage == "op_extra":
        points.append("op_18 = 1.3e-02")
    elif damage == "op_twice":
        # the second op_16 takes the place of the first, 0.1 LSB off
        points.insert(2, "op_16 = 1.255e-02")
    elif damage == "op_nan":
        points[1] = "op_16 = nan"
    elif damage == "transient_nan":
        rows = wave.read_text().splitlines()
        rows[33] = rows[33].split()[0] + " nan"
        wave.write_text("\n".join(rows) + "\n")
    elif damage == "transient_short":
        write_wave(wave, transient(table())[:-3])
    elif damage == "count":
        write_steps(tmp_path / "dac_steps.txt", 33, START, PERIOD, HOLD)
    else:
        write(tmp_path, [QUIESCENT] * 32)
        points = ops.read_text().splitlines()
    if ops.exists():
        ops.write_text("\n".join(points) + "\n")
    assert_refused(SCRIPT, tmp_path)
