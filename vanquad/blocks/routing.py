"""Block routing"""

import klayout.db as db

from vanquad import kit, layout

# Database units throughout
TRACK = 380     # Metal3 and Metal4 route width
END = 145       # route beyond a via centre, half the cut and its 50 nm end enclosure
INSET = 250     # Via2 centre from the end of a bus
VIA_PITCH = 410
BRIDGE = 1000   # Metal1 bar between two rings

# Cut size, least space, the space between the rows of an array of more than three rows and
# three columns, and the enclosure that every cut keeps on all four sides, the larger metal's
# end cap. The array space also keeps groups of cuts apart in Magic's extraction, which merges
# Via1 to Via4 cuts up to 0.22 um apart and TopVia1 cuts up to 0.42 um apart into one contact.
VIA = (kit.um(kit.RULES["via_size"]), kit.um(kit.RULES["via_space"]), 290, 50)
CUT_RULES = {name: VIA for name in ("Via1", "Via2", "Via3", "Via4")}
CUT_RULES["TopVia1"] = (kit.um(kit.RULES["topvia1_size"]), kit.um(0.42), 500,
                        kit.um(kit.RULES["topvia1_topmetal1_enclosure"]))


def stub(cell, bus, end, x):
    """Leave a Metal2 bus at one end through a Via2 and run in Metal3 at its height to x.

    The stub is as wide as the bus where the bus is narrower than a track, so that stubs
    on neighbouring buses keep their spacing.
    """
    y = bus.center().y
    start = bus.left + INSET if end == "left" else bus.right - INSET
    layout.via(cell, "Via2", start, y)
    width = min(TRACK, bus.height())
    low, high = sorted((start, x))
    return layout.box(cell, "Metal3", low - END, y - width // 2, high + END, y - width // 2 + width)


def track(cell, x, heights):
    """Run a Metal4 track at x through every given height, with a Via3 onto the stub at each."""
    heights = sorted(set(heights))
    for low, high in zip(heights, heights[1:]):
        if high - low < VIA_PITCH:
            raise ValueError(f"stubs at y = {low} and {high} dbu are too close to meet one track at x = {x}")
    for y in heights:
        layout.via(cell, "Via3", x, y)
    return layout.box(cell, "Metal4", x - TRACK // 2, heights[0] - END, x - TRACK // 2 + TRACK, heights[-1] + END)


def jumper(cell, x, first, second):
    """Join two Metal2 buses of one child with a Metal3 bar at x and a Via2 on each."""
    low, high = sorted((first.center().y, second.center().y))
    for y in (low, high):
        layout.via(cell, "Via2", x, y)
    return layout.box(cell, "Metal3", x - TRACK // 2, low - END, x - TRACK // 2 + TRACK, high + END)


def riser(cell, metal, x, low, high, width=TRACK):
    """Run a vertical bar of a metal at x from one height to another, ending END past each."""
    low, high = sorted((low, high))
    return layout.box(cell, metal, x - width // 2, low - END, x - width // 2 + width, high + END)


def spread(bus, clearance, pitch):
    """Places along a bus at most a pitch apart, keeping clear of both ends."""
    left, right = bus.left + clearance, bus.right - clearance
    if right - left < pitch:
        return [(bus.left + bus.right) // 10 * 5]
    count = (right - left) // pitch + 1
    return [(left + index * (right - left) // (count - 1)) // 5 * 5 for index in range(count)]


def bridge(cell, first, second, width):
    """Join two rings with a Metal1 bar across the gap between them, entering each by its own width.

    The bar runs through the middle of the stretch where the two rings face each other.
    """
    if first.right <= second.left or second.right <= first.left:
        left, right = sorted((first, second), key=lambda ring: ring.left)
        low, high = max(first.bottom, second.bottom) + width, min(first.top, second.top) - width
        middle = (low + high) // 10 * 5
        if high - low < BRIDGE:
            raise ValueError(f"rings {first} and {second} face each other over less than a bridge")
        return layout.box(cell, "Metal1", left.right - width, middle - BRIDGE // 2,
                          right.left + width, middle + BRIDGE // 2)
    lower, upper = sorted((first, second), key=lambda ring: ring.bottom)
    if lower.top > upper.bottom:
        raise ValueError(f"rings {first} and {second} overlap")
    low, high = max(first.left, second.left) + width, min(first.right, second.right) - width
    if high - low < BRIDGE:
        raise ValueError(f"rings {first} and {second} face each other over less than a bridge")
    middle = (low + high) // 10 * 5
    return layout.box(cell, "Metal1", middle - BRIDGE // 2, lower.top - width, middle + BRIDGE // 2,
                      upper.bottom + width)


def pin_box(route, end, reach):
    """The last stretch of a route, reach long at its left or right end, to hold a pin."""
    if end == "left":
        return db.Box(route.left, route.bottom, route.left + reach, route.top)
    return db.Box(route.right - reach, route.bottom, route.right, route.top)


def centres(low, high, size, pitch):
    """Centres of the most cuts at the pitch between two edges, the group centred on the grid."""
    room = high - low - size
    if room < 0:
        return []
    count = room // pitch + 1

    # Keep 10 nm of slack, so that the snap to the grid below moves no cut out of the area
    if room - (count - 1) * pitch < 10 and count > 1:
        count -= 1
    first = (low + high - (count - 1) * pitch) // 2
    first -= first % 5
    return [first + index * pitch for index in range(count)]


def grouped(low, high, size, space, gap, group):
    """Centres of cuts in groups of a given count at the least space, the groups a wider gap apart."""
    span = (group - 1) * (size + space) + size
    starts = centres(low, high, span, span + gap)
    return [start - span // 2 + size // 2 + index * (size + space) for start in starts for index in range(group)]


def cuts(cell, name, area, group=None, enclosure=None):
    """Fill an area that two metals both cover with cuts of one via layer, and return the count.

    Every cut keeps the end-cap enclosure on all four sides, so the area may be any overlap
    of the two metals. An array of more than three rows and three columns spaces its rows by
    the wider array rule. With a group count, the cuts along the longer side of the area
    stand in groups that the array rule's space keeps apart. An enclosure may be given where
    the area is the smaller metal and the larger one is known to reach further.
    """
    size, space, array_space, least = CUT_RULES[name]
    enclosure = least if enclosure is None else enclosure
    inner = area.enlarged(-enclosure, -enclosure)
    along = (inner.left, inner.right) if inner.width() >= inner.height() else (inner.bottom, inner.top)
    across = (inner.bottom, inner.top) if inner.width() >= inner.height() else (inner.left, inner.right)
    if group:
        places = grouped(*along, size, space, array_space, group)
    else:
        places = centres(*along, size, size + space)
    rows = centres(*across, size, size + space)
    if len(places) > 3 and len(rows) > 3:
        rows = centres(*across, size, size + array_space)
    for place in places:
        for row in rows:
            x, y = (place, row) if inner.width() >= inner.height() else (row, place)
            layout.centred(cell, name, x, y, size, size)
    return len(places) * len(rows)


def stack(cell, area, bottom, top):
    """Join two metals over an area with a pad of every metal between them and a full array of
    every cut, and return the least cut count of any layer. The caller draws both end metals."""
    first, last = layout.METALS.index(bottom), layout.METALS.index(top)
    if first >= last:
        raise ValueError(f"a stack must climb, not run from {bottom} to {top}")
    for metal in layout.METALS[first + 1:last]:
        layout.box(cell, metal, area.left, area.bottom, area.right, area.top)
    counts = [cuts(cell, layout.CUTS[metal], area) for metal in layout.METALS[first:last]]
    if min(counts) == 0:
        raise ValueError(f"{area} holds no cut between {bottom} and {top}")
    return min(counts)


def plate(cell, metals, area, group=None):
    """Draw one box on each of several metals over an area, and fill the cuts between neighbours."""
    for metal in metals:
        layout.box(cell, metal, area.left, area.bottom, area.right, area.top)
    for lower, upper in zip(metals, metals[1:]):
        if layout.METALS.index(upper) != layout.METALS.index(lower) + 1:
            raise ValueError(f"{lower} and {upper} are not neighbours")
        cuts(cell, layout.CUTS[lower], area, group)
    return area
