import dataclasses
import json
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from nemta import compare, kits, predict, size, spec
from nemta.cells import gm
from nemta.models.chain import Chain
from nemta.models.devices import Laser, Mos, OutsideTable, Resistor
from nemta.models.kit import load as load_kit
from nemta.netlist import subcircuit
from nemta.tables import sweep, table
from nemta.tables.table import TABLES, TableError

ROOT = Path(__file__).resolve().parents[1]


def committed(kit):
    return json.loads(gm.sizing_path(kit).read_text())["sizing"]


def run_ngspice(folder, kit_name, corner, body, name="probe"):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    kit = kits.load(kit_name)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(sweep.spiceinit(kit))
    text = "\n".join([f"* {name}", *sweep.model_lines(kit, corner), f".temp {corner.temp}", body, ".end"]) + "\n"
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                          env={"SPICE_USERINIT_DIR": str(folder), "PATH": shutil.os.environ["PATH"], "HOME": str(folder)})
    assert done.returncode == 0 and "rror" not in done.stdout + done.stderr, (done.stdout + done.stderr)[-2000:]
    values = {key: float(value) for key, value in re.findall(r"^(\S+) = (\S+)$", done.stdout, re.M)}
    rows = [[float(word) for word in line.split()[1:]] for line in done.stdout.splitlines() if re.match(r"^\d+\s+\S", line)]
    return values, rows


# hand calculations and second simulations

@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_degenerated_pair_against_hand_calculation(kit):
    """Small-signal differential current of the input pair at zero input against the sizer's chain,
    from the table's gm, gmb and gds at the chain's operating point: each half sees
    i (1 + gds Rl) = gm vin/2 - (gm + gmb + gds) vs, with vs = i R/2, where R is R_E1 with the split
    tails' conductance gt across its halves, R = R_E1/(1 + gt R_E1/2), and Rl is half of R_D beside
    the PMOS load. A factor of two in R_E1 or a swapped sign is far outside 5 %."""
    sizing = committed(kit)
    corner = sweep.corner(kit, "tt")
    chain = Chain(load_kit(kit), corner, sizing, spec.load())
    step = 2e-3
    stage = chain.input_stage(np.array([-step, 0.0, step]))
    currents = chain.current("MA", stage["inp"] - stage["sa"], stage["da"] - stage["sa"], stage["sa"])
    currents_b = chain.current("MB", stage["inn"] - stage["sb"], stage["db"] - stage["sb"], stage["sb"])
    model = ((currents[2] - currents_b[2]) - (currents[0] - currents_b[0])) / 2 / (2 * step)

    nfet, pfet = table.load(kit, "nfet", "tt"), table.load(kit, "pfet", "tt")
    part, tail, load = (sizing["devices"][name] for name in ("MA", "MT1A", "MP1A"))
    point = dict(L=part["l"], VDS=float(stage["da"][1] - stage["sa"][1]), VSB=float(stage["sa"][1]),
                 VGS=float(stage["inp"][1] - stage["sa"][1]))
    gm, gmb, gds = (part["w"] * nfet.lookup(name, **point) for name in ("gm_w", "gmb_w", "gds_w"))
    gt = tail["w"] * nfet.lookup("gds_w", L=tail["l"], VDS=float(stage["sa"][1]), VSB=0.0, VGS=chain.bias()["gate"])
    gl = load["w"] * pfet.lookup("gds_w", L=load["l"], VDS=chain.vdd - float(stage["da"][1]), VSB=0.0,
                                 VGS=chain.vdd - float(stage["ca"][1]))
    degeneration = chain.ohms("RE1") / (1 + gt * chain.ohms("RE1") / 2)
    drain = 1 / (1 / chain.ohms("RDA") + gl)
    hand = gm / 2 / (1 + gds * drain + (gm + gmb + gds) * degeneration / 2)
    assert model > 0
    assert model == pytest.approx(hand, rel=0.05)


