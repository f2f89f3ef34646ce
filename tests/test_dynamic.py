import json
import math

import numpy as np
import pytest

from nemta import spec as specification
from nemta.cells import gm
from nemta.models import dynamic
from nemta.models.devices import Mos, Resistor
from nemta.models.kit import load as load_kit
from nemta.models.network import Network
from nemta.models.noise import small_signal
from nemta.size_dynamic import DynamicSizingError, Settling, Supply, broken_lines, check_settling, kickbacks, worse_of
from nemta.tables import sweep
from nemta.tables.junctions import Junction

KIT = load_kit("sky130")


@pytest.fixture(scope="module")
def design():
    record = json.loads(gm.sizing_path(KIT.name).read_text())
    return record["sizing"], specification.load(), sweep.corner(KIT.name, "tt")


def device_point(name, sizing, voltages, corner):
    part = sizing["devices"][name]
    drain, gate, source, body = (voltages[net] for net in gm.CONNECTIONS[name])
    sign = 1.0 if part["device"] == "nfet" else -1.0
    device = Mos(KIT, part["device"], corner.name, part["w"], part["l"])
    vgs, vds, vsb = sign * (gate - source), sign * (drain - source), max(sign * (source - body), 0.0)
    values, _, _ = small_signal(device, vgs, vds, vsb)
    junction = Junction(KIT.name, part["device"], corner.name)
    values["cdb"] = junction.drain(part["w"], part["nf"], max(sign * (drain - body), 0.0))
    return values


def test_input_stage_time_constant_against_hand_calculation(design):
    """Half circuit of DA for a differential step: R_D/2 against the load's and the degenerated
    pair's output conductance, and the gate of M2 with its source bootstrapped by R_E2/2 and its
    drain held by the cascode; the junctions of the load and the pair."""
    sizing, spec, corner = design
    network, _, voltages = dynamic.transconductor(KIT, corner, sizing, spec, 0)
    m2, load, pair, cascode = (device_point(name, sizing, voltages, corner) for name in ("M2", "MP1A", "MA", "MC2"))
    ohms = lambda name: Resistor(KIT, sizing["resistors"][name]["kind"], "tt", length=sizing["resistors"][name]["length"],
                                 segments=sizing["resistors"][name]["segments"]).ohms
    follower = m2["gm"] * ohms("RE2") / 2
    bootstrap = follower / (1 + follower)
    miller = m2["gm"] / (1 + follower) / cascode["gm"]
    pair_out = pair["gds"] / (1 + pair["gm"] * ohms("RE1") / 2)
    resistance = 1 / (1 / ohms("RDA") + load["gds"] + pair_out)
    capacitance = ((m2["cgg"] - m2["cgd"]) * (1 - bootstrap) + m2["cgd"] * (1 + miller) + load["cgd"] + load["cdb"]
                   + pair["cgd"] + pair["cdb"])
    hand = resistance * capacitance

    # the model: a fast small differential step at the pins, and the time constant of DA - DB as
    # the area above its normalised response
    times = np.arange(0.0, 80e-9, 5e-12)
    waveform = np.clip(times / 5e-12, 0.0, 1.0) - 1.0
    states = dynamic.transient(network, dynamic.drive(network, 1e-3), times, waveform)
    difference = states[:, network.index["DA"]] - states[:, network.index["DB"]]
    error = 1 - (difference - difference[0]) / (difference[-1] - difference[0])
    model = float(np.sum(error[:-1] * np.diff(times)))
    assert model == pytest.approx(hand, rel=0.25)


def test_tail_path_of_the_supply_against_hand_calculation(design):
    """With the lines held ideal, VDDA reaches OUT through the replica level as the movement of S1
    times the output tail's conductance, with the share that R_E2 carries from S1 to S2 and the
    tail's drain capacitance at 1 MHz."""
    sizing, spec, corner = design
    cell = dynamic.ideal_lines(gm.cell(KIT.name, sizing))
    network, _, voltages = dynamic.transconductor(KIT, corner, sizing, spec, 0, cell=cell, supplies=True)
    node = "VDDA:replica level"
    values, current = dynamic.solve(network, {node: dynamic.HOLD})
    supply = values[0, network.index[node]]
    movement = values[0, network.index["S1"]] / supply
    across = (values[0, network.index["S1"]] - values[0, network.index["S2"]]) / supply
    tail = device_point("MT2A", sizing, voltages, corner)
    part = sizing["resistors"]["RE2"]
    degeneration = Resistor(KIT, part["kind"], "tt", length=part["length"], segments=part["segments"]).ohms
    omega = 2 * math.pi * dynamic.SUPPLY_FREQUENCY
    hand = (tail["gds"] + 1j * omega * (tail["cdb"] + tail["cgd"])) * movement + across / degeneration
    assert abs(current[0] / supply) == pytest.approx(abs(hand), rel=0.10)
    # the tail's conductance alone is most of it
    assert tail["gds"] * abs(movement) > 0.5 * abs(hand)


