import math

import klayout.db as db


class RouteError(RuntimeError):
    pass


def box(left, bottom, right, top):
    return db.Box(int(left), int(bottom), int(right), int(top))


def cut_array(area, size, space, grid):
    columns = (area.width() + space) // (size + space)
    rows = (area.height() + space) // (size + space)
    if columns < 1 or rows < 1:
        return []
    width = columns * size + (columns - 1) * space
    height = rows * size + (rows - 1) * space
    left = area.left + ((area.width() - width) // 2) // grid * grid
    bottom = area.bottom + ((area.height() - height) // 2) // grid * grid
    return [box(left + column * (size + space), bottom + row * (size + space),
                left + column * (size + space) + size, bottom + row * (size + space) + size)
            for column in range(columns) for row in range(rows)]


def bounds(boxes):
    found = db.Box()
    for item in boxes:
        found += item
    return found


def via_stack(rules, lower, upper, area):
    """Cuts and pads joining metal lower to upper inside area: a list of (layer name, box)."""
    shapes = []
    for name in rules.stack(lower, upper):
        via = rules.via(name)
        enclosure = max(via["enclose_below"], via["enclose_above"])
        inner = area.enlarged(-enclosure, -enclosure)
        if inner.empty() or inner.width() < via["size"] or inner.height() < via["size"]:
            raise RouteError(f"no room for {name} in {area.to_dtype(rules.dbu)}")
        cuts = cut_array(inner, via["size"], via["space"], rules.grid)
        if not cuts:
            raise RouteError(f"no room for {name} in {area.to_dtype(rules.dbu)}")
        outline = bounds(cuts)
        shapes += [(name, cut) for cut in cuts]
        shapes.append((via["below"], outline.enlarged(via["enclose_below"], via["enclose_below"])))
        shapes.append((via["above"], outline.enlarged(via["enclose_above"], via["enclose_above"])))
    return shapes


def pad_size(rules, lower, upper):
    """Smallest square that via_stack can fill between lower and upper."""
    if lower == upper:
        return 0
    return max(rules.via(name)["size"] + 2 * max(rules.via(name)["enclose_below"], rules.via(name)["enclose_above"])
               for name in rules.stack(lower, upper))


def cuts_across(rules, lower, upper, height, current):
    """Width that holds enough cuts for current in a band of the given height, at every via between lower and upper."""
    wide = 0
    for name in rules.stack(lower, upper):
        via = rules.via(name)
        enclosure = max(via["enclose_below"], via["enclose_above"])
        pitch = via["size"] + via["space"]
        rows = max(1, (height - 2 * enclosure + via["space"]) // pitch)
        columns = -(-cuts_for(rules, name, current) // rows)
        wide = max(wide, columns * pitch - via["space"] + 2 * enclosure)
    return rules.snap(wide, up=True)


def band(rules, lower, upper, current):
    """Height of a one-column via stack that carries current."""
    tallest = 0
    for name in rules.stack(lower, upper):
        via = rules.via(name)
        enclosure = max(via["enclose_below"], via["enclose_above"])
        tallest = max(tallest, cuts_for(rules, name, current) * (via["size"] + via["space"]) - via["space"] + 2 * enclosure)
    return tallest


def cuts_for(rules, name, current):
    return max(1, math.ceil(current / rules.get(f"via.{name}.cut_ma") - 1e-9))
