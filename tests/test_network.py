import math

import numpy as np
import pytest

from nemta.models.network import Network, NetworkError, grid, integrate

FREQUENCIES = grid(1e3, 1e8)
LOW = np.array([1.0, 10.0])


def small(gm, gds, gmb=0.0, cgg=10e-15, cgd=2e-15):
    return {"gm": gm, "gds": gds, "gmb": gmb, "cgg": cgg, "cgd": cgd}


# rc low-pass

R, C, G = 10e3, 10e-12, 1e-6
DENSITY = 1e-6 ** 2


def low_pass(frequencies=FREQUENCIES):
    network = Network(frequencies)
    network.conductance("N", "VSS", 1 / R)
    network.capacitor("N", "VSS", C)
    network.sense("N", "VSS", G)
    network.noise("source", "test", "VSS", "N", DENSITY)
    return network


def closed_form(capacitance, low=1e3, high=1e8):
    """Integral of density |g R' / (1 + j w R' C)|^2 with R' the parallel of R and 1/g."""
    parallel = 1 / (1 / R + G)
    corner = 2 * math.pi * parallel * capacitance
    return DENSITY * (G * parallel) ** 2 * (math.atan(corner * high) - math.atan(corner * low)) / corner


def test_low_pass_transfer_matches_the_hand_calculation():
    frequencies = np.array([1e3, 1e5, 1e6, 1.6e6, 1e7, 1e8])
    transfer = low_pass(frequencies).transfers()["source"]
    parallel = 1 / (1 / R + G)
    magnitude = G * parallel / np.sqrt(1 + (2 * math.pi * frequencies * parallel * C) ** 2)
    assert np.abs(transfer) == pytest.approx(magnitude, rel=1e-9)
    assert transfer == pytest.approx(G / (1 / R + G + 2j * math.pi * frequencies * C), rel=1e-9)


def test_low_pass_integral_matches_the_closed_form():
    powers, groups = low_pass().contributions()
    assert groups == {"source": "test"}
    assert powers["source"] == pytest.approx(closed_form(C), rel=0.01)

    # a corner off by ten moves the integral far past the tolerance
    assert closed_form(10 * C) < 0.2 * closed_form(C)
    assert powers["source"] != pytest.approx(closed_form(10 * C), rel=0.01)


def test_low_pass_response_to_an_injection():
    response = low_pass(LOW).response({"N": 1.0})
    assert response == pytest.approx(G / (1 / R + G + 2j * math.pi * LOW * C), rel=1e-9)


# transconductances

def test_grounded_control_contributes_nothing():
    network = low_pass(LOW)
    network.grounds.add("VDD")
    network.transconductance("N", "VSS", "VSS", "VSS", 1e-3)
    network.transconductance("N", "VSS", "VDD", "VSS", 1e-3)
    reference = low_pass(LOW).transfers()["source"]
    assert network.transfers()["source"] == pytest.approx(reference, rel=1e-12)
    assert reference == pytest.approx(G / (1 / R + G + 2j * math.pi * LOW * C), rel=1e-9)


def test_diode_presents_its_conductance():
    gm, gds, sensed = 1e-4, 1e-6, 1e-9
    network = Network(LOW)
    network.mos("M1", "test", "D", "D", "VSS", "VSS", small(gm, gds, gmb=2e-5))
    network.sense("D", "VSS", sensed)
    impedance = network.response({"D": 1.0}) / sensed
    assert impedance.real == pytest.approx(1 / (gm + gds + sensed), rel=1e-6)
    assert impedance.real == pytest.approx(1 / (gm + gds), rel=1e-4)
    assert np.all(np.abs(impedance.imag) < 1e-6 * impedance.real)


def mirror(forward):
    network = Network(LOW, grounds=("VSS", "VDD"))
    network.mos("M1", "test", "IN", "IN", "VSS", "VSS", small(1e-4, 1e-6, gmb=2e-5))
    network.mos("M2", "test", "OUT", "IN", "VSS", "VSS", small(4e-4, 4e-6, gmb=8e-5, cgg=40e-15, cgd=8e-15))
    if forward:
        network.sense("VDD", "OUT", 1e-2)
    else:
        network.sense("OUT", "VDD", 1e-2)
    return network


