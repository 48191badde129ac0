"""Routing helpers"""

import klayout.db as db

from vanquad import kit


def box(cell, name, left, bottom, right, top):
    """Draw a rectangle, in database units."""
    if right <= left or top <= bottom:
        raise ValueError(f"empty {name} box ({left}, {bottom}, {right}, {top})")
    shape = db.Box(int(left), int(bottom), int(right), int(top))
    cell.shapes(kit.layer(cell.layout(), name)).insert(shape)
    return shape


def centred(cell, name, x, y, width, height):
    half_x, half_y = width // 2, height // 2
    return box(cell, name, x - half_x, y - half_y, x - half_x + width, y - half_y + height)


def strap(cell, metal, start, end, width):
    """Draw a straight horizontal or vertical bar of the given width between two points."""
    half = width // 2
    if start.x == end.x:
        low, high = sorted((start.y, end.y))
        return box(cell, metal, start.x - half, low, start.x - half + width, high)
    if start.y == end.y:
        low, high = sorted((start.x, end.x))
        return box(cell, metal, low, start.y - half, high, start.y - half + width)
    raise ValueError(f"a {metal} strap from {start} to {end} is neither horizontal nor vertical")


# Cut between each metal and the one above it
CUTS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1"}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


def via_stack(cell, x, y, bottom, top):
    """Stack vias from one metal to a higher one at (x, y), with a pad on each metal in between.

    The pads are 0.38 um square, the least square that meets the 0.144 um2 area rule of
    Metal2 to Metal4. A Metal5 pad under a TopVia1 is 0.62 um square, the cut with its
    0.1 um enclosure. The bottom and top metals belong to the routes that meet there.
    """
    first, last = METALS.index(bottom), METALS.index(top)
    if first >= last:
        raise ValueError(f"a via stack must climb, not run from {bottom} to {top}")
    for metal in METALS[first:last]:
        via(cell, CUTS[metal], x, y)
    for metal in METALS[first + 1:last]:
        pad = kit.um(0.38)
        if CUTS[metal] == "TopVia1":
            pad = kit.um(kit.RULES["topvia1_size"] + 2 * kit.RULES["topvia1_metal5_enclosure"])
        centred(cell, metal, x, y, pad, pad)


def via(cell, name, x, y):
    """Draw one via cut centred on (x, y); the caller provides both metals."""
    size = kit.um(kit.RULES["topvia1_size" if name == "TopVia1" else "via_size"])
    return centred(cell, name, x, y, size, size)


def contact_line(cell, start, stop, across, horizontal=True):
    """Fill a run from start to stop with contacts at the least pitch, centred on the run."""
    size = kit.um(kit.RULES["cont_size"])
    pitch = size + kit.um(kit.RULES["cont_space"])
    count = max(1, (stop - start - size) // pitch + 1)
    first = (start + stop - (count - 1) * pitch) // 2
    first -= first % kit.um(kit.GRID)
    for index in range(count):
        along = first + index * pitch
        x, y = (along, across) if horizontal else (across, along)
        centred(cell, "Cont", x, y, size, size)
    return count


def pin(cell, metal, shape, net):
    """Mark a port on metal in the top cell, as a pin shape and a label."""
    layout = cell.layout()
    cell.shapes(kit.layer(layout, metal + ".pin")).insert(shape)
    centre = shape.center()
    label = db.Text(net, db.Trans(centre.x, centre.y))
    cell.shapes(kit.layer(layout, metal + ".pin")).insert(label)
    cell.shapes(kit.layer(layout, metal + ".text")).insert(label)


def region(cell, name):
    return db.Region(cell.begin_shapes_rec(kit.layer(cell.layout(), name)))


def extent(cell, names):
    """Bounding box of the given layers in a cell and its children."""
    total = db.Box()
    for name in names:
        total += region(cell, name).bbox()
    return total


# Cut size, space and enclosure of each via in the arrays that cut_array fills, in database units
CUT_ARRAYS = {
    "Via1": (190, 220, 60),
    "Via2": (190, 220, 60),
    "Via3": (190, 220, 60),
    "Via4": (190, 220, 60),
    "TopVia1": (420, 420, 100),
}


def rectangle(cell, name, shape):
    """Draw a db.Box on a layer and return it."""
    if shape.empty() or shape.width() <= 0 or shape.height() <= 0:
        raise ValueError(f"empty {name} box {shape}")
    cell.shapes(kit.layer(cell.layout(), name)).insert(shape)
    return shape


def cut_array(cell, name, area):
    """Fill an area with as many cuts as fit at the pitch, centred, keeping the enclosure on every side."""
    size, space, margin = CUT_ARRAYS[name]
    pitch = size + space
    across = [(area.width() - 2 * margin + space) // pitch, (area.height() - 2 * margin + space) // pitch]
    if min(across) < 1:
        raise ValueError(f"{name} does not fit in {area}")
    step = kit.um(kit.GRID)
    first_x = (area.center().x - ((across[0] - 1) * pitch + size) // 2) // step * step
    first_y = (area.center().y - ((across[1] - 1) * pitch + size) // 2) // step * step
    for column in range(across[0]):
        for row in range(across[1]):
            x, y = first_x + column * pitch, first_y + row * pitch
            rectangle(cell, name, db.Box(x, y, x + size, y + size))
