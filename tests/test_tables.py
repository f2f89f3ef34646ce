import json
import math
import os
import re
import shutil
import subprocess

import numpy as np
import pytest

from nemta import kits, tables
from nemta.tables import build, check, sweep
from nemta.tables.table import blend

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
SKY130_LIBRARY = f"{PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
# the decks below are written out by hand, not by the sweep, so a fault in its set-up shows
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def ngspice(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True, text=True,
                          timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    values = {}
    for name, value in re.findall(r"^(\S+) = (\S+)$", done.stdout, re.M):
        values[name] = float(value)
    return values


def nfet_line(length, width=10.0):
    edge = 0.29
    return (f"x1 d g 0 b {NFET} L={length} W={width} nf=1 ad={width * edge:.6g} as={width * edge:.6g} "
            f"pd={2 * (width + edge):.6g} ps={2 * (width + edge):.6g}")


def fresh_point(folder, length, vds, vsb, vgs):
    """Operating-point figures of one SKY130 nfet of 10 um at tt, and its gate capacitance from an AC run."""
    device = f"@m.x1.m{NFET}"
    text = "\n".join([
        "* fresh operating point", f".lib {SKY130_LIBRARY} tt", ".temp 27",
        f"vd d 0 {vds}", f"vg g 0 {vgs} ac 1", f"vb b 0 {-vsb}", nfet_line(length),
        ".control", "op",
        f"let id = {device}[id]", f"let gm = {device}[gm]", f"let gds = {device}[gds]", f"let gmb = {device}[gmbs]",
        "print id gm gds gmb", "ac lin 1 1meg 1meg", "let cgg = -imag(i(vg)) / (2 * pi * 1e6)", "print cgg",
        ".endc", ".end", ""])
    return ngspice(folder, text)


# lookup against ngspice

def test_lookup_on_a_node_matches_a_fresh_operating_point(tmp_path):
    fresh = fresh_point(tmp_path, 1.0, 1.65, 0.4, 1.2)
    table = tables.load("sky130", "nfet", "tt")
    point = dict(L=1.0, VDS=1.65, VSB=0.4, VGS=1.2)
    for quantity, name in (("id_w", "id"), ("gm_w", "gm"), ("gds_w", "gds"), ("gmb_w", "gmb"), ("cgg_w", "cgg")):
        assert table.lookup(quantity, **point) * 10 == pytest.approx(fresh[name], rel=0.005), quantity


def test_lookup_between_nodes_matches_a_fresh_operating_point(tmp_path):
    # every axis off the grid, so this measures the interpolation (about 3 % on id and gm, 8 % on gds)
    fresh = fresh_point(tmp_path, 0.8, 1.2, 0.2, 1.13)
    point = dict(L=0.8, VDS=1.2, VSB=0.2, VGS=1.13)
    limits = {"id": 0.05, "gm": 0.05, "gmb": 0.05, "gds": 0.15, "cgg": 0.05}
    for name, limit in limits.items():
        value = tables.lookup("sky130", "nfet", "tt", f"{name}_w", **point) * 10
        assert value == pytest.approx(fresh[name], rel=limit), name


def test_current_density_axis_inverts_the_gate_axis():
    point = dict(L=0.8, VDS=1.2, VSB=0.2)
    density = tables.lookup("sky130", "nfet", "tt", "id_w", VGS=1.13, **point)
    assert tables.lookup("sky130", "nfet", "tt", "vgs", ID_W=density, **point) == pytest.approx(1.13, abs=1e-6)
    ratio = tables.lookup("sky130", "nfet", "tt", "gm_id", VGS=1.13, **point)
    assert tables.lookup("sky130", "nfet", "tt", "vgs", GM_ID=ratio, **point) == pytest.approx(1.13, abs=1e-6)


def finite_differences(folder, kit_name, device, length, vds, vsb, vgs):
    """Drain current and its slopes by central differences of DC sweeps, 5 mV either side."""
    kit = kits.load(kit_name)
    sign = 1 if device == "nfet" else -1
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(sweep.spiceinit(kit))
    lines = ["* finite differences", *sweep.model_lines(kit, sweep.corner(kit_name, "tt")), ".temp 27",
             f"vd d 0 {sign * vds}", f"vg g 0 {sign * vgs}", f"vb b 0 {-sign * vsb}",
             f"x1 d g 0 b {sweep.mosfet(kit, device, length, 10.0)}", ".control", "op", "let id = abs(i(vd))",
             "print id"]
    for name, source, value in (("gm", "vg", vgs), ("gds", "vd", vds), ("gmb", "vb", -vsb)):
        centre = sign * value
        lines += [f"dc {source} {centre - 0.005:.6g} {centre + 0.005:.6g} 0.01",
                  f"let {name} = abs(i(vd)[0] - i(vd)[1]) / 0.01", f"print {name}"]
    lines += [".endc", ".end", ""]
    (folder / "deck.sp").write_text("\n".join(lines))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True, text=True,
                          timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}


