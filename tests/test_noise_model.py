import math

import numpy as np
import pytest

from nemta.circuit import Cell
from nemta.models import noise
from nemta.models.kit import load as load_kit
from nemta.models.devices import BOLTZMANN, ZERO_CELSIUS, Capacitor, Mos, Resistor
from nemta.models.network import Network, grid
from nemta.tables import sweep, table

KIT = load_kit("sky130")
REFERENCE = (20.0, 0.75, 2)
TAIL = (1800.0, 0.75, 180)
SEGMENTS = 15
PLATES = 22
DRAIN = 0.83
IREF = 50e-6


def mirror(segments=SEGMENTS, plates=PLATES):
    cell = Cell("mirror", ["IREF", "D", "VSS"], KIT.name)
    cell.add("MR", "nfet", ("IREF", "IREF", "VSS", "VSS"), *REFERENCE)
    for index in range(segments):
        ends = ("IREF" if index == 0 else f"R{index}", "VT" if index == segments - 1 else f"R{index + 1}")
        cell.add(f"RT_{index}", "res_filter", (*ends, "VSS"), 0.69, 50.0, group="RT")
    for index in range(plates):
        cell.add(f"CT_{index}", "cap_filter", ("VT", "VSS"), 30.0, 30.0)
    cell.add("MT", "nfet", ("D", "VT", "VSS", "VSS"), *TAIL)
    return cell.check()


def operating(corner):
    reference = Mos(KIT, "nfet", corner.name, REFERENCE[0], REFERENCE[1])
    gate = 1.0
    for _ in range(6):
        gate = float(reference.gate_for(IREF, gate, 0.0))
    return gate


def model(cell, corner, gate):
    voltages = {net: gate for device in cell.devices for net in device.nets}
    voltages.update(D=DRAIN, VSS=0.0)
    network = Network(grid(1e3, 1e8), grounds=("VSS",), celsius=corner.temp)
    category = lambda device: {"MR": "reference", "MT": "tail"}.get(device.name, "resistor")
    noise.stamp(network, noise.Block(cell, voltages, {}, (), category), KIT, corner)
    network.sense("D", "VSS", 1e3)
    powers, groups = network.contributions()
    return sum(powers.values())


def hand(corner, gate, gain_factor=1.0, corner_factor=1.0):
    """Reference noise times the squared current gain through a single-pole filter, the filter
    resistor's noise through the same pole, and the tail's own noise, integrated by the trapezoid."""
    devices = table.load(KIT.name, "nfet", corner.name)
    reference = dict(L=REFERENCE[1], VDS=gate, VSB=0.0, VGS=gate)
    tail = dict(L=TAIL[1], VDS=DRAIN, VSB=0.0, VGS=gate)
    gm_reference = devices.lookup("gm_w", **reference) * REFERENCE[0]
    gm_tail = devices.lookup("gm_w", **tail) * TAIL[0]
    gates = devices.lookup("cgg_w", **tail) * TAIL[0]
    resistance = SEGMENTS * Resistor(KIT, "res_filter", corner.name, length=50.0).ohms
    capacitance = PLATES * Capacitor(KIT, corner.name, 30.0, 30.0).farads
    pole = corner_factor / (2 * math.pi * (resistance + 1 / gm_reference) * (capacitance + gates))
    frequencies = np.logspace(3, 8, 4001)

    def density(width, axes):
        tabulated, values = devices.spectrum(width, **axes)
        return np.exp(np.interp(np.log(frequencies), np.log(tabulated), np.log(values)))

    passed = 1 / (1 + (frequencies / pole) ** 2)
    gain = gain_factor * gm_tail / gm_reference
    thermal = 4 * BOLTZMANN * (corner.temp + ZERO_CELSIUS) * resistance * gm_tail ** 2
    total = (gain ** 2 * density(REFERENCE[0], reference) + thermal) * passed + density(TAIL[0], tail)
    return np.trapezoid(total, frequencies), pole, gain


def test_filtered_mirror_against_hand_calculation():
    corner = sweep.corner(KIT.name, "tt")
    gate = operating(corner)
    modelled = model(mirror(), corner, gate)
    right, pole, gain = hand(corner, gate)
    print(f"gain {gain:.1f}, corner {pole:.0f} Hz: hand {math.sqrt(right) * 1e6:.3f} uA, "
          f"model {math.sqrt(modelled) * 1e6:.3f} uA")
    assert 60 < gain < 120 and 1e3 < pole < 2e4
    assert math.sqrt(modelled) == pytest.approx(math.sqrt(right), rel=0.05)
    # the tolerance catches a gain off by two and a corner off by a decade
    for wrong in (hand(corner, gate, gain_factor=2.0)[0], hand(corner, gate, corner_factor=10.0)[0]):
        assert abs(math.sqrt(wrong / modelled) - 1) > 0.15


def test_a_longer_filter_lowers_the_noise():
    corner = sweep.corner(KIT.name, "tt")
    gate = operating(corner)
    assert model(mirror(segments=30), corner, gate) < model(mirror(), corner, gate) < model(mirror(segments=3), corner, gate)


@pytest.mark.parametrize("values, expected", [
    ({"tail": 2e-6, "reference": 1e-6}, ("tail", 2e-6)),
    ({"reference": 1e-6, "tail": 2e-6}, ("tail", 2e-6)),
    ({"reference": 3e-6, "tail": 2e-6}, ("reference", 3e-6)),
])
def test_largest_source_in_both_orders(values, expected):
    assert noise.largest(values) == expected


def test_largest_of_nothing_fails():
    with pytest.raises(noise.NoiseError):
        noise.largest({})


def test_a_source_in_no_budget_line_fails():
    network = Network(grid(1e3, 1e4), grounds=("VSS",))
    network.resistor("R1", "something new", "A", "VSS", 1e3)
    network.sense("A", "VSS", 1.0)
    with pytest.raises(noise.NoiseError, match="something new"):
        noise.breakdown(network)


def test_shared_terms_add_as_amplitudes():
    """One current into a node that two sensed branches share reaches the output once, with both
    branches' currents added, where two separate sources would add in power."""
    network = Network(grid(1e3, 1e4), grounds=("VSS",))
    network.conductance("A", "VSS", 1e-3)
    network.transconductance("OUT", "VSS", "A", "VSS", 2e-3)
    network.transconductance("OUT", "VSS", "A", "VSS", 3e-3)
    network.noise("shared", "bias chain", "VSS", "A", 1e-24)
    network.sense("OUT", "VSS", 1e3)
    transfer = abs(network.transfers()["shared"][0])
    assert transfer == pytest.approx((2e-3 + 3e-3) / 1e-3, rel=1e-3)
    assert transfer ** 2 > (2 ** 2 + 3 ** 2) * 1.5
