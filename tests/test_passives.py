import json
import math
import os
import re
import shutil
import subprocess

import pytest

from nemta.models.devices import Capacitor
from nemta.models.kit import load as load_kit
from nemta.tables import resistors, sweep
from nemta.tables.table import TABLES, TableError

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
SKY130_LIBRARY = f"{PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice"
SG13G2_CAPACITORS = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib"

# hand-written model sections, so a fault in the passive swap of the sweep shows: the SKY130
# hh section carries cap_high with typical transistors, which is what slow_hot swaps in
FRESH = {
    ("sky130", "tt"): ("set ngbehavior=hsa", f".lib {SKY130_LIBRARY} tt", "xc c 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30"),
    ("sky130", "slow_hot"): ("set ngbehavior=hsa", f".lib {SKY130_LIBRARY} hh", "xc c 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30"),
    ("sg13g2", "fast_cold"): ("", f".lib {SG13G2_CAPACITORS} cap_bcs", "xc c 0 cap_cmim w=30u l=30u"),
}


def fresh_capacitance(folder, kit_name, corner_name):
    """Capacitance of a 30 x 30 um plate from the imaginary current of an AC run at 10 kHz."""
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    setting, library, plate = FRESH[(kit_name, corner_name)]
    temperature = sweep.corner(kit_name, corner_name).temp
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\n{setting}\n")
    text = "\n".join([
        "* fresh plate", library, f".temp {temperature}", "vc c 0 dc 0 ac 1", plate,
        ".control", "ac lin 1 10k 10k", "let cplate = abs(imag(i(vc))) / (2 * pi * 1e4)", "print cplate",
        ".endc", ".end", ""])
    (folder / "deck.sp").write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True, text=True,
                          timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    found = re.search(r"^cplate = (\S+)$", done.stdout, re.M)
    assert found, done.stdout[-2000:]
    return float(found[1])


# fit against ngspice

@pytest.mark.parametrize("kit_name, corner_name", sorted(FRESH))
def test_plate_matches_a_fresh_ac_run(tmp_path, kit_name, corner_name):
    simulated = fresh_capacitance(tmp_path, kit_name, corner_name)
    assert Capacitor(load_kit(kit_name), corner_name, 30.0, 30.0).farads == pytest.approx(simulated, rel=0.005)


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_capacitance_corners_bracket_typical(kit_name):
    assert sweep.corner(kit_name, "slow_hot").cap in ("high", "wcs")
    assert sweep.corner(kit_name, "fast_cold").cap in ("low", "bcs")
    typical = Capacitor(load_kit(kit_name), "tt", 30.0, 30.0).farads
    assert Capacitor(load_kit(kit_name), "slow_hot", 30.0, 30.0).farads > typical * 1.05
    assert Capacitor(load_kit(kit_name), "fast_cold", 30.0, 30.0).farads < typical * 0.95


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_every_corner_holds_a_capacitor(kit_name):
    data = resistors.load(kit_name)
    assert set(data["corners"]) == {corner.name for corner in sweep.corners(kit_name)}
    for corner, kinds in data["corners"].items():
        assert 1.0 < kinds["cap_filter"]["area_ff_um2"] < 3.0, corner


def test_plate_fit_refuses_a_bent_point():
    plates = [(10.0, 10.0), (20.0, 20.0), (30.0, 30.0), (10.0, 40.0)]
    exact = [1e-15 * (2.0 * width * length + 0.15 * 2 * (width + length)) for width, length in plates]
    assert resistors.fit_plates(plates, exact) == pytest.approx((2.0, 0.15), rel=1e-9)
    bent = list(exact)
    bent[0] *= 1.02
    with pytest.raises(sweep.SweepError, match="does not fit"):
        resistors.fit_plates(plates, bent)


# garbled tables

def spoilt(folder, change):
    data = json.loads(resistors.resistor_path("sky130", TABLES).read_text())
    change(data["corners"]["slow_hot"])
    (folder / "sky130").mkdir()
    resistors.resistor_path("sky130", folder).write_text(json.dumps(data))
    return folder


@pytest.mark.parametrize("change", [
    lambda corner: corner.pop("cap_filter"),
    lambda corner: corner["cap_filter"].pop("edge_ff_um"),
    lambda corner: corner["cap_filter"].update(area_ff_um2="2.0 fF"),
    lambda corner: corner["cap_filter"].update(area_ff_um2=None),
    lambda corner: corner["cap_filter"].update(edge_ff_um=math.nan),
    lambda corner: corner["cap_filter"].update(area_ff_um2=-2.0),
], ids=["missing", "no edge", "text", "null", "nan", "negative"])
def test_garbled_capacitor_entry_fails(tmp_path, change):
    root = spoilt(tmp_path, change)
    with pytest.raises(TableError, match="garbled resistor table"):
        resistors.load("sky130", root)
    with pytest.raises(TableError, match="garbled resistor table"):
        Capacitor(load_kit("sky130", root), "tt", 30.0, 30.0)
