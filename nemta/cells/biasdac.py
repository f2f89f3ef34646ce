from ..circuit import Cell

PORTS = ["IREF", "B4", "B3", "B2", "B1", "B0", "OUT", "VDDA", "VSS"]
BITS = 5
RATIO = 10

# hand sizing of doc/biasdac.rst, in um
SIZES = {
    "unit": (40.0, 2.0, 2),
    "nbias": (40.0, 2.0, 4),
    "switch": (10.0, 0.5, 1),
    "cascode": (20.0, 0.5, 2),
    "level_diode": (10.0, 2.0, 1),
    "level_res": (0.69, 26.0, 1),
    "swlevel_diode": (10.0, 2.0, 1),
    "swlevel_sink": (40.0, 2.0, 4),
    "cas_diode": (10.0, 4.0, 1),
    "nbias_cascode": (20.0, 0.5, 2),
    "sink": (160.0, 0.5, 16),
    "sink_cascode": (160.0, 0.5, 16),
    "logic_n": (1.0, 0.5, 1),
    "logic_p": (2.0, 0.5, 1),
    "filter_res": (0.69, 100.0, 1),
    "filter_cap": (30.0, 30.0, 1),
}
SINK_FINGERS = 2
FILTER_CAPS = 8
FILTER_RES = 4
LEVEL_CAPS = 4
SWITCH_CAPS = 4

# Unit array, four rows of eight. Every group but the LSB sits on point-symmetric pairs, and the LSB and a
# spare unit share the centre pair. The key is the bit, and "s" is the spare.
ARRAY = [
    "43424341",
    "34240434",
    "434s4243",
    "14342434",
]


def array_slots():
    slots = {}
    for row, text in enumerate(ARRAY):
        for column, key in enumerate(text):
            slots[(row, column)] = key
    return slots


