from ..circuit import Cell

NAME = "lld_bias"
PORTS = ["VG", "VCAS", "IGM", "VDDA", "VSS"]


def cell(kit, sizing):
    """The link from the DAC's filtered gate line to the transconductor's reference MR: a unit copy
    under the units' cascode, drawing its current from a PMOS mirror whose output feeds MR."""
    built = Cell(NAME, list(PORTS), kit)
    parts = sizing["parts"]
    for name, kind, nets, part in (
            ("MCP", "nfet", ("CD", "VG", "VSS", "VSS"), "unit"),
            ("MCPC", "nfet", ("PD", "VCAS", "CD", "VSS"), "ref_cascode"),
            ("MPA", "pfet", ("PD", "PD", "VDDA", "VDDA"), "link_mirror"),
            ("MPB", "pfet", ("IGM", "PD", "VDDA", "VDDA"), "link_mirror")):
        width, length, fingers = parts[part]
        built.add(name, kind, nets, width, length, fingers, group=part)
    return built.check()


SOURCES = {"MCP": "link copy", "MCPC": "link copy", "MPA": "link mirror", "MPB": "link mirror"}


def source_of(device):
    return SOURCES[device.name]
