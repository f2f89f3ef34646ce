import copy
import dataclasses
import os
import subprocess
import sys
from pathlib import Path

import pytest

from nemta import kits, xschem
from nemta.cells import biasdac
from nemta.netlist import subcircuit

ROOT = Path(__file__).resolve().parents[1]
COMMAND = [sys.executable, "-m", "nemta.xschem", "sky130", "lld_biasdac"]


def run(outdir, home, path=None):
    environment = dict(os.environ, HOME=str(home))
    if path:
        environment["PATH"] = f"{path}{os.pathsep}{environment['PATH']}"
    return subprocess.run([*COMMAND, str(outdir)], cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=600)


@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    base = tmp_path_factory.mktemp("xschem")

    # HOME is a folder that does not exist, as in CI
    result = run(base / "out", base / "home")
    assert result.returncode == 0, result.stderr
    return base / "out"


@pytest.fixture(scope="module")
def cell():
    return biasdac.build()


def test_port_order(generated, cell):
    lines = (generated / "lld_biasdac.spice").read_text().splitlines()
    subckt = [line.split() for line in lines if line.lower().startswith(".subckt")]
    assert subckt == [[".subckt", "lld_biasdac", *cell.ports]]


def test_devices_match(generated, cell):
    found = xschem.read((generated / "lld_biasdac.spice").read_text())
    expected = xschem.read(subcircuit(cell))
    assert len(found.instances) == len(cell.devices)
    assert xschem.differences(expected, found) == []


@pytest.mark.parametrize("change", ["nets", "w", "l", "nf"])
def test_changed_device_is_caught(generated, cell, change):
    device = cell.device("MNL")
    values = {"nets": ("VCAS", *device.nets[1:]), "w": device.w * 2, "l": device.l + 0.5, "nf": device.nf + 1}
    changed = copy.deepcopy(cell)
    changed.devices[changed.devices.index(device)] = dataclasses.replace(device, **{change: values[change]})

    found = xschem.read((generated / "lld_biasdac.spice").read_text())
    problems = xschem.differences(xschem.read(subcircuit(changed)), found)
    assert len(problems) == 1
    assert problems[0].startswith("XMNL ")


def test_netlist_header(generated, cell):
    text = (generated / "lld_biasdac.spice").read_text()
    assert text.startswith("* written by xschem from lld_biasdac.sch, the schematic that python3 -m nemta.xschem ")
    assert "sch_path" not in text
    command = "python3 -m nemta.xschem sky130 lld_biasdac DIR"
    assert (generated / "lld_biasdac.sch").read_text() == xschem.schematic(cell, command=command)


def test_missing_symbol(cell):
    kit = copy.deepcopy(kits.load("sky130"))
    kit["device"]["cap_filter"]["symbol"] = "sky130_fd_pr/cap_mim_m3_9.sym"
    with pytest.raises(xschem.SchematicError, match=r"cap_mim_m3_9\.sym does not exist"):
        xschem.schematic(cell, kit)


def test_missing_library(cell, tmp_path):
    with pytest.raises(xschem.SchematicError, match="does not exist"):
        xschem.schematic(cell, root=tmp_path)


def test_pin_order(tmp_path):
    symbol = tmp_path / "three.sym"
    symbol.write_text("v {xschem version=3.4.7 file_version=1.2}\nK {type=resistor\nformat=\"@name @pinlist\"}\n"
                      "B 5 -2.5 27.5 2.5 32.5 {name=M dir=inout sim_pinnumber=2}\n"
                      "B 5 -2.5 -32.5 2.5 -27.5 {name=P dir=inout sim_pinnumber=1}\n"
                      "B 5 -22.5 -2.5 -17.5 2.5 {name=B dir=inout\nsim_pinnumber=3}\n")
    assert xschem.symbol_pins(symbol) == [xschem.Pin("P", 0, -30), xschem.Pin("M", 0, 30), xschem.Pin("B", -20, 0)]


def test_kit_pin_order(cell):
    kit = kits.load("sky130")
    pins = {kind: [pin.name for pin in xschem.terminal_pins(kit, kind, xschem.library(kit))]
            for kind in kit["device"]}
    assert pins == {"nfet": ["D", "G", "S", "B"], "pfet": ["D", "G", "S", "B"], "res_filter": ["M", "P", "B"], "res_load": ["M", "P", "B"],
                    "cap_filter": ["c0", "c1"]}


FAKES = {
    "fails": "exit 1",
    "writes nothing": "exit 0",
    "no subckt": 'echo "* empty" > "$out/$name.spice"',
    "wrong ports": 'printf ".subckt lld_biasdac VSS VDDA\\n.ends\\n" > "$out/$name.spice"',
}


@pytest.mark.parametrize("fake", sorted(FAKES))
def test_xschem_failure_fails(generated, tmp_path, fake):
    programs = tmp_path / "bin"
    programs.mkdir()
    script = programs / "xschem"
    script.write_text("#!/bin/sh\nwhile [ $# -gt 1 ]; do [ \"$1\" = -o ] && out=$2; shift; done\n"
                      f"name=$(basename \"$1\" .sch)\n{FAKES[fake]}\n")
    script.chmod(0o755)

    # a netlist left by an earlier run must not stand in for the missing one
    outdir = tmp_path / "out"
    outdir.mkdir()
    (outdir / "lld_biasdac.spice").write_text((generated / "lld_biasdac.spice").read_text())

    result = run(outdir, tmp_path / "home", path=programs)
    assert result.returncode != 0
    assert "nemta.xschem:" in result.stderr
