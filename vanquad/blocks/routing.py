"""Block routing"""

import klayout.db as db

from vanquad import layout

# Database units throughout
TRACK = 380     # Metal3 and Metal4 route width
END = 145       # route beyond a via centre, half the cut and its 50 nm end enclosure
INSET = 250     # Via2 centre from the end of a bus
VIA_PITCH = 410
BRIDGE = 1000   # Metal1 bar between two rings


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


def dogleg(cell, first, first_end, second, second_end, x):
    """Join the ends of two Metal2 buses of different children in Metal3, turning at x.

    Each leg leaves its bus like a stub, and a Metal3 jog at x as wide as the narrower leg
    joins the two heights.
    """
    legs = [stub(cell, bus, end, x) for bus, end in ((first, first_end), (second, second_end))]
    width = min(leg.height() for leg in legs)
    low, high = sorted(leg.center().y for leg in legs)
    if high - low <= width:
        return legs
    jog = layout.box(cell, "Metal3", x - width // 2, low, x - width // 2 + width, high)
    return legs + [jog]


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