def build(sizes=SIZES, kit="sky130"):
    cell = Cell("lld_biasdac", list(PORTS), kit)
    w = {name: value[0] for name, value in sizes.items()}
    l = {name: value[1] for name, value in sizes.items()}
    nf = {name: value[2] for name, value in sizes.items()}

    def add(name, kind, nets, size, group=None):
        cell.add(name, kind, nets, w[size], l[size], nf[size], group or size)

    # reference, cascoded PMOS mirror and its filter
    add("MNREF", "nfet", ["IREF", "IREF", "VSS", "VSS"], "nbias")
    add("MNMIR", "nfet", ["VPD", "IREF", "VSS", "VSS"], "nbias")
    add("MPREF", "pfet", ["XREF", "VPD", "VDDA", "VDDA"], "unit", "pref")
    add("MPREFC", "pfet", ["VPD", "VCP", "XREF", "VDDA"], "cascode", "pref")
    for index in range(FILTER_RES):
        ends = ["VPD" if index == 0 else f"RF{index}", "VPG" if index == FILTER_RES - 1 else f"RF{index + 1}"]
        add(f"RF{index}", "res_filter", [*ends, "VDDA"], "filter_res")
    for index in range(FILTER_CAPS):
        add(f"CF{index}", "cap_filter", ["VPG", "VDDA"], "filter_cap")

    # cascode gate hung from VDDA on a cascoded sink, so that it follows VDDA
    add("MPCP", "pfet", ["VCP", "VCP", "VDDA", "VDDA"], "level_diode", "level")
    add("MNCPC", "nfet", ["VCP", "VCASN", "NCP", "VSS"], "nbias_cascode", "nbias")
    add("MNCP", "nfet", ["NCP", "IREF", "VSS", "VSS"], "nbias")
    for index in range(LEVEL_CAPS):
        add(f"CCP{index}", "cap_filter", ["VCP", "VDDA"], "filter_cap", "level_cap")

    # switch on-level, one diode and a resistor drop below VDDA
    add("MPSW", "pfet", ["VSP", "VSP", "VDDA", "VDDA"], "swlevel_diode", "level")
    # res_high_po, because the voltage coefficient of the res_xhigh_po model lets VSWL run away
    # to hundreds of volts in a transient, which turns every switch off
    add("RLVL", "res_load", ["VSP", "VSWL", "VDDA"], "level_res", "level")
    add("MNSWC", "nfet", ["VSWL", "VCASN", "NSW", "VSS"], "nbias_cascode", "nbias")
    add("MNSW", "nfet", ["NSW", "IREF", "VSS", "VSS"], "swlevel_sink", "nbias")
    for index in range(SWITCH_CAPS):
        add(f"CSW{index}", "cap_filter", ["VSWL", "VDDA"], "filter_cap", "level_cap")

    # cascode bias of the sink
    add("MPCAS", "pfet", ["VCASN", "VPD", "VDDA", "VDDA"], "unit", "level")
    add("MNCAS", "nfet", ["VCASN", "VCASN", "VSS", "VSS"], "cas_diode", "nbias")

    # unit array and dummy ring
    counts = {}
    for (row, column), key in sorted(array_slots().items()):
        if key == "s":
            add(f"MUS_{row}_{column}", "pfet", ["VDDA", "VDDA", "VDDA", "VDDA"], "unit", "dummy")
            continue
        bit = int(key)
        counts[bit] = counts.get(bit, 0) + 1
        add(f"MU{bit}_{counts[bit]}", "pfet", [f"U{bit}", "VPG", "VDDA", "VDDA"], "unit")
    rows, columns = len(ARRAY), len(ARRAY[0])
    ring = [(row, column) for row in range(-1, rows + 1) for column in range(-1, columns + 1)
            if row in (-1, rows) or column in (-1, columns)]
    for row, column in ring:
        add(f"MUD_{row + 1}_{column + 1}", "pfet", ["VDDA", "VDDA", "VDDA", "VDDA"], "unit", "dummy")

    # steering switches and their drivers
    for bit in range(BITS):
        weight = 2 ** bit
        for copy in range(weight):
            add(f"MC{bit}_{copy + 1}", "pfet", [f"D{bit}", "VCP", f"U{bit}", "VDDA"], "cascode")
            add(f"MSA{bit}_{copy + 1}", "pfet", ["SUM", f"GA{bit}", f"D{bit}", f"D{bit}"], "switch")
            add(f"MSB{bit}_{copy + 1}", "pfet", ["VSS", f"GB{bit}", f"D{bit}", f"D{bit}"], "switch")
        add(f"MIA{bit}P", "pfet", [f"GA{bit}", f"B{bit}", "VDDA", "VDDA"], "logic_p", "logic")
        add(f"MIA{bit}N", "nfet", [f"GA{bit}", f"B{bit}", "VSWL", "VSS"], "logic_n", "logic")
        add(f"MIB{bit}P", "pfet", [f"GB{bit}", f"GA{bit}", "VDDA", "VDDA"], "logic_p", "logic")
        add(f"MIB{bit}N", "nfet", [f"GB{bit}", f"GA{bit}", "VSWL", "VSS"], "logic_n", "logic")

    # summing diode and cascoded sink, ratio RATIO
    for copy in range(SINK_FINGERS):
        add(f"MNSUM_{copy + 1}", "nfet", ["NSX", "SUM", "VSS", "VSS"], "sink", "sink_ref")
        add(f"MNSUMC_{copy + 1}", "nfet", ["SUM", "VCASN", "NSX", "VSS"], "sink_cascode", "sink_ref")
    for copy in range(SINK_FINGERS * RATIO):
        add(f"MNOUT_{copy + 1}", "nfet", ["NOX", "SUM", "VSS", "VSS"], "sink", "sink_out")
        add(f"MNOUTC_{copy + 1}", "nfet", ["OUT", "VCASN", "NOX", "VSS"], "sink_cascode", "sink_out")
    return cell.check()