@pytest.mark.parametrize("kit, device", [("sky130", "pfet"), ("sg13g2", "nfet"), ("sg13g2", "pfet")])
def test_node_matches_finite_differences(tmp_path, kit, device):
    # a second measurement: DC slopes instead of the 1 MHz AC runs of the sweep; the sign of a
    # pfet slope and the body direction are where such tables go wrong
    point = dict(L=1.0, VDS=1.65, VSB=0.4, VGS=1.4)
    fresh = finite_differences(tmp_path, kit, device, point["L"], point["VDS"], point["VSB"], point["VGS"])
    assert set(fresh) == {"id", "gm", "gds", "gmb"}
    table = tables.load(kit, device, "tt")
    assert table.lookup("id_w", **point) * 10 == pytest.approx(fresh["id"], rel=0.001)
    for name in ("gm", "gds", "gmb"):
        assert table.lookup(f"{name}_w", **point) * 10 == pytest.approx(fresh[name], rel=0.02), name


def test_pfet_values_are_magnitudes():
    point = dict(L=1.0, VDS=1.65, VSB=0.0, VGS=1.4)
    for kit in ("sky130", "sg13g2"):
        for quantity in ("id_w", "gm_w", "gds_w", "cgg_w", "gm_id", "ft"):
            assert tables.lookup(kit, "pfet", "tt", quantity, **point) > 0, (kit, quantity)


# noise against ngspice

def test_integrated_noise_matches_an_ngspice_noise_run(tmp_path):
    text = "\n".join([
        "* drain noise of one device", f".lib {SKY130_LIBRARY} tt", ".temp 27",
        "vd d 0 1.65", "vg g 0 1.2 ac 1", "vb b 0 0", nfet_line(1.0), "h1 out 0 vd 1",
        ".control", "noise v(out) vg dec 50 1k 100meg", "setplot noise2", "print onoise_total", ".endc", ".end", ""])
    simulated = ngspice(tmp_path, text)["onoise_total"]
    table = tables.load("sky130", "nfet", "tt")
    point = dict(L=1.0, VDS=1.65, VSB=0.0, VGS=1.2)
    integrated = table.drain_noise(10.0, 1e3, 1e8, **point)

    # within 5 % rms (10 % in power); the table reads about 2.6 % high here
    assert integrated == pytest.approx(simulated, rel=0.05)

    # a 1/f line through the 1 Hz point plus the 100 MHz floor, as with only two stored points,
    # reads about 15 % low in rms (28 % in power), so this test resolves that error
    frequencies, density = table.spectrum(10.0, **point)
    two_point = math.sqrt(density[0] * frequencies[0] * math.log(1e8 / 1e3) + density[-1] * (1e8 - 1e3))
    assert two_point < simulated * 0.9


def test_noise_integral_matches_a_hand_calculation():
    frequencies = [1.0, 10.0, 100.0]
    flicker = [1e-18, 1e-19, 1e-20]
    assert tables.integrate(frequencies, flicker, 1.0, 100.0) == pytest.approx(1e-18 * math.log(100), rel=1e-9)
    flat = [2e-22, 2e-22, 2e-22]
    assert tables.integrate(frequencies, flat, 5.0, 50.0) == pytest.approx(2e-22 * 45, rel=1e-9)
    rising = [1e-22, 1e-21, 1e-20]
    assert tables.integrate(frequencies, rising, 1.0, 100.0) == pytest.approx(1e-22 * (100 ** 2 - 1) / 2, rel=1e-9)


