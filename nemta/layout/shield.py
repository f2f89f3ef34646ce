import klayout.db as db

from .geometry import bounds
from .place import well_net


class ShieldError(RuntimeError):
    pass


def region(areas):
    found = db.Region()
    for area in areas:
        found.insert(area)
    found.merge()
    return found


def shielded_nets(rules, cell_name):
    """Each quiet net of the cell with the net it follows, and the nets that the shield keeps clear of."""
    table = rules.get(f"shield.cells.{cell_name}", {})
    follows = {}
    for reference, nets in table.get("follow", {}).items():
        for net in nets:
            if net in follows:
                raise ShieldError(f"{net} is shielded to both {follows[net]} and {reference}")
            follows[net] = reference
    clear = set(table.get("clear", []))
    if both := sorted(clear & (set(follows) | set(follows.values()))):
        raise ShieldError(f"{', '.join(both)} both shielded and kept clear")
    return follows, clear


def widened(rules, area, least):
    """A box on the grid at least `least` wide both ways, grown about its centre."""
    grow_x = max(0, least - area.width() + 1) // 2
    grow_y = max(0, least - area.height() + 1) // 2
    area = area.enlarged(grow_x, grow_y)
    return db.Box(rules.snap(area.left), rules.snap(area.bottom), rules.snap(area.right, up=True),
                  rules.snap(area.top, up=True))


def shield_wells(rules, kit, rows, wires, follows, clear=()):
    """A well of the reference net under the wiring of each quiet net, so that the wiring's capacitance goes to that
    net rather than to the substrate, with the thick-oxide marker over it. Only what lies within shield.reach of a
    device well, measured along the shield, is kept, because Magic's DRC looks for the tap of a well only nearby."""
    if not follows:
        return []
    layer, marker = rules.get("place.well"), rules.get("place.marker")
    margin = rules.length("shield.margin")
    bridge = rules.length("shield.bridge")
    reach = rules.length("shield.reach")
    other_well = rules.length("place.other_well")
    substrate = rules.length("place.mixed")
    clearance = rules.length("shield.clearance")

    items = [item for line in rows for item in line]
    extent = region([bounds([item.outline for item in items] + [area for _, area, _ in wires])])
    found = []
    for reference in sorted(set(follows.values())):
        nets = sorted(net for net in follows if follows[net] == reference)
        missing = [net for net in nets if not any(owner == net for _, _, owner in wires)]
        if missing:
            raise ShieldError(f"shielded net {', '.join(missing)} has no wiring")
        own = region(item.outline for item in items if well_net(item, kit) == reference)
        if own.is_empty():
            raise ShieldError(f"no device well of {reference} for {', '.join(nets)} to join")
        blocked = region(item.outline.enlarged(other_well, other_well) for item in items
                         if well_net(item, kit) not in (None, reference))
        blocked += region(item.outline.enlarged(substrate, substrate) for item in items
                          if well_net(item, kit) is None and item.footprint.layers & {"diffusion", "tap"})
        blocked += region(area for _, area, net in wires if net in clear).sized(clearance)
        blocked.merge()

        # grow the wires, bridge to the own wells, keep clear of the others
        grown = region(area for _, area, net in wires if net in nets).sized(margin) & extent
        well = (grown + own).sized(bridge).sized(-bridge) & grown.sized(bridge)
        well = tidy(rules, well + own, own, blocked, reference)

        # within reach of a device well along the shield itself
        near = own.dup()
        for _ in range(-(-reach // bridge)):
            near = (near.sized(bridge) & well) + own
        well = tidy(rules, near & well, own, blocked, reference)

        for polygon in well.interacting(own).each_merged():
            found += [(layer, polygon), (marker, polygon)]
    return found


def tidy(rules, well, own, blocked, reference):
    """Close narrow gaps, to the own wells or within the shield, and drop slivers. A gap whose fill would enter a
    blocked area is opened up instead."""
    width = rules.length("shield.width")
    space = rules.length("shield.space")

    def opened(found):
        return (found - blocked).sized(-width // 2).sized(width // 2)

    well = opened((well + own).sized(space // 2).sized(-space // 2))
    for _ in range(6):
        gaps = [pair.bbox() for pair in (well + own).merged().space_check(space).each()]
        gaps = [area for area in gaps if well.interacting(region([area.enlarged(1, 1)])).count()]
        if not gaps:
            return well
        fills = [widened(rules, area, width) for area in gaps]
        cuts = [area.enlarged(space, space) for area, fill in zip(gaps, fills) if blocked.interacting(region([fill])).count()]
        well = opened(well + region(fill for fill in fills if not any(fill.overlaps(cut) for cut in cuts)) - region(cuts))
    spot = gaps[0].center().to_dtype(rules.dbu)
    raise ShieldError(f"the {reference} shield keeps a gap under {space * rules.dbu} um at {spot}")
