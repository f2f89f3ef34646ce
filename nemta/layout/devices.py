from dataclasses import dataclass, field

import klayout.db as db

from .geometry import RouteError, band, bounds, box, pad_size, via_stack


class DeviceError(RuntimeError):
    pass


@dataclass
class Pin:
    terminal: str
    layer: str
    land: db.Box


@dataclass
class Footprint:
    name: str
    outline: db.Box
    pins: list = field(default_factory=list)
    shapes: list = field(default_factory=list)
    obstacles: list = field(default_factory=list)
    well: bool = False
    layers: set = field(default_factory=set)


def boxes(cell, layer_index):
    region = db.Region(cell.begin_shapes_rec(layer_index))
    region.merge()
    return sorted((polygon.bbox() for polygon in region.each()), key=lambda item: (item.left, item.bottom))


def read(rules, path, name):
    layout = db.Layout()
    layout.read(str(path))
    if layout.dbu != rules.dbu:
        raise DeviceError(f"{path} has a database unit of {layout.dbu}, not {rules.dbu}")
    cell = layout.cell(name)
    if cell is None:
        raise DeviceError(f"{path} holds no cell {name}")
    if cell.bbox().empty():
        raise DeviceError(f"{path}: cell {name} is empty")
    found = {}
    for layer in rules.get("layers"):
        index = layout.find_layer(*rules.layer(layer))
        found[layer] = boxes(cell, index) if index is not None else []
    return layout, cell, found


def touching(items, others):
    return [item for item in items if any(item.touches(other) for other in others)]


def mos_terminals(shapes, nf):
    """The generator's first metal of a MOS, by terminal: d and s stripes alternate from the left."""
    diffusion, poly, tap = shapes["diffusion"], shapes["poly"], shapes["tap"]
    if not diffusion or not poly:
        raise DeviceError("no diffusion or poly")
    metal = shapes["met1"]
    stripes = sorted(touching(metal, diffusion), key=lambda item: item.left)
    gates = [item for item in touching(metal, poly) if item not in stripes]
    bulk = [item for item in touching(metal, tap) if item not in stripes and item not in gates]
    if len(stripes) != nf + 1:
        raise DeviceError(f"found {len(stripes)} source and drain stripes for {nf} fingers")
    if len(gates) != nf:
        raise DeviceError(f"found {len(gates)} gate contacts for {nf} fingers")
    if not bulk:
        raise DeviceError("the guard ring has no metal")
    if len({(item.bottom, item.top) for item in stripes}) != 1:
        raise DeviceError("source and drain stripes are not aligned")
    return {"d": stripes[0::2], "s": stripes[1::2], "g": gates, "b": [max(bulk, key=lambda item: item.width())]}


