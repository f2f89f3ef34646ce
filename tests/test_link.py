import re

import pytest

from nemta import kits
from nemta.cells import bias
from nemta.models import noise
from nemta.models.chain import SolveError
from nemta.models.kit import load as load_kit
from nemta.netlist import subcircuit
from nemta.tables import sweep

SIZES = {"sky130": {"link_mirror": (40.0, 1.0, 4), "link_cascode": (40.0, 1.0, 4), "link_res": (0.69, 28.0, 1)},
         "sg13g2": {"link_mirror": (70.0, 1.0, 7), "link_cascode": (70.0, 1.0, 7), "link_res": (1.0, 42.5, 1)}}
GATE = 1.1
CURRENT = 50e-6


def simulated(kit_name, cell, corner, folder):
    kit = kits.load(kit_name)
    lines = [f"* link mirror of {kit_name} at {corner.name}", *sweep.model_lines(kit, corner), f".temp {corner.temp}",
             subcircuit(cell), f"vdda vdda 0 {corner.vdd:g}", f"icopy icopy 0 {CURRENT:g}", f"vgm igm 0 {GATE:g}",
             "xdut icopy igm vdda 0 lld_bias", ".control", "op",
             "print v(xdut.pg) v(xdut.pa) v(xdut.pb) v(icopy)", "print i(vgm)", "echo link done", ".endc", ".end"]
    log = sweep.run_deck(kit, "\n".join(lines) + "\n", folder, "link", "link done", minutes=5)
    values = {name.lower(): float(value) for name, value in re.findall(r"^\s*(\S+)\s*=\s*(\S+)\s*$", log, re.M)}
    return {"PG": values["v(xdut.pg)"], "PA": values["v(xdut.pa)"], "PB": values["v(xdut.pb)"], "ICOPY": values["v(icopy)"],
            "current": values["i(vgm)"]}


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
@pytest.mark.parametrize("corner_name", ["tt", "slow_cold"])
def test_link_voltages_against_ngspice(tmp_path, kit_name, corner_name):
    """The table model of the cascoded mirror against an ngspice operating point: every node within
    25 mV, which a resistor drop off by a factor of 2 (0.3 V or more) or a swapped cascode would miss,
    and the output current within 1 %."""
    cell = bias.cell(kit_name, {"parts": SIZES[kit_name]})
    corner = sweep.corner(kit_name, corner_name)
    model, current = noise.link_voltages(load_kit(kit_name), corner, cell, CURRENT, GATE)
    found = simulated(kit_name, cell, corner, tmp_path)
    for net in ("PG", "PA", "PB", "ICOPY"):
        assert model[net] == pytest.approx(found[net], abs=0.025), net
    assert current == pytest.approx(found["current"], rel=0.01)
    assert model["PG"] - model["ICOPY"] == pytest.approx(found["PG"] - found["ICOPY"], rel=0.05)


def test_link_without_headroom_fails():
    cell = bias.cell("sky130", {"parts": dict(SIZES["sky130"], link_res=(0.69, 400.0, 1))})
    with pytest.raises(SolveError):
        noise.link_voltages(load_kit("sky130"), sweep.corner("sky130", "slow_cold"), cell, CURRENT, GATE)