def test_sized_resistor_is_what_the_netlist_draws(tmp_path):
    """R_E2 of the SKY130 sizing at slow_hot: the parallel segments of the netlist in ngspice against
    the resistor table's value."""
    kit = "sky130"
    sizing = committed(kit)
    part = sizing["resistors"]["RE2"]
    corner = sweep.corner(kit, "slow_hot")
    built = gm.cell(kit, sizing)
    lines = [line for line in subcircuit(built).splitlines() if line.startswith("XRE2_")]
    assert len(lines) == part["segments"]
    found, _ = run_ngspice(tmp_path, kit, corner, "\n".join(["vs S1 0 0.9", "vt S2 0 0.5", "vb VSS 0 0", *lines,
                                                           ".control", "op", "print 0.4/i(vs)", ".endc"]))
    simulated = -next(iter(found.values()))
    model = Resistor(load_kit(kit), "res_load", "slow_hot", length=part["length"], segments=part["segments"]).ohms
    assert simulated == pytest.approx(model, rel=5e-3)


@pytest.mark.parametrize("celsius, hand", [(-40.0, 1.22), (85.0, None)])
def test_laser_drop_against_ngspice(tmp_path, celsius, hand):
    laser = Laser()
    corner = dataclasses.replace(sweep.corner("sky130", "tt"), temp=celsius)
    found, _ = run_ngspice(tmp_path, "sky130", corner, "\n".join([
        "i1 0 a 22.5m", "d1 a k laser", "r1 k 0 8", ".model laser d(is=1e-10 n=2)", ".control", "op", "print v(a)", ".endc"]))
    simulated = next(iter(found.values()))
    assert float(laser.drop(22.5e-3, celsius)) == pytest.approx(simulated, abs=1e-3)
    if hand:
        assert simulated == pytest.approx(hand, abs=0.01)


@pytest.mark.parametrize("kit, device, length", [("sky130", "nfet", 0.75), ("sg13g2", "pfet", 1.0)])
def test_device_current_between_grid_nodes_against_ngspice(tmp_path, kit, device, length):
    """The Hermite steps of the evaluator at points off every grid axis, in moderate and strong
    inversion; the straight blend of the lookup is 1 % to 3 % off at such points."""
    corner = sweep.corner(kit, "tt")
    model = Mos(load_kit(kit), device, "tt", 10.0, length)
    sign = 1 if device == "nfet" else -1
    points = [(1.1 + 0.017 * index, 1.31, 0.57) for index in range(12)]
    kit_entry = kits.load(kit)
    lines = []
    for index, (vgs, vds, vsb) in enumerate(points):
        lines += [f"vd{index} d{index} 0 {sign * (vds + vsb)}", f"vg{index} g{index} 0 {sign * (vgs + vsb)}",
                  f"vs{index} s{index} 0 {sign * vsb}",
                  f"x{index} d{index} g{index} s{index} 0 {sweep.mosfet(kit_entry, device, length, 10.0)}"]
    lines += [".control", "op", *[f"print abs(i(vd{index}))" for index in range(len(points))], ".endc"]
    found, _ = run_ngspice(tmp_path, kit, corner, "\n".join(lines))
    simulated = np.array([found[f"abs(i(vd{index}))"] for index in range(len(points))])
    evaluated = model.current(*np.array(points).T)
    assert np.max(np.abs(evaluated / simulated - 1)) < 3e-3


def test_output_tail_against_a_single_device_sweep(tmp_path):
    """The SKY130 output tail over its VDS range at its gate voltage, the input of the tail term. The
    term follows the shape of the curve, held here to 0.5 %. In the kit's model a device of many 10 um
    fingers carries about 1.3 % more current per um than the single finger of the table, so the level
    is held to 2 %."""
    kit = "sky130"
    sizing = committed(kit)
    part = sizing["devices"]["MT2A"]
    corner = sweep.corner(kit, "slow_cold")
    chain = Chain(load_kit(kit), corner, sizing, spec.load())
    gate = chain.bias()["gate"]
    entry = kits.load(kit)["device"]["nfet"]
    body = "\n".join([f"vg g 0 {gate}", "vd d 0 0.5", f"x1 d g 0 0 {entry['model']} L={part['l']} W={part['w']} nf={part['nf']}",
                      ".control", "dc vd 0.45 1.2 0.05", "let current = -i(vd)", "print current", ".endc"])
    _, rows = run_ngspice(tmp_path, kit, corner, body)
    assert len(rows) == 16
    drains, simulated = np.array(rows).T
    ratio = chain.current("MT2A", gate, drains, 0.0) / simulated
    assert np.max(ratio) - np.min(ratio) < 5e-3
    assert np.max(np.abs(ratio - 1)) < 0.02


# limits and failures