def mos_footprint(rules, name, outline, shapes, nf, currents):
    """Straps over a MOS: d high and s low across the stripes, g over a bar on the gate contacts, b on the ring."""
    terminals = mos_terminals(shapes, nf)
    device, strap = rules.get("route.device"), rules.get("route.strap")
    margin = rules.length("route.strap_margin")
    space = rules.metal(strap)["space"]
    pad = max(pad_size(rules, device, strap), pad_size(rules, strap, rules.get("route.riser")))
    per_ma = rules.dbu_of(rules.get("route.um_per_ma"))
    height = {}
    for terminal in "dsgb":
        amps = currents.get(terminal, 0.0)
        pieces = len(terminals[terminal]) if terminal in "ds" else 1
        height[terminal] = rules.snap(max(pad, int(round(amps * per_ma)), band(rules, device, strap, amps / pieces)), up=True)

    # a narrow device is widened so that each of its four straps can take a riser of its own
    pitch = rules.length("route.riser_width") + rules.length("route.riser_space")
    short = 4 * pitch + 2 * margin - outline.width()
    if short > 0:
        grow = rules.snap(short // 2, up=True)
        outline = box(outline.left - grow, outline.bottom, outline.right + grow, outline.top)
    left, right = outline.left + margin, outline.right - margin
    footprint = Footprint(name, outline)

    # d over the top of the stripes and s over their foot; a short single finger takes them side by side
    stripes = terminals["d"] + terminals["s"]
    low, high = stripes[0].bottom, stripes[0].top
    straps = {}
    if high - low >= height["d"] + height["s"] + space:
        straps["d"] = box(left, high - height["d"], right, high)
        straps["s"] = box(left, low, right, low + height["s"])
    elif nf == 1 and high - low >= max(height["d"], height["s"]):
        tall = max(height["d"], height["s"])
        bottom = rules.snap((low + high - tall) // 2)
        middle = rules.snap((terminals["d"][0].right + terminals["s"][0].left) // 2)
        straps["d"] = box(left, bottom, middle - space // 2, bottom + tall)
        straps["s"] = box(straps["d"].right + space, bottom, right, bottom + tall)
    else:
        raise DeviceError(f"{name}: stripes of {(high - low) * rules.dbu:.3f} um leave no room for two straps")

    gates = terminals["g"]
    bar = bounds(gates)
    bar = box(bar.left, bar.bottom, bar.right, max(bar.top, bar.bottom + pad))
    footprint.shapes.append((device, bar, "g"))
    straps["g"] = box(left, bar.bottom, right, bar.bottom + height["g"])

    ring = terminals["b"][0]
    bottom = rules.snap((ring.bottom + ring.top - height["b"]) // 2)
    straps["b"] = box(left, bottom, right, bottom + height["b"])

    for first in straps:
        for second in straps:
            if first < second and straps[first].enlarged(space - 1, space - 1).overlaps(straps[second]):
                raise DeviceError(f"{name}: straps {first} and {second} overlap")

    sources = {"d": terminals["d"], "s": terminals["s"], "g": [bar], "b": [ring]}
    for terminal, strap_box in straps.items():
        footprint.shapes.append((strap, strap_box, terminal))
        for piece in sources[terminal]:
            middle = (piece.left + piece.right) // 2
            land = box(min(piece.left, middle - pad // 2), strap_box.bottom, max(piece.right, middle + pad // 2), strap_box.top)
            land = land & strap_box
            try:
                footprint.shapes += [(layer, area, terminal) for layer, area in via_stack(rules, device, strap, land)]
            except RouteError as error:
                raise DeviceError(f"{name}: {terminal} strap: {error}") from error
        footprint.pins.append(Pin(terminal, strap, strap_box))
    return footprint


def resistor_footprint(rules, name, outline, shapes):
    """End pins of a resistor drawn without a guard ring; its body terminal is the substrate."""
    metal = shapes["met1"]
    ends = sorted(touching(metal, shapes["poly"]), key=lambda item: item.bottom)
    if len(ends) != 2:
        raise DeviceError(f"{name}: found {len(ends)} resistor ends")
    if touching(metal, shapes["tap"]):
        raise DeviceError(f"{name}: a guard ring is drawn, but its body pin is not wired; draw it with guard = 0")
    device = rules.get("route.device")
    footprint = Footprint(name, outline)
    footprint.pins = [Pin("r0", device, ends[0]), Pin("r1", device, ends[1])]
    return footprint


def capacitor_footprint(rules, name, outline, shapes, stub, clearance):
    plates = shapes["met3"]
    tops = touching(shapes["met4"], shapes["capm"])
    if not plates or not tops or not shapes["capm"]:
        raise DeviceError(f"{name}: no plates")
    plate = max(plates, key=lambda item: item.area())
    top = max(tops, key=lambda item: item.area())
    riser = rules.get("route.riser")
    track = rules.get("route.track")
    space = max(rules.metal(riser)["space"], rules.length("route.riser_space"))
    pad = max(pad_size(rules, riser, track), rules.metal(riser)["width"])
    width = max(pad, plate.width() // 4) // rules.grid * rules.grid
    reach = plate.top + stub
    space = max(space, clearance)
    if stub < space + pad:
        raise DeviceError(f"{name}: a stub of {stub * rules.dbu} um is too short")
    footprint = Footprint(name, outline + box(outline.left, outline.bottom, outline.right, reach))
    bottom_land = box(plate.left + pad, plate.top - pad, plate.left + pad + width, plate.top)
    column = box(top.right - width, top.top - pad, top.right, reach)
    footprint.shapes.append((track, column, "c0"))
    top_land = box(column.left, plate.top + space, column.right, reach)
    footprint.pins = [Pin("c0", track, top_land), Pin("c1", riser, bottom_land)]
    footprint.obstacles = [("c1", riser, plate), ("c0", track, top)]
    return footprint


def footprint(rules, kind, path, name, nf=1, currents=None):
    """Terminal pins of one generated device, in its own frame."""
    style = rules.get(f"device.{kind}.class")
    layout, cell, shapes = read(rules, path, name)
    outline = cell.bbox()
    if style == "mos":
        found = mos_footprint(rules, name, outline, shapes, nf, currents or {})
        found.well = bool(rules.get(f"device.{kind}.well", False))
    elif style == "resistor":
        found = resistor_footprint(rules, name, outline, shapes)
    elif style == "capacitor":
        found = capacitor_footprint(rules, name, outline, shapes, rules.length(f"device.{kind}.stub"),
                                    rules.length(f"device.{kind}.clearance"))
    else:
        raise DeviceError(f"{name}: unknown device class {style}")
    found.layers = {layer for layer, items in shapes.items() if items}
    return found
