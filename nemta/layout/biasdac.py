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


def _pack(blocks, limit, size, spacing):
    """Blocks of (name, orientation) left to right in rows no wider than limit, a block kept whole where it fits."""
    rows, used = [[]], 0.0

    for block in blocks:
        if not block:
            continue
        if rows[-1] and _width(block, size, spacing) <= limit and \
                used + spacing(rows[-1][-1][0], block[0][0]) + _width(block, size, spacing) > limit:
            rows.append([])
            used = 0.0
        for entry in block:
            extra = size(*entry)[0] + (spacing(rows[-1][-1][0], entry[0]) if rows[-1] else 0.0)
            if rows[-1] and used + extra > limit:
                rows.append([])
                used, extra = 0.0, size(*entry)[0]
            rows[-1].append(entry)
            used += extra
    return [row for row in rows if row]


def _width(row, size, spacing):
    return sum(size(*entry)[0] for entry in row) + sum(spacing(left[0], right[0]) for left, right in zip(row, row[1:]))


def floorplan(cell, size, spacing):
    """Rows of (device name, orientation), bottom row first. size(name, orientation) gives (width, height) and
    spacing(left name, right name) the gap between neighbours, in um."""
    def entries(devices, orientation="R0"):
        return [(device.name, orientation) for device in devices]

    def width(row):
        return _width(row, size, spacing)

    # cascoded sink: the output rows face each other across OUT, and each sink row faces its cascodes
    sink = cell.grouped("sink_out")
    reference = cell.grouped("sink_ref")
    low = [device for device in sink if device.nets[2] == "VSS"]
    high = [device for device in sink if device.nets[2] != "VSS"]
    reference_low = [device for device in reference if device.nets[2] == "VSS"]
    reference_high = [device for device in reference if device.nets[2] != "VSS"]
    low_a, low_b = _halves(low)
    high_a, high_b = _halves(high)
    ref_low_a, ref_low_b = _halves(reference_low)
    ref_high_a, ref_high_b = _halves(reference_high)
    rows = [entries(_centred(low_a, ref_low_a)), entries(_centred(high_a, ref_high_a)),
            entries(_centred(high_b, ref_high_b), "MX"), entries(_centred(low_b, ref_low_b), "MX")]

    # unit array with the filter capacitors beside it
    array = [[(name, "R0") for name in line] for line in reversed(array_rows(cell))]
    capacitors = [device for device in cell.devices if device.kind == "cap_filter"]
    capacitors.sort(key=lambda device: (device.group != "filter_cap", device.name))
    cap_width = max((size(device.name, "R0")[0] for device in capacitors), default=0.0)
    beside = -(-len(capacitors) // len(array))
    step = cap_width + max((spacing(capacitors[0].name, line[0][0]) for line in array), default=0.0) if capacitors else 0.0
    limit = max([width(row) for row in rows] + [width(line) + beside * step for line in array])

    logic = cell.grouped("logic")
    nbias = [device for device in cell.devices if device.kind == "nfet" and device.group in ("nbias", "level")]
    rows += _pack([entries(nbias), entries(device for device in logic if device.kind == "nfet")], limit, size, spacing)

    switches = cell.grouped("switch")
    bits = sorted({_bit(device.nets[2]) for device in switches}, reverse=True)
    rows += _pack([entries(sorted((device for device in switches if _bit(device.nets[2]) == bit),
                                  key=lambda device: device.name)) for bit in bits], limit, size, spacing)

    cascodes = sorted(cell.grouped("cascode"), key=lambda device: device.name)
    level = [device for device in cell.devices if device.kind == "pfet" and device.group in ("pref", "level")]
    rows += _pack([entries(cascodes), entries(level)], limit, size, spacing)

    waiting = entries(capacitors)
    for line in array:
        room = int((limit - width(line) + 1e-6) // step) if step else 0
        taken, waiting = waiting[:room], waiting[room:]
        left = (len(taken) + 1) // 2
        rows.append(taken[:left] + line + taken[left:])
    rows += _pack([waiting], limit, size, spacing)

    # filter resistors across, with the inverters' PMOS in the room they leave
    resistors = [[entry] for entry in entries((device for device in cell.devices if device.kind in ("res_filter", "res_load")), "R90")]
    rows += _pack(resistors[:1] + [entries(device for device in logic if device.kind == "pfet")] + resistors[1:],
                  limit, size, spacing)
    return rows


def unit_ma():
    return FULL_SCALE_MA / biasdac.RATIO / (2 ** biasdac.BITS - 1)


def currents(cell):
    """Drain current of each device at full scale in mA with its sign into each net, and the largest current of
    each net. A switch's current comes and goes with the code, so its direction is left open (sign 0)."""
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
        elif device.group == "dummy" or device.kind not in ("nfet", "pfet"):
            per[device.name] = 0.0
        else:
            per[device.name] = BIAS_MA
    totals = {"OUT": FULL_SCALE_MA, "NOX": FULL_SCALE_MA,
              "SUM": FULL_SCALE_MA / biasdac.RATIO, "NSX": FULL_SCALE_MA / biasdac.RATIO,
              "VSS": FULL_SCALE_MA * (1 + 1 / biasdac.RATIO) + 1.0,
              "VDDA": FULL_SCALE_MA / biasdac.RATIO + 1.0}
    for bit in range(biasdac.BITS):
        totals[f"U{bit}"] = totals[f"D{bit}"] = unit_ma() * 2 ** bit
    into = {"nfet": {"d": -1, "s": 1}, "pfet": {"d": 1, "s": -1}}

    def current(device, terminal):
        if terminal not in ("d", "s"):
            return 0.0, 0
        sign = 0 if device.group == "switch" else into.get(device.kind, {}).get(terminal, 0)
        return per.get(device.name, 0.0), sign

    return current, totals
