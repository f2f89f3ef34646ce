import pytest

from nemta import kits
from nemta.circuit import Device
from nemta.layout import devices, magic
from nemta.layout.rules import Rules


@pytest.fixture(scope="module")
def rules():
    return Rules.load("sky130")


@pytest.fixture(scope="module")
def generated(rules, tmp_path_factory):
    kit = kits.load("sky130")
    device = Device("MN", "nfet", ("D", "G", "S", "VSS"), 4.0, 0.5, 2)
    variant = magic.variant(rules, kit, device)
    paths = magic.generate(rules, [variant], tmp_path_factory.mktemp("devices"))
    return variant, paths[variant.name]


def test_variant_names_and_sizes(rules):
    kit = kits.load("sky130")
    variant = magic.variant(rules, kit, Device("MP", "pfet", ("D", "G", "S", "B"), 40.0, 2.0, 2))
    assert variant.name == "pfet_w20_l2_nf2"
    assert variant.values["w"] == 20.0 and variant.values["guard"] == 1
    with pytest.raises(magic.GeneratorError):
        magic.variant(rules, kit, Device("Q1", "npn", ("C", "B", "E"), 1.0, 1.0))


def test_terminals_of_a_generated_nfet(rules, generated):
    variant, path = generated
    found = devices.footprint(rules, "nfet", path, variant.name, nf=2)
    pins = {pin.terminal: pin for pin in found.pins}
    assert set(pins) == {"d", "s", "g", "b"}
    assert all(pin.layer == "met2" for pin in pins.values())
    assert pins["b"].land.top < pins["s"].land.bottom < pins["d"].land.bottom < pins["g"].land.bottom
    assert {"hvi", "tap", "diffusion"} <= found.layers

    _, _, shapes = devices.read(rules, path, variant.name)
    terminals = devices.mos_terminals(shapes, 2)
    assert len(terminals["d"]) == 2 and len(terminals["s"]) == 1 and len(terminals["g"]) == 2


def test_garbled_device_fails(rules, generated):
    variant, path = generated
    _, _, shapes = devices.read(rules, path, variant.name)
    with pytest.raises(devices.DeviceError):
        devices.mos_terminals(shapes, 3)
    stripped = dict(shapes, met1=[item for item in shapes["met1"] if not any(item.touches(d) for d in shapes["diffusion"])])
    with pytest.raises(devices.DeviceError):
        devices.mos_terminals(stripped, 2)
    with pytest.raises(devices.DeviceError):
        devices.read(rules, path, "no_such_cell")


def test_generator_error_fails(rules, tmp_path):
    broken = magic.Variant("broken", "nfet", "sky130_fd_pr__nfet_none", (("w", 1.0), ("l", 0.5), ("nf", 1)))
    with pytest.raises(magic.GeneratorError):
        magic.generate(rules, [broken], tmp_path)


def test_size_that_the_generator_changes_fails(rules, tmp_path):
    kit = kits.load("sky130")
    small = magic.variant(rules, kit, Device("MN", "nfet", ("D", "G", "S", "VSS"), 0.1, 0.5, 1))
    with pytest.raises(magic.GeneratorError):
        magic.generate(rules, [small], tmp_path)


def test_resistor_ends_and_a_ringed_resistor_fails(rules, tmp_path):
    kit = kits.load("sky130")
    device = Device("RF", "res_filter", ("A", "B", "VSS"), 0.69, 20.0)
    plain = magic.variant(rules, kit, device)
    ringed = magic.Variant("res_filter_ringed", "res_filter", plain.generator,
                           tuple(dict(plain.values, guard=1, n_guard=0).items()))
    paths = magic.generate(rules, [plain, ringed], tmp_path)
    found = devices.footprint(rules, "res_filter", paths[plain.name], plain.name)
    pins = {pin.terminal: pin for pin in found.pins}
    assert set(pins) == {"r0", "r1"} and pins["r0"].land.top < pins["r1"].land.bottom
    with pytest.raises(devices.DeviceError):
        devices.footprint(rules, "res_filter", paths[ringed.name], ringed.name)