def test_headroom_chain_just_inside_and_just_past_its_closing_point():
    """VDDA, VDDO and the laser rail at slow_hot: the committed SKY130 sizing closes at 3.0 V and
    breaks 10 mV below the supply where its first line gives way, naming line and corner."""
    kit = "sky130"
    sizing = committed(kit)
    base = sweep.corner(kit, "slow_hot")

    def broken(vdd):
        sizer = size.Sizer(load_kit(kit), corners=[dataclasses.replace(base, vdd=vdd)])
        return sizer.close(sizer.evaluate(sizing, mismatch=False))

    assert broken(3.0) == []
    low, high = 2.6, 3.0
    assert broken(low)
    for _ in range(6):
        middle = (low + high) / 2
        low, high = (middle, high) if broken(middle) else (low, middle)
    assert broken(high + 0.01) == []
    failures = broken(low - 0.01)
    assert failures and all("slow_hot" in line and line.startswith(("headroom", "inl")) for line in failures)


@pytest.mark.parametrize("values, largest, expected", [
    ([(0.2, "tt"), (0.3, "slow_hot")], True, (0.3, "slow_hot")),
    ([(0.3, "slow_hot"), (0.2, "tt")], True, (0.3, "slow_hot")),
    ([(0.2, "tt"), (0.3, "slow_hot")], False, (0.2, "tt")),
    ([(0.3, "slow_hot"), (0.2, "tt")], False, (0.2, "tt")),
])
def test_worst_corner_in_both_orders(values, largest, expected):
    assert size.worst_of(values, largest) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(size.SizingError):
        size.worst_of([])


@pytest.mark.parametrize("order", [0, 1])
def test_margins_pick_the_lowest_transfer_in_both_orders(order):
    line = spec.load()["headroom"]
    lows = [{group: line[group] + 0.2 for group in predict.GROUPS}, {group: line[group] - 0.05 for group in predict.GROUPS}]
    transfers = [predict.Transfer("tt", code, None, None, {}, {}, 0, 0, 0, lows[(code + order) % 2]) for code in (0, 1)]
    found = predict.margins(spec.load(), transfers)
    assert all(margin == pytest.approx(-0.05) for _, margin in found.values())


def swapped_tables(tmp_path, kit, sizing):
    """A copy of the tables with the two lengths the design uses (output pair and mirrors) exchanged."""
    sizing = committed(kit)
    used = sorted({sizing["devices"]["M1"]["l"], sizing["devices"]["MR"]["l"]})
    assert len(used) == 2
    shutil.copytree(TABLES, tmp_path / "tables")
    root = tmp_path / "tables"
    for path in (root / kit).glob("nfet_*.npz"):
        with np.load(path) as data:
            arrays = {name: data[name] for name in data.files}
        first, second = (int(np.argmin(abs(arrays["L"] - value))) for value in used)
        for name in ("id", "gm", "gds", "gmb", "cgg", "cgd", "noise"):
            arrays[name][[first, second]] = arrays[name][[second, first]]
        np.savez_compressed(path, **arrays)
    return root


def test_swapped_lengths_change_the_sizing(tmp_path):
    kit = "sky130"
    sizing = committed(kit)
    root = swapped_tables(tmp_path, kit, sizing)
    normal = size.Sizer(load_kit(kit)).initial(sizing["devices"]["M1"]["w"], sizing["mirror_length"])
    swapped = size.Sizer(load_kit(kit, root)).initial(sizing["devices"]["M1"]["w"], sizing["mirror_length"])
    assert normal["devices"] != swapped["devices"]


# A listed miss (signoff/pending, nemta:fault:swapped_length): since the input stage carries four
# times the current, the exchanged lengths move the SKY130 gain by 1.2 %, inside the 3 % agreement.
@pytest.mark.xfail(reason="the swapped lengths move the predicted gain by less than the agreement", strict=False)
def test_swapped_lengths_move_the_predicted_gain(tmp_path):
    kit = "sky130"
    sizing = committed(kit)
    root = swapped_tables(tmp_path, kit, sizing)
    corner = sweep.corner(kit, "tt")
    vin = predict.inputs(spec.load())
    gains = [predict.deviation(vin, Chain(load_kit(kit, place), corner, sizing, spec.load()).transfer(vin, 0.0)["i1"])[1]
             for place in (TABLES, root)]
    assert abs(gains[1] / gains[0] - 1) > 0.03


