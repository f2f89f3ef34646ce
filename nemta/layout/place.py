from dataclasses import dataclass

import klayout.db as db


ORIENTATIONS = {"R0": (0, False), "R90": (1, False), "R180": (2, False), "R270": (3, False),
                "MX": (0, True), "MY": (2, True), "MXR90": (1, True), "MYR90": (3, True)}


class PlaceError(RuntimeError):
    pass


@dataclass
class Placed:
    device: object
    variant: object
    footprint: object
    orientation: str
    row: int
    trans: db.Trans = None

    @property
    def outline(self):
        return self.footprint.outline.transformed(self.trans)

    def net(self, terminal, kit):
        terminals = kit["device"][self.device.kind]["terminals"]
        return self.device.nets[terminals.index(terminal)]


def rotation(name):
    if name not in ORIENTATIONS:
        raise PlaceError(f"unknown orientation {name}")
    turn, mirror = ORIENTATIONS[name]
    return db.Trans(turn, mirror, 0, 0)


def well_net(item, kit):
    if not item.footprint.well:
        return None
    return item.net("b", kit)


def gap(rules, kit, left, right):
    classes = {rules.get(f"device.{item.device.kind}.class") for item in (left, right)}
    wells = [well_net(item, kit) for item in (left, right)]
    if "capacitor" in classes:
        return rules.length("place.capacitor")
    if classes == {"resistor"}:
        return rules.length("place.resistor")
    if wells[0] is not None and wells[1] is not None:
        return rules.length("place.same_well" if wells[0] == wells[1] else "place.other_well")
    if wells == [None, None] and classes == {"mos"}:
        return rules.length("place.substrate")
    return rules.length("place.mixed")


def lay_rows(rules, kit, rows):
    """x places in each row, left to right, rows centred on the widest: (widths, heights)."""
    widths, heights = [], []
    for items in rows:
        cursor, height = 0, 0
        for index, item in enumerate(items):
            turned = item.footprint.outline.transformed(rotation(item.orientation))
            if index:
                cursor += gap(rules, kit, items[index - 1], item)
            item.trans = db.Trans(cursor - turned.left, 0) * rotation(item.orientation)
            cursor += turned.width()
            height = max(height, turned.height())
        widths.append(cursor)
        heights.append(rules.snap(height, up=True))
    widest = max(widths)
    for items, width in zip(rows, widths):
        shift = rules.snap((widest - width) // 2)
        for item in items:
            item.trans = db.Trans(shift, 0) * item.trans
    return widest, heights


def raise_rows(rules, rows, heights, bases):
    """Put row r's items centred in height between bases[r] and bases[r] + heights[r]."""
    for items, height, base in zip(rows, heights, bases):
        for item in items:
            outline = item.outline
            lift = base + rules.snap((height - outline.height()) // 2) - outline.bottom
            item.trans = db.Trans(0, lift) * item.trans


def markers(rules, kit, rows, shapes, has_layer):
    """One thick-oxide marker over each row's marked devices, and one well over each run of like wells."""
    marker, well = rules.get("place.marker"), rules.get("place.well")
    for items in rows:
        marked = [item.outline for item in items if has_layer(item, marker)]
        if marked:
            extent = db.Box()
            for outline in marked:
                extent += outline
            shapes.append((marker, extent))
        run = []
        for item in items + [None]:
            net = well_net(item, kit) if item is not None else None
            if run and (net is None or net != well_net(run[-1], kit) or item.outline.left > run[-1].outline.right):
                if len(run) > 1:
                    extent = db.Box()
                    for member in run:
                        extent += member.outline
                    shapes.append((well, extent))
                run = []
            if net is not None and has_layer(item, well):
                run.append(item)
