from pathlib import Path

from ..circuit import Cell

NAME = "lld_gm"
PORTS = ["INP", "INN", "OUT", "IREF", "VDDA", "VDDO", "VSS"]
DESIGN = Path(__file__).resolve().parents[2] / "design"

# drain, gate, source, body of every transistor
CONNECTIONS = {
    "MR": ("IREF", "IREF", "VSS", "VSS"),
    "MT2A": ("S1", "IREF", "VSS", "VSS"), "MT2B": ("S2", "IREF", "VSS", "VSS"),
    "MT1A": ("SA", "IREF", "VSS", "VSS"), "MT1B": ("SB", "IREF", "VSS", "VSS"),
    "MRT": ("RS", "IREF", "VSS", "VSS"), "MCT": ("CT", "IREF", "VSS", "VSS"), "MNB": ("PB", "IREF", "VSS", "VSS"),
    "MPB": ("PB", "PB", "VDDA", "VDDA"), "MPLV": ("VLV", "PB", "VDDA", "VDDA"),
    "MPQT": ("QT", "PB", "VDDA", "VDDA"), "MPQ2": ("VCMR", "PB", "VDDA", "VDDA"),
    "MQA": ("QX", "VLV", "QT", "QT"), "MQB": ("QY", "RS", "QT", "QT"),
    "MQLA": ("QX", "QY", "VSS", "VSS"), "MQLB": ("QY", "QY", "VSS", "VSS"), "MQ2": ("VCMR", "QX", "VSS", "VSS"),
    "MRI": ("VDDA", "VCMR", "RS", "VSS"),
    "MA": ("DA", "INP", "SA", "VSS"), "MB": ("DB", "INN", "SB", "VSS"),
    "MP1A": ("DA", "CA", "VDDA", "VDDA"), "MP1B": ("DB", "CA", "VDDA", "VDDA"),
    "MCA": ("CA", "VCMR", "CT", "VSS"), "MCB": ("CB", "CM", "CT", "VSS"),
    "MPCA": ("CA", "CA", "VDDA", "VDDA"), "MPCB": ("CB", "CB", "VDDA", "VDDA"),
    "M1": ("OUT", "DB", "S1", "VSS"), "M2": ("M2D", "DA", "S2", "VSS"),
    "MC2": ("TOP", "VCO", "M2D", "VSS"),
}
# both ends of every resistor; each is drawn as parallel segments
RESISTORS = {
    "RE1": ("SA", "SB"), "RDA": ("DA", "CM"), "RDB": ("CM", "DB"), "RE2": ("S1", "S2"),
    "RDUM": ("VDDO", "TOP"), "RLV": ("VLV", "VSS"), "RCO": ("VDDO", "VCO"), "RQ": ("QX", "QZ"),
}
CAPACITORS = {"CQ": ("QZ", "VCMR"), "CCO": ("VCO", "VSS")}


def cell(kit, sizing):
    """The transconductor as kit devices, from a sizing of nemta.size."""
    built = Cell(NAME, list(PORTS), kit)
    devices = sizing["devices"]
    missing = sorted(set(CONNECTIONS) - set(devices)) + sorted(set(RESISTORS) - set(sizing["resistors"]))
    if missing:
        raise ValueError(f"the sizing lacks {', '.join(missing)}")
    for name, nets in CONNECTIONS.items():
        part = devices[name]
        built.add(name, part["device"], nets, part["w"], part["l"], part["nf"])
    for name, (first, second) in RESISTORS.items():
        part = sizing["resistors"][name]
        for segment in range(part["segments"]):
            built.add(f"{name}_{segment}", part["kind"], (first, second, "VSS"), part["width"], part["length"], group=name)
    for name, nets in CAPACITORS.items():
        width, length = sizing["capacitors"][name]
        built.add(name, "cap_filter", nets, width, length)
    return built.check()


def sizing_path(kit, root=DESIGN):
    return Path(root) / kit / f"{NAME}.sizing.json"