def test_untabulated_length_and_outside_point_fail():
    with pytest.raises(TableError, match="not a tabulated length"):
        Mos(load_kit("sky130"), "nfet", "tt", 10.0, 0.6, name="MX")
    device = Mos(load_kit("sky130"), "nfet", "tt", 10.0, 0.5, name="MX")
    with pytest.raises(OutsideTable, match=r"MX .*VSB=3"):
        device.current(1.0, 1.0, 3.0)
    with pytest.raises(TableError, match="unknown axis VBS"):
        table.lookup("sky130", "nfet", "tt", "id_w", L=0.5, VDS=1.0, VBS=0.0, VGS=1.0)


def test_a_missing_table_names_the_file(tmp_path):
    shutil.copytree(TABLES, tmp_path / "tables")
    (tmp_path / "tables" / "sky130" / "pfet_slow_hot.npz").unlink()
    with pytest.raises(TableError, match="pfet at corner 'slow_hot'"):
        Chain(load_kit("sky130", tmp_path / "tables"), sweep.corner("sky130", "slow_hot"), committed("sky130"), spec.load())


def test_unknown_kit_fails():
    with pytest.raises(TableError, match="no kit named 'nokit'"):
        load_kit("nokit")
    with pytest.raises(spec.SpecError, match="unknown kit 'nokit'"):
        spec.limits("nokit")


@pytest.mark.parametrize("edit, message", [
    (lambda text: None, "no specification file"),
    (lambda text: text + "\n[[[", "not readable TOML"),
    (lambda text: text.replace("span_ma = 5.0\n", ""), "span_ma is missing"),
    (lambda text: text.replace("[laser]", "[lasers]"), r"\[laser\] is missing"),
    (lambda text: text.replace("iref_ua = 50.0", 'iref_ua = "fifty"'), "not a number"),
    (lambda text: text.replace("span_ma = 5.0", "span_ma = 4.0"), "not the span"),
    (lambda text: text.replace("span_ma = 5.0", "span_ma = -5.0"), "above zero"),
    (lambda text: text.replace("bias_chain = 3.5\n", ""), "bias_chain is missing"),
    (lambda text: text.replace("band_hz = [1e3, 1e8]", "band_hz = [1e8, 1e3]"), "rising pair"),
    (lambda text: text.replace("filter_corner_hz = [1e3, 2e3]", 'filter_corner_hz = [1e3, "fast"]'), "not a number"),
])
def test_bad_specification_fails(tmp_path, edit, message):
    path = tmp_path / "spec.toml"
    text = edit(spec.SPEC.read_text())
    if text is not None:
        path.write_text(text)
    with pytest.raises(spec.SpecError, match=message):
        spec.load(path)


def test_bad_resistor_table_fails(tmp_path):
    (tmp_path / "sky130").mkdir()
    (tmp_path / "sky130" / "resistors.json").write_text('{"kit": "sky130", "corners": {"tt": {"res_load": {}}}}')
    with pytest.raises(TableError, match="garbled resistor table"):
        Resistor(load_kit("sky130", tmp_path), "res_load", "tt", length=5.0)


# the netlist

@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_netlist_repeats_segments_and_carries_no_multiplier(kit):
    text = (ROOT / "design" / kit / "lld_gm.spice").read_text()
    assert not re.search(r"\bm\s*=", text, re.I)
    sizing = committed(kit)
    for name, part in sizing["resistors"].items():
        assert len(re.findall(rf"^X{name}_\d+ ", text, re.M)) == part["segments"]
    assert subcircuit(gm.cell(kit, sizing), generator=f"python3 -m nemta.size {kit}") == text


# the comparison's own checks

def row(gain=6.25, inl=0.5, span=5.0, simulated_inl=0.5):
    return {"kit": "sky130", "model": {"gain_ms": gain, "inl_pct": inl},
            "ngspice": {"gain_ms": 6.25, "inl_pct": simulated_inl, "span_ma": span}}


@pytest.mark.parametrize("values, expected", [
    (dict(gain=6.25 * 1.0299), []), (dict(gain=6.25 * 1.0301), ["gain"]), (dict(gain=6.25 * 0.9699), ["gain"]),
    (dict(inl=0.699), []), (dict(inl=0.701), ["INL differs"]), (dict(inl=0.299), ["INL differs"]),
    (dict(span=5.249), []), (dict(span=5.251), ["span"]), (dict(span=4.749), ["span"]), (dict(span=-5.0), ["span"]),
    (dict(simulated_inl=1.001, inl=1.001), ["above 1 %"]), (dict(simulated_inl=0.999, inl=0.999), []),
])
def test_comparison_misses_just_past_each_limit(values, expected):
    found = compare.misses(row(**values), spec.load())
    assert len(found) == len(expected) and all(word in line for word, line in zip(expected, found))