@pytest.mark.parametrize("density, low, high", [
    ([1e-18, -1e-19, 1e-20], 1.0, 100.0),
    ([1e-18, float("nan"), 1e-20], 1.0, 100.0),
    ([1e-18, 1e-19, 1e-20], 0.5, 100.0),
    ([1e-18, 1e-19, 1e-20], 1.0, 101.0),
    ([1e-18, 1e-19], 1.0, 10.0),
])
def test_noise_integral_refuses_bad_input(density, low, high):
    with pytest.raises(tables.TableError):
        tables.integrate([1.0, 10.0, 100.0], density, low, high)


def test_negative_kit_noise_is_refused_not_integrated():
    # the SKY130 nfet gives negative thermal noise fully on in triode at short lengths
    with pytest.raises(tables.TableError, match="at or below zero"):
        tables.drain_noise("sky130", "nfet", "tt", 10.0, 1e3, 1e8, L=0.5, VDS=0.1, VSB=0.0, VGS=3.3)


# mismatch against the model cards

@pytest.mark.parametrize("kit, device, per_device", [
    ("sky130", "nfet", 8.2e-3),   # sw_mm_vth0 of nfet_g5v0d10v5
    ("sky130", "pfet", 12e-3),    # sw_mm_vth0 of pfet_g5v0d10v5
    ("sg13g2", "nfet", 7e-3),     # sg13g2_hv_nmos_delvto_mm
    ("sg13g2", "pfet", 4.5e-3),   # sg13g2_hv_pmos_delvto_mm
])
def test_threshold_coefficient_matches_the_model_card(kit, device, per_device):
    # a pair differs by sqrt(2) single-device sigmas; 100 pairs an area leave a few per cent of scatter
    assert tables.load(kit, device, "tt").avt == pytest.approx(math.sqrt(2) * per_device, rel=0.2)


@pytest.mark.parametrize("device, per_device", [("nfet", 0.005), ("pfet", 0.004)])
def test_current_factor_coefficient_matches_the_model_card(device, per_device):
    # sg13g2_hv_*_factuo_mm; the width and length mismatch of the cards adds to it
    assert tables.load("sg13g2", device, "tt").abeta == pytest.approx(math.sqrt(2) * per_device, rel=0.35)


# committed tables

def test_every_table_is_committed_small_and_named():
    for kit, device, corner in build.jobs():
        path = build.table_path(kit, device, corner)
        assert path.stat().st_size < 2e6, path
        header = tables.load(kit, device, corner).header
        assert header["command"].startswith("python -m nemta.tables build")
        assert (header["kit"], header["device"], header["corner"]["name"]) == (kit, device, corner)
        assert header["ngspice"].startswith("ngspice-")


def test_table_axes_are_the_planned_grid():
    table = tables.load("sg13g2", "nfet", "tt")
    assert len(table.axes["L"]) == 5 and table.axes["L"][-1] == 4.0
    assert len(table.axes["VGS"]) == 133 and table.axes["VGS"][-1] == pytest.approx(3.3)
    assert len(table.axes["VDS"]) == 7 and len(table.axes["VSB"]) == 6
    assert list(table.axes["F"]) == [1.0, 1e3, 1e4, 1e5, 1e6, 1e7, 1e8]


# errors of a lookup

@pytest.mark.parametrize("axes, message", [
    (dict(L=1.0, Vds=1.0, VSB=0.0, VGS=1.0), "unknown axis Vds"),
    (dict(L=1.0, VSB=0.0, VGS=1.0), "VDS not given"),
    (dict(L=1.0, VDS=1.0, VSB=0.0), "exactly one"),
    (dict(L=1.0, VDS=1.0, VSB=0.0, VGS=1.0, ID_W=1e-6), "exactly one"),
    (dict(L=4.1, VDS=1.0, VSB=0.0, VGS=1.0), "L=4.1 is outside"),
    (dict(L=0.45, VDS=1.0, VSB=0.0, VGS=1.0), "L=0.45 is outside"),
    (dict(L=1.0, VDS=1.0, VSB=2.9, VGS=1.0), "VSB=2.9 is outside"),
    (dict(L=1.0, VDS=3.31, VSB=0.0, VGS=1.0), "VDS=3.31 is outside"),
    (dict(L=1.0, VDS=0.09, VSB=0.0, VGS=1.0), "VDS=0.09 is outside"),
    (dict(L=1.0, VDS=1.0, VSB=0.0, VGS=3.4), "VGS=3.4 is outside"),
    (dict(L=1.0, VDS=1.0, VSB=0.0, GM_ID=45.0), "GM_ID=45 is outside"),
    (dict(L=1.0, VDS=1.0, VSB=0.0, ID_W=1.0), "ID_W=1 is outside"),
    (dict(L=1.0, VDS=1.0, VSB=0.0, VGS="high"), "must be numbers"),
    (dict(L=1.0, VDS=1.0, VSB=0.0, VGS=1.0, F=1e3), "F is given"),
])
def test_a_bad_lookup_raises(axes, message):
    with pytest.raises(tables.TableError, match=message):
        tables.lookup("sky130", "nfet", "tt", "gm_w", **axes)


