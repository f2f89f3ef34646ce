from ..cells import biasdac

FULL_SCALE_MA = 15.5
BIAS_MA = 0.1


def _halves(items):
    middle = (len(items) + 1) // 2
    return items[:middle], items[middle:]


def _centred(outer, inner):
    middle = len(outer) // 2
    return outer[:middle] + inner + outer[middle:]


def _bit(net):
    return int(net[1:])


def array_rows(cell):
    """Unit array and its dummy ring, top row first, by the slots of biasdac.ARRAY."""
    counts = {}
    names = {}
    for (row, column), key in sorted(biasdac.array_slots().items()):
        if key == "s":
            names[(row, column)] = f"MUS_{row}_{column}"
            continue
        counts[key] = counts.get(key, 0) + 1
        names[(row, column)] = f"MU{key}_{counts[key]}"
    rows, columns = len(biasdac.ARRAY), len(biasdac.ARRAY[0])
    placed = []
    for row in range(-1, rows + 1):
        line = []
        for column in range(-1, columns + 1):
            if (row, column) in names:
                line.append(names[(row, column)])
            else:
                line.append(f"MUD_{row + 1}_{column + 1}")
        placed.append(line)
    return placed


def floorplan(cell):
    """Rows of (device name, orientation), bottom row first."""
    def names(devices):
        return [device.name for device in devices]

    def row(devices, orientation="R0"):
        return [(name, orientation) for name in devices]

    sink = cell.grouped("sink_out")
    reference = cell.grouped("sink_ref")
    low = [device for device in sink if device.nets[2] == "VSS"]
    high = [device for device in sink if device.nets[2] != "VSS"]
    reference_low = [device for device in reference if device.nets[2] == "VSS"]
    reference_high = [device for device in reference if device.nets[2] != "VSS"]
    low_a, low_b = _halves(names(low))
    high_a, high_b = _halves(names(high))
    ref_low_a, ref_low_b = _halves(names(reference_low))
    ref_high_a, ref_high_b = _halves(names(reference_high))
    rows = [row(_centred(low_a, ref_low_a)), row(_centred(high_a, ref_high_a)),
            row(_centred(high_b, ref_high_b), "MX"), row(_centred(low_b, ref_low_b), "MX")]

    logic = cell.grouped("logic")
    nbias = [device for device in cell.devices if device.kind == "nfet" and device.group in ("nbias", "level")]
    rows.append(row(names(nbias) + names(device for device in logic if device.kind == "nfet")))

    switches = sorted(cell.grouped("switch"), key=lambda device: (_bit(device.nets[2]), device.name))
    bits = sorted({_bit(device.nets[2]) for device in switches})
    top_bit = [device for device in switches if _bit(device.nets[2]) == bits[-1]]
    rest = [device for device in switches if _bit(device.nets[2]) != bits[-1]]
    rows.append(row(names(rest)))
    rows.append(row(names(top_bit)))

    cascodes = sorted(cell.grouped("cascode"), key=lambda device: device.name)
    rows.append(row(names(cascodes) + names(device for device in logic if device.kind == "pfet")))
    level = [device for device in cell.devices if device.kind == "pfet" and device.group in ("pref", "level")]
    rows.append(row(names(level)))

    for line in reversed(array_rows(cell)):
        rows.append(row(line))

    capacitors = [device.name for device in cell.devices if device.kind == "cap_filter"]
    first, second = _halves(capacitors)
    rows += [row(first), row(second)]

    resistors = [device.name for device in cell.devices if device.kind == "res_filter"]
    first, second = _halves(resistors)
    rows += [row(first, "R90"), row(second, "R90")]
    return rows


def unit_ma():
    return FULL_SCALE_MA / biasdac.RATIO / (2 ** biasdac.BITS - 1)


def currents(cell):
    """Drain current of each device at full scale, mA, and the largest current of each net."""
    sink = cell.grouped("sink_out")
    reference = cell.grouped("sink_ref")
    per = {}
    for device in cell.devices:
        if device.group == "sink_out":
            per[device.name] = FULL_SCALE_MA / max(1, len(sink) // 2)
        elif device.group == "sink_ref":
            per[device.name] = FULL_SCALE_MA / biasdac.RATIO / max(1, len(reference) // 2)
        elif device.group in ("unit", "cascode", "switch"):
            per[device.name] = unit_ma()
        else:
            per[device.name] = BIAS_MA if device.kind in ("nfet", "pfet") else 0.0
    totals = {"OUT": FULL_SCALE_MA, "NOX": FULL_SCALE_MA,
              "SUM": FULL_SCALE_MA / biasdac.RATIO, "NSX": FULL_SCALE_MA / biasdac.RATIO,
              "VSS": FULL_SCALE_MA * (1 + 1 / biasdac.RATIO) + 1.0,
              "VDDA": FULL_SCALE_MA / biasdac.RATIO + 1.0}
    for bit in range(biasdac.BITS):
        totals[f"U{bit}"] = totals[f"D{bit}"] = unit_ma() * 2 ** bit

    def current(device, terminal):
        if terminal in ("d", "s"):
            return per.get(device.name, 0.0)
        return 0.0

    return current, totals