def test_mirror_gain_and_sign():
    # current into the drain of M1 copies to current from the load into the drain of M2
    gm1, gds1, gm2, gds2, load = 1e-4, 1e-6, 4e-4, 4e-6, 1e-2
    expected = gm2 / (gm1 + gds1) * load / (load + gds2)
    gain = mirror(True).response({"IN": 1.0})
    assert gain.real == pytest.approx(expected, rel=1e-6)
    assert gain.real == pytest.approx(gm2 / gm1, rel=0.02)
    assert np.all(gain.real > 0)

    # the same current sensed the other way round
    assert mirror(False).response({"IN": 1.0}).real == pytest.approx(-expected, rel=1e-6)


# a source inside the sensed element

def test_direct_source_of_an_open_element_cancels():
    # the element's own current circulates through its conductance when nothing else is attached
    network = Network(LOW)
    network.sense("N", "VSS", G)
    network.noise("own", "test", "N", "VSS", DENSITY, direct=1.0)
    network.noise("plain", "test", "N", "VSS", DENSITY)
    transfers = network.transfers()
    assert transfers["own"] == pytest.approx(np.zeros(2), abs=1e-12)
    assert transfers["plain"] == pytest.approx(-np.ones(2), rel=1e-12)


@pytest.mark.parametrize("shunt", [0.0, 1e-6, 1e-3, 1.0])
def test_direct_source_divides_with_a_shunt(shunt):
    network = Network(LOW)
    network.conductance("N", "VSS", shunt)
    network.sense("N", "VSS", 1e-3)
    network.noise("own", "test", "N", "VSS", DENSITY, direct=1.0)
    expected = shunt / (shunt + 1e-3)
    assert network.transfers()["own"] == pytest.approx(np.full(2, expected), rel=1e-9, abs=1e-12)


# errors

def test_a_node_without_elements_fails():
    network = low_pass(LOW)
    network.noise("loose", "test", "X", "VSS", DENSITY)
    with pytest.raises(NetworkError, match="singular"):
        network.transfers()


def test_a_floating_island_fails():
    network = low_pass(LOW)
    network.conductance("X", "Y", 1e-3)
    network.capacitor("X", "Y", 1e-12)
    with pytest.raises(NetworkError, match="singular"):
        network.transfers()
    with pytest.raises(NetworkError, match="singular"):
        network.response({"N": 1.0})


def test_a_network_without_sense_fails():
    network = Network(LOW)
    network.conductance("N", "VSS", 1 / R)
    network.noise("source", "test", "VSS", "N", DENSITY)
    with pytest.raises(NetworkError, match="no output"):
        network.transfers()
    with pytest.raises(NetworkError, match="no output"):
        network.contributions()
    with pytest.raises(NetworkError, match="no output"):
        network.response({"N": 1.0})


def test_a_network_without_nodes_fails():
    network = Network(LOW)
    network.sense("VSS", "VSS", G)
    with pytest.raises(NetworkError, match="no node"):
        network.transfers()


@pytest.mark.parametrize("value", [-1e-6, float("nan"), float("inf")])
def test_a_bad_conductance_or_capacitance_fails(value):
    network = Network(LOW)
    with pytest.raises(NetworkError, match="conductance"):
        network.conductance("N", "VSS", value)
    with pytest.raises(NetworkError, match="capacitance"):
        network.capacitor("N", "VSS", value)
    with pytest.raises(NetworkError, match="capacitance"):
        network.mos("M1", "test", "D", "G", "VSS", "VSS", small(1e-4, 1e-6, cgd=value))
    with pytest.raises(NetworkError, match="conductance"):
        network.mos("M2", "test", "D", "G", "VSS", "VSS", small(1e-4, value))


# frequency grid

def test_grid_ends_and_density():
    assert FREQUENCIES[0] == pytest.approx(1e3) and FREQUENCIES[-1] == pytest.approx(1e8)
    assert len(FREQUENCIES) == 201


def test_flat_density_integrates_to_the_bandwidth():
    assert integrate(FREQUENCIES, np.full(len(FREQUENCIES), 1e-24)) == pytest.approx(1e-24 * (1e8 - 1e3), rel=1e-3)


def test_flicker_density_integrates_to_the_log_ratio():
    assert integrate(FREQUENCIES, 1 / FREQUENCIES) == pytest.approx(math.log(1e5), rel=1e-3)