def test_noise_lookup_needs_a_frequency_inside_the_table():
    with pytest.raises(tables.TableError, match="F is given"):
        tables.lookup("sky130", "nfet", "tt", "sid_w", L=1.0, VDS=1.0, VSB=0.0, VGS=1.0)
    with pytest.raises(tables.TableError, match="F=2e\\+08 is outside"):
        tables.lookup("sky130", "nfet", "tt", "sid_w", L=1.0, VDS=1.0, VSB=0.0, VGS=1.0, F=2e8)


@pytest.mark.parametrize("kit, device, corner, quantity, message", [
    ("nokit", "nfet", "tt", "gm_w", "no kit named 'nokit'"),
    ("sky130", "nmos", "tt", "gm_w", "no tabulated device"),
    ("sky130", "res_filter", "tt", "gm_w", "no tabulated device"),
    ("sky130", "nfet", "typical", "gm_w", "no table"),
    ("sky130", "nfet", "tt", "gm", "unknown quantity"),
])
def test_unknown_names_raise(kit, device, corner, quantity, message):
    with pytest.raises(tables.TableError, match=message):
        tables.lookup(kit, device, corner, quantity, L=1.0, VDS=1.0, VSB=0.0, VGS=1.0)


# broken table files

@pytest.fixture
def copy(tmp_path):
    target = tmp_path / "nfet_tt.npz"
    shutil.copy(build.table_path("sg13g2", "nfet", "tt"), target)
    return target


def rewrite(path, **changes):
    with np.load(path) as data:
        arrays = {name: data[name] for name in data.files}
    for name, value in changes.items():
        if value is None:
            del arrays[name]
        else:
            arrays[name] = value
    np.savez_compressed(path, **arrays)


