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


def via(cell, name, x, y):
    """Draw one via cut centred on (x, y); the caller provides both metals."""
    size = kit.um(kit.RULES["via_size"])
    return centred(cell, name, x, y, size, size)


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
