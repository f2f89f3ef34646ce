import numpy as np
import pytest

from nemta.models import dynamic
from nemta.models.chain import SolveError, bisect
from nemta.models.devices import Mos
from nemta.models.kit import Memo, load
from nemta.models.network import Network
from nemta.models.noise import rising_roots
from nemta.tables.table import TableError


def halving(function, low, high, steps=60):
    at_low = function(low)
    for _ in range(steps):
        middle = 0.5 * (low + high)
        at_middle = function(middle)
        if (at_middle > 0) == (at_low > 0):
            low, at_low = middle, at_middle
        else:
            high = middle
    return 0.5 * (low + high)


def test_the_kit_reads_each_table_once():
    kit = load("sky130")
    assert kit.table("nfet", "tt") is kit.table("nfet", "tt")
    assert kit.slice("nfet", "tt", 0.5) is kit.slice("nfet", "tt", 0.5)
    assert kit.junction("pfet", "slow_cold") is kit.junction("pfet", "slow_cold")
    first, second = Mos(kit, "nfet", "tt", 10.0, 0.5), Mos(kit, "nfet", "tt", 20.0, 0.5)
    assert second.current(1.2, 1.0, 0.0) == pytest.approx(2 * first.current(1.2, 1.0, 0.0), rel=1e-12)


def test_an_unknown_kit_and_a_missing_corner_fail(tmp_path):
    with pytest.raises(TableError, match="no kit named 'nokit'"):
        load("nokit")
    with pytest.raises(TableError, match="no table for sky130 nfet at corner 'hot'"):
        load("sky130").table("nfet", "hot")
    with pytest.raises(TableError, match="no resistor table"):
        load("sky130", tmp_path).passive("res_load", "tt")


def test_the_memo_counts_by_search():
    memo = Memo()
    with memo.search("outer"):
        memo.step()
        assert memo.get("point", 1, lambda: "a") == "a"
        with memo.search("inner"):
            memo.step()
            memo.step()
            assert memo.get("point", 1, lambda: "b") == "a"
            assert memo.get("point", 2, lambda: "c") == "c"
    assert memo.counts() == {"point": (2, 1)}
    assert memo.searches["outer"]["steps"] == 1 and memo.searches["inner"]["steps"] == 2
    assert memo.searches["outer"]["solved"]["point"] == 1 and memo.searches["outer"]["reused"]["point"] == 0
    assert memo.searches["inner"]["solved"]["point"] == 1 and memo.searches["inner"]["reused"]["point"] == 1
    with pytest.raises(RuntimeError, match="outside every search"):
        memo.step()


@pytest.mark.parametrize("steps", [1, 6, 7, 48, 60])
def test_the_tree_bisection_is_the_halving_one_step_at_a_time(steps):
    device = Mos(load("sg13g2"), "nfet", "tt", 40.0, load("sg13g2").lengths("nfet")[0])
    function = lambda gate: device.current(gate, 1.1, 0.2, False) - 37e-6
    expected = halving(lambda gate: float(function(gate)), 0.0, 3.0, steps)
    assert float(bisect(function, 0.0, 3.0, steps)) == expected
    falling = lambda gate: 37e-6 - device.current(gate, 1.1, 0.2, False)
    assert float(bisect(falling, 0.0, 3.0, steps)) == halving(lambda gate: float(falling(gate)), 0.0, 3.0, steps)


def test_a_bracket_without_a_root_fails():
    with pytest.raises(SolveError, match="no root between 0 and 1"):
        bisect(lambda value: value + 1.0, 0.0, 1.0)
    with pytest.raises(SolveError, match="no rising root"):
        rising_roots(lambda value: 1.0 - value, 0.0, 0.5, 1)


def test_several_rising_roots_at_once_are_each_one_alone():
    slopes = np.array([1.0, 2.0, 5.0])
    function = lambda value: slopes.reshape((3,) + (1,) * (np.ndim(value) - 1)) * (value - 0.3) ** 3
    found = rising_roots(function, 0.0, 1.0, 3)
    for index, slope in enumerate(slopes):
        alone = rising_roots(lambda value: slope * (value - 0.3) ** 3, 0.0, 1.0)[0]
        assert found[index] == alone
    assert found == pytest.approx(0.3, abs=1e-12)


def test_repeated_jacobian_moves_give_the_current_of_each_move():
    kit = load("sky130")
    device = Mos(kit, "nfet", "slow_cold", 20.0, 0.5)
    gates = np.linspace(0.9, 1.4, 9)
    moves = np.repeat(gates[None], 4, axis=0)
    moves[2] += 1e-6
    drains = np.full_like(moves, 1.0)
    drains[3] += 1e-6
    found = device.current(moves, drains, 0.1)
    each = np.array([device.current(moves[row], drains[row], 0.1) for row in range(4)])
    assert np.array_equal(found, each)
    assert np.array_equal(found[0], found[1]) and not np.array_equal(found[0], found[2])


def test_the_blocked_transient_follows_the_step_by_step_one():
    network = Network(np.array([1e6]))
    network.conductance("A", "VSS", 1e-3)
    network.capacitor("A", "VSS", 1e-12)
    network.conductance("A", "B", 2e-3)
    network.capacitor("B", "VSS", 3e-12)
    times = np.arange(0.0, 20e-9 + 1e-12, 2e-12)
    waveform = np.clip((times - 1e-9) / 1e-9, 0.0, 1.0) - 1.0
    states = dynamic.transient(network, {"A": 1e-3}, times, waveform)
    real, imaginary = network._matrices()
    step = times[1] - times[0]
    state = np.linalg.solve(real, np.array([1e-3, 0.0]) * waveform[0])
    for index in range(1, len(times)):
        state = np.linalg.solve(real + imaginary / step, imaginary / step @ state + np.array([1e-3, 0.0]) * waveform[index])
        assert states[index] == pytest.approx(state, rel=1e-9, abs=1e-15)