def test_a_truncated_table_fails(copy):
    copy.write_bytes(copy.read_bytes()[: copy.stat().st_size // 2])
    with pytest.raises(tables.TableError, match="not a readable table"):
        tables.load_file(copy)


def test_a_garbled_table_fails(copy):
    data = bytearray(copy.read_bytes())
    data[1000:1400] = b"x" * 400
    copy.write_bytes(bytes(data))
    with pytest.raises(tables.TableError):
        tables.load_file(copy).lookup("gm_w", L=1.0, VDS=1.0, VSB=0.0, VGS=1.0)


def test_an_empty_or_missing_table_fails(copy, tmp_path):
    copy.write_bytes(b"")
    with pytest.raises(tables.TableError):
        tables.load_file(copy)
    with pytest.raises(tables.TableError, match="no table file"):
        tables.load_file(tmp_path / "absent.npz")


@pytest.mark.parametrize("changes, message", [
    (dict(header=np.array("not json")), "garbled header"),
    (dict(header=np.array(json.dumps({"width": 10}))), "garbled header"),
    (dict(gm=None), "missing gm"),
    (dict(noise=None), "missing noise"),
    (dict(VGS=np.linspace(3.3, 0, 133)), "axis VGS"),
    (dict(gds=np.zeros((5, 7, 4, 132))), "gds has shape"),
    (dict(avt=np.array(float("nan"))), "not numbers"),
    (dict(cgd=np.full((5, 7, 4, 133), "x")), "garbled data"),
    (dict(header=np.array(json.dumps({"command": "c", "kit": "sg13g2", "device": "nfet", "ngspice": "n",
                                      "corner": {"name": "tt"}, "width": -10}))), "garbled header"),
])
def test_a_damaged_table_fails(copy, changes, message):
    rewrite(copy, **changes)
    with pytest.raises(tables.TableError, match=message):
        tables.load_file(copy)


def test_a_spectrum_without_a_decade_fails(copy):
    with np.load(copy) as data:
        frequencies, noise = data["F"], data["noise"]
    keep = ~np.isclose(frequencies, 1e5)
    rewrite(copy, F=frequencies[keep], noise=noise[..., keep])
    with pytest.raises(tables.TableError, match=r"lacks 1e\+05 Hz"):
        tables.load_file(copy)


def test_a_garbled_noise_value_fails(copy):
    with np.load(copy) as data:
        noise = data["noise"].copy()
    noise[2, 3, 1, 60, 4] = np.nan
    rewrite(copy, noise=noise)
    with pytest.raises(tables.TableError, match="noise holds values that are not numbers"):
        tables.load_file(copy)


def test_a_negative_noise_value_still_loads(copy):
    # the SKY130 nfet fully on in triode gives negative thermal noise, refused only where integrated
    with np.load(copy) as data:
        noise = data["noise"].copy()
    noise[2, 3, 1, 60, 4] = -abs(noise[2, 3, 1, 60, 4])
    rewrite(copy, noise=noise)
    assert tables.load_file(copy).data["noise"][2, 3, 1, 60, 4] < 0


def test_a_table_of_another_corner_fails(tmp_path):
    folder = tmp_path / "sg13g2"
    folder.mkdir()
    shutil.copy(build.table_path("sg13g2", "nfet", "slow_hot"), folder / "nfet_tt.npz")
    with pytest.raises(tables.TableError, match="not sg13g2 nfet tt"):
        tables.load("sg13g2", "nfet", "tt", root=tmp_path)


# interpolation between unequal neighbours

def synthetic(path, first, second):
    """A table whose drain current is first at L=1 and second at L=4, everywhere else the same."""
    shape = (2, 2, 2, 3)
    current = np.empty(shape)
    current[0], current[1] = first, second
    arrays = {"L": np.array([1.0, 4.0]), "VDS": np.array([0.5, 1.5]), "VSB": np.array([0.0, 1.0]),
              "VGS": np.array([0.0, 1.0, 2.0]), "F": np.array(sweep.FREQUENCIES),
              "id": current, "gm": np.ones(shape), "gds": np.full(shape, -1e-6), "gmb": np.ones(shape),
              "cgg": np.ones(shape), "cgd": np.ones(shape), "noise": np.ones(shape + (len(sweep.FREQUENCIES),)),
              "mc_width": np.ones(3), "mc_length": np.ones(3), "sigma_dvt": np.ones(3), "sigma_dbeta": np.ones(3),
              "avt": np.array(0.01), "abeta": np.array(0.01),
              "header": np.array(json.dumps({"command": "test", "kit": "sky130", "device": "nfet", "width": 1.0,
                                             "corner": {"name": "tt"}, "ngspice": "ngspice-45"}))}
    np.savez_compressed(path, **arrays)
    return tables.load_file(path)


@pytest.mark.parametrize("first, second", [(1e-6, 4e-6), (4e-6, 1e-6)])
def test_positive_neighbours_blend_geometrically_in_log_length(tmp_path, first, second):
    table = synthetic(tmp_path / "table.npz", first, second)
    # L=2 is halfway between 1 and 4 on a log axis
    value = table.lookup("id_w", L=2.0, VDS=1.0, VSB=0.5, VGS=1.0)
    assert value == pytest.approx(2e-6, rel=1e-9)
    assert table.lookup("id_w", L=1.0, VDS=1.0, VSB=0.5, VGS=1.0) == pytest.approx(first, rel=1e-9)
    assert table.lookup("id_w", L=4.0, VDS=1.0, VSB=0.5, VGS=1.0) == pytest.approx(second, rel=1e-9)


@pytest.mark.parametrize("first, second", [(-1e-6, 3e-6), (3e-6, -1e-6)])
def test_neighbours_of_both_signs_blend_linearly(tmp_path, first, second):
    table = synthetic(tmp_path / "table.npz", first, second)
    assert table.lookup("id_w", L=2.0, VDS=1.0, VSB=0.5, VGS=1.0) == pytest.approx(1e-6, rel=1e-9)


def test_negative_values_stay_negative(tmp_path):
    table = synthetic(tmp_path / "table.npz", 1e-6, 4e-6)
    assert table.lookup("gds_w", L=2.0, VDS=1.0, VSB=0.5, VGS=1.0) == pytest.approx(-1e-6, rel=1e-9)


@pytest.mark.parametrize("lower, upper", [(1.0, 9.0), (9.0, 1.0)])
def test_blend_of_two_values_in_both_orders(lower, upper):
    assert blend(lower, upper, 0.5) == pytest.approx(3.0)
    assert blend(lower, upper, 0.0) == pytest.approx(lower)
    assert blend(lower, upper, 1.0) == pytest.approx(upper)
    assert blend(-lower, upper, 0.25) == pytest.approx(0.75 * -lower + 0.25 * upper)


# the table check

def row(stored, simulated, quantity="gm"):
    return check.Row("point", quantity, stored, simulated, check.FLOORS[quantity])


def test_a_check_row_passes_at_its_limit_and_fails_just_past_it():
    floor = check.FLOORS["gm"]
    assert row(1e-4 * 1.01 + floor * 0.999, 1e-4).score <= 1
    assert row(1e-4 * 1.01 + floor * 1.01, 1e-4).score > 1
    assert row(1e-4 * 0.99 - floor * 1.01, 1e-4).score > 1


@pytest.mark.parametrize("order", [0, 1])
def test_the_worst_row_is_found_in_either_order(order):
    rows = [row(1.000e-4, 1e-4), row(1.005e-4, 1e-4)]
    if order:
        rows.reverse()
    assert check.worst(rows).table == 1.005e-4


def test_nothing_to_compare_fails():
    with pytest.raises(sweep.SweepError):
        check.worst([])


def test_a_stale_table_fails_the_check(tmp_path):
    folder = tmp_path / "tables" / "sg13g2"
    folder.mkdir(parents=True)
    path = folder / "nfet_tt.npz"
    shutil.copy(build.table_path("sg13g2", "nfet", "tt"), path)
    with np.load(path) as data:
        gds = data["gds"] * np.float32(1.02)
    rewrite(path, gds=gds)
    rows = check.check_points("sg13g2", "nfet", "tt", root=tmp_path / "tables", work=tmp_path / "work")
    assert rows and all(row.score > 1 and row.quantity == "gds" for row in rows)


def test_a_fresh_copy_passes_the_check(tmp_path):
    folder = tmp_path / "tables" / "sg13g2"
    folder.mkdir(parents=True)
    shutil.copy(build.table_path("sg13g2", "pfet", "slow_hot"), folder / "pfet_slow_hot.npz")
    rows = check.check_points("sg13g2", "pfet", "slow_hot", root=tmp_path / "tables", work=tmp_path / "work")
    assert len(rows) == 3 and all(row.score <= 1 for row in rows)


def test_a_missing_table_fails_the_check(tmp_path, capsys):
    assert not check.check(["sg13g2"], workers=1, root=tmp_path / "none", work=tmp_path / "work")
    output = capsys.readouterr().out
    assert "cannot check" in output and output.rstrip().endswith("FAIL")


def test_an_unknown_kit_fails_the_check_command(capsys):
    from nemta.tables.__main__ import main
    assert main(["check", "nokit"]) != 0
    assert "nokit" in capsys.readouterr().err


# ngspice output

def test_a_garbled_ngspice_table_fails(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("v-sweep i(vi0)\n0.0 1e-9\n0.1 garbage\n")
    with pytest.raises(sweep.SweepError, match="not a number"):
        sweep._blocks(path, 2, 2)
    path.write_text("v-sweep i(vi0)\n0.0 1e-9\n0.1\n")
    with pytest.raises(sweep.SweepError, match="columns"):
        sweep._blocks(path, 2, 2)
    path.write_text("v-sweep i(vi0)\n0.0 1e-9\n")
    with pytest.raises(sweep.SweepError, match="rows"):
        sweep._blocks(path, 2, 2)
    with pytest.raises(sweep.SweepError, match="wrote no"):
        sweep._blocks(tmp_path / "absent.txt", 2, 2)


def test_a_failing_ngspice_run_raises(tmp_path):
    kit = {"name": "sky130", "spice": {"init": []}}
    deck = "* broken\nx1 d g 0 0 nosuchmodel L=1 W=1\n.control\nop\necho nemta sweep done\n.endc\n.end\n"
    with pytest.raises(sweep.SweepError, match="ngspice failed"):
        sweep.run_deck(kit, deck, tmp_path, "broken", "nemta sweep done")
