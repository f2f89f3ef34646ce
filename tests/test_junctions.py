import json
import shutil

import pytest

from nemta import kits, netlist
from nemta.circuit import Device
from nemta.tables import junctions, sweep
from nemta.tables.table import TableError

VOLTS = (0.5, 2.0)
DEVICES = {"nfet": 7, "pfet": 8}


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_stripe_rule_against_ngspice(tmp_path, kit_name):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    kit = kits.load(kit_name)
    probes = []
    for device, fingers in DEVICES.items():
        probes += [junctions.probe(kit, device, f"{device}_{terminal}", fingers, sweep.WIDTH, terminal)
                   for terminal in ("d", "s")]

    # both devices, drain and source, in one run
    found = junctions.measure(kit_name, sweep.corner(kit_name, "tt"), probes, tmp_path, VOLTS)
    for device, fingers in DEVICES.items():
        junction = junctions.Junction(kit_name, device, "tt")
        for index, volts in enumerate(VOLTS):
            width = fingers * sweep.WIDTH
            assert junction.drain(width, fingers, volts) == pytest.approx(found[f"{device}_d"][index], rel=0.03)
            assert junction.source(width, fingers, volts) == pytest.approx(found[f"{device}_s"][index], rel=0.03)


def test_voltage_range():
    junction = junctions.Junction("sky130", "nfet", "tt")
    assert junction.drain(20.0, 2, -0.1) == junction.drain(20.0, 2, 0.0)
    assert junction.drain(20.0, 2, 3.6) > 0
    for volts in (3.601, -0.11):
        with pytest.raises(TableError, match="outside"):
            junction.drain(20.0, 2, volts)


def test_missing_table(tmp_path):
    with pytest.raises(TableError, match="no junction table"):
        junctions.Junction("sky130", "nfet", "tt", root=tmp_path)
    (tmp_path / "sg13g2").mkdir()
    (tmp_path / "sg13g2" / "junctions.json").write_text(junctions.junction_path("sg13g2").read_text())
    with pytest.raises(TableError, match="no corner"):
        junctions.Junction("sg13g2", "nfet", "typical", root=tmp_path)


def test_garbled_table(tmp_path):
    data = json.loads(junctions.junction_path("sky130").read_text())
    data["corners"]["tt"]["pfet"]["inner_f"] = data["corners"]["tt"]["pfet"]["inner_f"][:-1]
    (tmp_path / "sky130").mkdir()
    (tmp_path / "sky130" / "junctions.json").write_text(json.dumps(data))
    with pytest.raises(TableError, match="garbled junction table"):
        junctions.Junction("sky130", "pfet", "tt", root=tmp_path)


@pytest.mark.parametrize("fingers, areas", [
    (1, "ad=2.9 as=2.9 pd=20.58 ps=20.58"),
    (2, "ad=2.9 as=5.8 pd=20.58 ps=41.16"),
    (3, "ad=5.8 as=5.8 pd=41.16 ps=41.16"),
])
def test_sky130_line_carries_diffusion(fingers, areas):
    device = Device("M1", "nfet", ("d", "g", "s", "b"), 10.0 * fingers, 0.5, fingers)
    line = netlist.device_line(kits.load("sky130"), device)
    assert line == f"XM1 d g s b sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W={10 * fingers} nf={fingers} {areas}"