def test_transient_of_one_rc_against_its_exponential():
    network = Network(np.array([1e6]))
    network.conductance("A", "VSS", 1e-3)
    network.capacitor("A", "VSS", 1e-12)
    network.sense("A", "VSS", 1e-9)
    times = np.arange(0.0, 20e-9, 2e-12)
    waveform = np.where(times > 0, 1.0, 0.0)
    states = dynamic.transient(network, {"A": 1e-3}, times, waveform)
    expected = 1 - np.exp(-times / 1e-9)
    assert np.max(np.abs(states[:, 0] - expected)) < 2e-3
    settle, step = dynamic.settle_time(times, states[:, 0], 0.0)
    assert settle == pytest.approx(1e-9 * math.log(100), rel=0.01)
    assert step == pytest.approx(1.0, rel=1e-3)


def test_settle_time_just_inside_and_just_past_the_band():
    times = np.linspace(0.0, 10.0, 1001)
    output = np.ones_like(times)
    output[:100] = 0.0
    output[500] = 1.0 - 0.0099
    assert dynamic.settle_time(times, output, 0.0)[0] == pytest.approx(1.0, abs=0.011)
    output[500] = 1.0 - 0.0101
    assert dynamic.settle_time(times, output, 0.0)[0] == pytest.approx(5.01, abs=0.011)


def test_settle_time_of_a_flat_or_unsettled_output_fails():
    times = np.linspace(0.0, 10.0, 101)
    with pytest.raises(dynamic.DynamicError):
        dynamic.settle_time(times, np.ones_like(times), 0.0)
    rising = times.copy()
    rising[-1] = rising[-2] * 1.5
    with pytest.raises(dynamic.DynamicError):
        dynamic.settle_time(times, rising, 0.0)


def record(corner, rise, fall, lowest=0.5):
    return Settling(corner, 0, rise, fall, 0.0, lowest, "MA")


@pytest.mark.parametrize("order", [1, -1])
def test_settling_just_past_the_target_stops_the_sizer_with_its_corner(order):
    records = [record("tt", 5.9e-9, 5.8e-9), record("slow_hot", 5.9e-9, 6.01e-9)][::order]
    with pytest.raises(DynamicSizingError, match="6.01 ns against 6 ns at slow_hot, code 0, falling edge"):
        check_settling(records, 6e-9)
    check_settling([record("tt", 5.99e-9, 5.98e-9), record("slow_hot", 5.0e-9, 5.99e-9)][::order], 6e-9)


def test_a_device_cut_off_during_the_step_stops_the_sizer():
    with pytest.raises(DynamicSizingError, match="MA would cut off"):
        check_settling([record("tt", 5e-9, 5e-9, lowest=-0.01)], 6e-9)


def test_supply_lines_just_past_each_budget(design):
    _, spec, _ = design
    inside = {"replica level": 9.99e-6, "input common mode": 7.99e-6, "VDDA tail lines": 9.99e-6, "VDDO tail lines": 1e-6}
    base = Supply("tt", 0, dict(inside), {"VDDA": 30e-6, "VDDO": 7.99e-6}, 0.0099)
    assert broken_lines([base], spec) == []
    for path, value in (("replica level", 10.01e-6), ("input common mode", 8.01e-6), ("VDDA tail lines", 10.01e-6)):
        paths = dict(inside, **{path: value})
        assert len(broken_lines([Supply("tt", 0, paths, base.totals, 0.0099)], spec)) == 1
    assert "VDDO" in broken_lines([Supply("tt", 0, inside, {"VDDA": 30e-6, "VDDO": 8.01e-6}, 0.0099)], spec)[0]
    assert "VCM_REF" in broken_lines([Supply("tt", 0, inside, base.totals, 0.0101)], spec)[0]
    assert "bias DAC" in broken_lines([base], spec, {("tt", 31): 15.01e-6})[0]


@pytest.mark.parametrize("order", [1, -1])
def test_kickback_just_past_its_budget_is_listed(design, order):
    _, spec, _ = design
    records = [Settling("tt", 0, 5e-9, 5e-9, 0.00299, 0.5, "MA"), Settling("slow_hot", 31, 5e-9, 5e-9, 0.00301, 0.5, "MA")][::order]
    found = kickbacks(records, spec)
    assert len(found) == 1 and "slow_hot, code 31" in found[0]


@pytest.mark.parametrize("order", [1, -1])
def test_supply_lines_take_the_worse_of_the_wired_and_the_bare_figure(design, order):
    _, spec, _ = design
    paths = {"replica level": 1e-6, "input common mode": 1e-6, "VDDA tail lines": 1e-6, "VDDO tail lines": 1e-6}
    wired = Supply("tt", 0, dict(paths), {"VDDA": 20e-6, "VDDO": 7e-6}, 0.002)
    bare = Supply("tt", 0, dict(paths), {"VDDA": 18e-6, "VDDO": 8.5e-6}, 0.001)
    first, second = ([wired], [bare])[::order]
    joined = worse_of(first, second)
    assert joined[0].totals["VDDO"] == pytest.approx(8.5e-6) and joined[0].totals["VDDA"] == pytest.approx(20e-6)
    assert "VDDO" in broken_lines(joined, spec)[0]
    with pytest.raises(DynamicSizingError):
        worse_of([wired], [Supply("slow_hot", 0, dict(paths), bare.totals, 0.001)])
