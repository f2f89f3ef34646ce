import struct

import pytest

from test_transfer import ROOT, assert_refused, run, simulate

SCRIPT = ROOT / "benches" / "powerup.py"
BENCH = ROOT / "benches" / "powerup.sp"
KEEP, SETTLE = 1.98e-3, 2e-3
NODES = {"v(out)": (2.172, 2.172), "v(lk)": (2.316, 2.316)}


def raw_text(plot, names, rows):
    """An ngspice ASCII raw file of one plot: every point opens with its index."""
    kinds = {"t": "time", "v": "voltage", "i": "current"}
    lines = ["Title: * lld_channel power-up", f"Plotname: {plot}", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kinds[name[0]]}" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines += [f" {point}\t{row[0]:.15e}"] + [f"\t{value:.15e}" for value in row[1:]] + [""]
    return "\n".join(lines) + "\n"


def write(folder, powered, solved, start=None, nodes=NODES, points=(KEEP, SETTLE), solutions=1):
    """A power-up that keeps the given time points, with i(vlaser) from start to powered, and an
    operating point at solved; nodes maps a node to its power-up and DC voltage."""
    start = powered if start is None else start
    currents = [start] + [powered] * (len(points) - 1)
    names = list(nodes)
    transient = [[time, *(up for up, _ in nodes.values()), current] for time, current in zip(points, currents)]
    operating = [[*(dc for _, dc in nodes.values()), solved]] * solutions
    (folder / "powerup_tran.raw").write_text(raw_text("Transient Analysis", ["time", *names, "i(vlaser)"], transient))
    (folder / "powerup_op.raw").write_text(raw_text("Operating Point", [*names, "i(vlaser)"], operating))


@pytest.mark.parametrize("powered", [20.1e-3, 19.9e-3])
def test_error_by_hand(tmp_path, powered):
    # 0.1 mA above or below 20.0 mA is 0.5 %
    write(tmp_path, powered, 20.0e-3)
    code, found, _ = run(SCRIPT, tmp_path)
    assert code == 0
    assert found["error_pct"] == pytest.approx(0.5, abs=1e-6)
    assert found["i_powerup_ma"] == pytest.approx(powered * 1e3, abs=1e-9)
    assert found["i_dc_ma"] == pytest.approx(20.0, abs=1e-9)
    assert found["drift_pct"] == 0 and found["node_mv"] == 0


@pytest.mark.parametrize("powered, error", [(20.1998e-3, 0.999), (20.2002e-3, 1.001), (19.8002e-3, 0.999), (19.7998e-3, 1.001)])
def test_error_either_side_of_the_limit(tmp_path, powered, error):
    # 0.1998 mA and 0.2002 mA of 20 mA, above and below
    write(tmp_path, powered, 20.0e-3)
    code, found, _ = run(SCRIPT, tmp_path)
    assert code == 0
    assert found["error_pct"] == pytest.approx(error, abs=1e-6)
    assert (found["error_pct"] > 1.0) == (error > 1.0)


@pytest.mark.parametrize("out, lk", [(3e-3, -5e-3), (-5e-3, 3e-3)])
def test_largest_node_difference_both_orders(tmp_path, out, lk):
    # The node differences are 3 mV and 5 mV. The laser current is 10 mA off, which would read
    # 10 mV if a current were taken for a node.
    write(tmp_path, 30e-3, 20e-3, nodes={"v(out)": (2.172 + out, 2.172), "v(lk)": (2.316 + lk, 2.316)})
    code, found, _ = run(SCRIPT, tmp_path)
    assert code == 0
    assert found["node_mv"] == pytest.approx(5.0, abs=1e-6)
    listed = (tmp_path / "powerup_nodes.txt").read_text().splitlines()
    assert [line.split()[0] for line in listed] == (["v(lk)", "v(out)"] if abs(lk) > abs(out) else ["v(out)", "v(lk)"])


@pytest.mark.parametrize("start", [20.05e-3, 20.15e-3])
def test_drift_by_hand(tmp_path, start):
    # 0.05 mA over the kept 20 us, up or down to 20.1 mA, is 0.25 % of 20 mA
    write(tmp_path, 20.1e-3, 20e-3, start=start)
    code, found, _ = run(SCRIPT, tmp_path)
    assert code == 0
    assert found["drift_pct"] == pytest.approx(0.25, abs=1e-6)
    assert found["error_pct"] == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("bias_code, current", [(0, 2.5), (31, 18.0)])
def test_ideal_channel_through_the_bench(tmp_path, bias_code, current):
    # 2.5 mA at 0 V input, and at code 31 all five bits, 0.5 + 1 + 2 + 4 + 8 mA on top
    simulate(tmp_path, BENCH, bias_code=bias_code)
    code, found, _ = run(SCRIPT, tmp_path)
    assert code == 0
    assert found["i_dc_ma"] == pytest.approx(current, abs=1e-6)
    assert found["i_powerup_ma"] == pytest.approx(current, abs=1e-6)
    assert found["error_pct"] < 1e-6
    assert found["drift_pct"] < 1e-6


@pytest.mark.parametrize("damage", ["no_transient", "no_operating_point", "word", "nan", "few_values", "points_word",
                                    "no_current", "no_current_dc", "two_solutions", "one_point",
                                    "short_list", "binary"])
def test_missing_or_garbled_output_fails(tmp_path, damage):
    write(tmp_path, 20.1e-3, 20e-3)
    transient, operating = tmp_path / "powerup_tran.raw", tmp_path / "powerup_op.raw"
    text = transient.read_text()
    if damage == "no_transient":
        transient.unlink()
    elif damage == "no_operating_point":
        operating.unlink()
    elif damage in ("word", "nan"):
        transient.write_text(text.replace("2.172000000000000e+00", "error" if damage == "word" else "nan", 1))
    elif damage == "few_values":
        transient.write_text(text.rstrip("\n").rsplit("\n", 1)[0] + "\n")
    elif damage == "points_word":
        transient.write_text(text.replace("No. Points: 2", "No. Points: two"))
    elif damage == "no_current":
        transient.write_text(text.replace("i(vlaser)", "i(vlas)"))
    elif damage == "no_current_dc":
        operating.write_text(operating.read_text().replace("i(vlaser)", "i(vlas)"))
    elif damage == "two_solutions":
        write(tmp_path, 20.1e-3, 20e-3, solutions=2)
    elif damage == "one_point":
        write(tmp_path, 20.1e-3, 20e-3, points=(SETTLE,))
    elif damage == "short_list":
        transient.write_text(text.replace("No. Variables: 4", "No. Variables: 5"))
    else:
        # the default of ngspice without filetype=ascii
        header = text.split("Values:")[0] + "Binary:\n"
        values = [value for row in ([KEEP, 2.172, 2.316, 20.1e-3], [SETTLE, 2.172, 2.316, 20.1e-3]) for value in row]
        transient.write_bytes(header.encode() + struct.pack(f"<{len(values)}d", *values))
    assert_refused(SCRIPT, tmp_path)
