import argparse
import importlib
import sys
import time
from pathlib import Path

import klayout.db as db

from .. import cells, kits
from . import devices, magic, place
from .geometry import RouteError
from .place import Placed
from .route import Router
from .rules import RuleError, Rules

PLANS = {"lld_biasdac": "nemta.layout.biasdac"}


class BuildError(RuntimeError):
    pass


def check_plan(cell, rows):
    """Every device of the cell exactly once in the rows, and nothing else."""
    placed = [name for line in rows for name in line]
    known = {device.name for device in cell.devices}
    if twice := sorted({name for name in placed if placed.count(name) > 1}):
        raise BuildError(f"the floorplan places {', '.join(twice[:8])} twice")
    if unknown := [name for name in placed if name not in known]:
        raise BuildError(f"the floorplan places {', '.join(unknown[:8])}, which the cell lacks")
    if missing := sorted(known - set(placed)):
        raise BuildError(f"the floorplan leaves out {', '.join(missing[:8])}")


def wire(rules, kit, cell, rows, current, totals, overrides):
    """Channel heights, row heights and every wire; rows keep their x places."""
    for items in rows:
        for item in items:
            item.trans = db.Trans(0, -item.outline.bottom) * item.trans
    router = Router(rules, kit, rows, current, totals, cell.ports, overrides)
    router.collect()
    router.size_channels()
    heights = [max(item.outline.height() for item in items) if items else 0 for items in rows]
    channel_bases, row_bases, cursor = [], [], 0
    for index, channel in enumerate(router.channels):
        channel_bases.append(cursor)
        cursor += channel.height
        if index < len(rows):
            row_bases.append(cursor)
            cursor += heights[index]
    place.raise_rows(rules, rows, heights, row_bases)
    router.place_channels(channel_bases)
    for items in rows:
        for item in items:
            for terminal, layer, area in item.footprint.obstacles:
                router.occupancy.add(layer, area.transformed(item.trans), item.net(terminal, kit))
            for layer, area, terminal in item.footprint.shapes:
                if layer in rules.get("metal"):
                    router.occupancy.add(layer, area.transformed(item.trans), item.net(terminal, kit))
    left = min(item.outline.left for items in rows for item in items)
    router.route(left)
    return router, router.labels(cell.ports)


def build(kit_name, cell_name, folder):
    if cell_name not in PLANS:
        raise BuildError(f"no layout generator for {cell_name} (known: {', '.join(PLANS)})")
    plan = importlib.import_module(PLANS[cell_name])
    kit = kits.load(kit_name)
    rules = Rules.load(kit_name)
    cell = cells.find(cell_name, kit_name)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # device generation
    variants = {device.name: magic.variant(rules, kit, device) for device in cell.devices}
    unique = sorted(set(variants.values()), key=lambda item: item.name)
    paths = magic.generate(rules, unique, folder / "devices")

    # footprints and rows
    current, totals = plan.currents(cell)
    footprints, placed = {}, {}
    for device in cell.devices:
        variant = variants[device.name]
        terminals = kit["device"][device.kind]["terminals"]
        currents = {terminal: current(device, terminal)[0] for terminal in terminals}
        key = (variant.name, tuple(sorted(currents.items())))
        if key not in footprints:
            footprints[key] = devices.footprint(rules, device.kind, paths[variant.name], variant.name, device.nf,
                                                currents)
        placed[device.name] = footprints[key]

    def size(name, orientation):
        if name not in placed:
            raise BuildError(f"the floorplan places {name}, which the cell lacks")
        outline = placed[name].outline.transformed(place.rotation(orientation))
        return outline.width() * rules.dbu, outline.height() * rules.dbu

    def spacing(left, right):
        pair = [Placed(cell.device(name), variants[name], placed[name], "R0", 0) for name in (left, right)]
        return place.gap(rules, kit, *pair) * rules.dbu

    lines = plan.floorplan(cell, size, spacing)
    check_plan(cell, [[name for name, _ in line] for line in lines])
    rows = [[Placed(cell.device(name), variants[name], placed[name], orientation, index) for name, orientation in line]
            for index, line in enumerate(lines)]

    # rows, channels and wires, turning a pin that finds no way to the other channel
    place.lay_rows(rules, kit, rows)
    overrides = {}
    for attempt in range(rules.get("route.attempts")):
        try:
            router, labels = wire(rules, kit, cell, rows, current, totals, overrides)
            break
        except RouteError as error:
            link = getattr(error, "link", None)
            if link is None or (link.owner, link.terminal) in overrides:
                raise
            overrides[(link.owner, link.terminal)] = "down" if link.channel > link.row else "up"
    else:
        raise BuildError(f"no routing after {len(overrides)} turned pins")

    marks = []
    place.markers(rules, kit, rows, marks, lambda item, layer: layer in item.footprint.layers)

    # assembly
    layout = db.Layout()
    layout.dbu = rules.dbu
    for variant in unique:
        layout.read(str(paths[variant.name]))
    top = layout.create_cell(cell.name)
    layer_index = {}

    def index_of(name):
        if name not in layer_index:
            layer_index[name] = layout.layer(*rules.layer(name))
        return layer_index[name]

    for items in rows:
        for item in items:
            top.insert(db.CellInstArray(layout.cell(item.variant.name).cell_index(), item.trans))
            for layer, area, _ in item.footprint.shapes:
                top.shapes(index_of(layer)).insert(area.transformed(item.trans))
    for layer, area in router.shapes + marks:
        top.shapes(index_of(layer)).insert(area)
    for layer, area, text in labels:
        names = rules.get(f"labels.{layer}")
        text_layer = layout.layer(*names["text"])
        pin_layer = layout.layer(*names["pin"])
        top.shapes(pin_layer).insert(area)
        top.shapes(text_layer).insert(db.Text(text, db.Trans(area.center().x, area.center().y)))
    output = folder / f"{cell.name}.gds"
    layout.write(str(output))
    return output, top.dbbox()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nemta.layout")
    parser.add_argument("kit")
    parser.add_argument("cell")
    parser.add_argument("folder")
    arguments = parser.parse_args(argv)
    start = time.monotonic()
    try:
        output, extent = build(arguments.kit, arguments.cell, arguments.folder)
    except (BuildError, RuleError, RouteError, magic.GeneratorError, devices.DeviceError, place.PlaceError,
            kits.KitError, KeyError, ValueError) as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    print(f"{output}: {extent.width():.3f} x {extent.height():.3f} um in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