def test_comparison_without_a_sizing_fails(tmp_path):
    with pytest.raises(compare.CompareError, match="no .*lld_gm.sizing.json"):
        compare.compare(["sky130"], tmp_path, tmp_path / "work")
    with pytest.raises(compare.CompareError, match="unknown kit 'nokit'"):
        compare.compare(["nokit"], tmp_path, tmp_path / "work")


def test_comparison_refuses_a_garbled_sweep(tmp_path):
    (tmp_path / "transfer.txt").write_text("v-sweep i(vlaser)\n0.0 1e-3 oops\n")
    with pytest.raises(sweep.SweepError):
        sweep._blocks(tmp_path / "transfer.txt", 2 + len(compare.NODES), 33)


@pytest.mark.parametrize("ratio, inside", [(0.549, False), (0.551, True), (1.499, True), (1.501, False)])
def test_spread_bound_just_past_each_end(ratio, inside):
    assert compare.within_bound(ratio) is inside


@pytest.mark.parametrize("first", [True, False])
def test_spread_takes_the_largest_sigma_in_both_orders(first):
    """Two samples whose deviation is a bump of +-b at one input: sigma there is b * sqrt(2), and the
    least-squares line of a bump at an end or in the middle is worked out by numpy."""
    vin = np.linspace(-0.4, 0.4, 9)
    nominal = 6.25e-3 * vin + 4.5e-3
    bumps = []
    for size_, where in ((2e-6, 0), (5e-6, 4)) if first else ((5e-6, 4), (2e-6, 0)):
        bump = np.zeros_like(vin)
        bump[where] = size_
        bumps.append(bump)
    samples = [nominal + bumps[0] + bumps[1], nominal - bumps[0] - bumps[1]]
    curves = [predict.deviation(vin, sample)[0] for sample in samples]
    hand = 3 * np.max(np.abs(curves[0] - curves[1]) / np.sqrt(2)) / 5e-3 * 100
    term, inl = compare.spread(vin, nominal, samples)
    assert term == pytest.approx(hand, rel=1e-9)
    assert len(inl) == 2


def test_spread_of_one_sample_fails():
    with pytest.raises(compare.CompareError):
        compare.spread(np.linspace(-0.4, 0.4, 5), np.linspace(0, 5e-3, 5), [np.linspace(0, 5e-3, 5)])


def kick(folder, kit_name, corner_name):
    """VCM_REF after 20 uA is pushed into the replica source for 2 us, and its p-p over the last 0.5 us."""
    kit = kits.load(kit_name)
    corner = sweep.corner(kit_name, corner_name)
    netlist = (ROOT / "design" / kit_name / "lld_gm.spice").read_text().replace(
        ".ends lld_gm", "ikick VSS RS pulse(0 20u 1u 1n 1n 2u 10u)\n.ends lld_gm")
    bench = compare.deck(kit, corner, netlist, spec.load(), 0).split(".control")[0]
    bench += "\n".join([".control", "set wr_singlescale", "tran 2n 3u", "wrdata kick.txt v(x1.vcmr)",
                        "echo nemta kick done", ".endc", ".end"]) + "\n"
    sweep.run_deck(kit, bench, folder, "kick", "nemta kick done", minutes=10)
    rows = np.loadtxt(folder / "kick.txt")
    time, level = rows[:, 0], rows[:, 1]
    before = np.interp(0.95e-6, time, level)
    final = np.interp(2.95e-6, time, level)
    window = (time > 1e-6) & (time < 2.95e-6)
    peak = level[window][np.argmax(np.abs(level[window] - before))] - before
    late = (time > 2.45e-6) & (time < 2.95e-6)
    return (peak / (final - before) - 1) * 100, float(np.ptp(level[late]))


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_replica_loop_settles_at_fast_cold(tmp_path, kit):
    """The VCM_REF loop rang into a 10 MHz limit cycle at fast_cold with a bare 1 pF Miller capacitor.
    With 5 pF and its series resistor it must settle with under 35 % overshoot."""
    overshoot, ripple = kick(tmp_path, kit, "fast_cold")
    assert overshoot < 35
    assert ripple < 1e-3
