"""Routing helpers"""

import klayout.db as db
import pytest

from vanquad import kit, layout


@pytest.fixture
def cell():
    # Keep the layout alive for as long as the test holds its cell
    target = kit.new_layout()
    yield target.create_cell("top")


def shapes(cell, name):
    return [shape.bbox() for shape in cell.shapes(kit.layer(cell.layout(), name)).each()]


def test_vertical_and_horizontal_straps(cell):
    layout.strap(cell, "Metal1", db.Point(100, 900), db.Point(100, 0), 260)
    layout.strap(cell, "Metal2", db.Point(0, 500), db.Point(2000, 500), 500)
    assert shapes(cell, "Metal1") == [db.Box(-30, 0, 230, 900)]
    assert shapes(cell, "Metal2") == [db.Box(0, 250, 2000, 750)]


def test_diagonal_strap_refused(cell):
    with pytest.raises(ValueError, match="neither horizontal nor vertical"):
        layout.strap(cell, "Metal1", db.Point(0, 0), db.Point(100, 100), 200)


def test_via_stack_metal1_to_metal3(cell):
    layout.via_stack(cell, 1000, 1000, "Metal1", "Metal3")
    cuts = shapes(cell, "Via1") + shapes(cell, "Via2")
    assert all(cut.width() == cut.height() == 190 for cut in cuts)
    assert len(cuts) == 2
    [pad] = shapes(cell, "Metal2")
    for cut in cuts:
        assert pad.contains(cut.p1) and pad.contains(cut.p2)
        assert cut.left - pad.left >= 50 and pad.top - cut.top >= 50
    assert pad.area() * kit.DBU ** 2 >= 0.144
    assert shapes(cell, "Metal1") == [] and shapes(cell, "Metal3") == []


def test_via_stack_one_level(cell):
    layout.via_stack(cell, 0, 0, "Metal1", "Metal2")
    assert len(shapes(cell, "Via1")) == 1
    assert shapes(cell, "Via2") == [] and shapes(cell, "Metal2") == []


def test_via_stack_must_climb(cell):
    with pytest.raises(ValueError, match="must climb"):
        layout.via_stack(cell, 0, 0, "Metal2", "Metal1")


def test_empty_box_refused(cell):
    with pytest.raises(ValueError, match="empty Metal1 box"):
        layout.box(cell, "Metal1", 0, 0, 0, 100)


def test_pin_marks_shape_and_label(cell):
    shape = db.Box(0, 0, 500, 500)
    layout.box(cell, "Metal2", 0, 0, 500, 500)
    layout.pin(cell, "Metal2", shape, "D1")
    pin_layer = cell.shapes(kit.layer(cell.layout(), "Metal2.pin"))
    texts = [item.text.string for item in pin_layer.each() if item.is_text()]
    boxes = [item.bbox() for item in pin_layer.each() if item.is_box()]
    assert texts == ["D1"] and boxes == [shape]


def test_rectangle_returns_its_box(cell):
    shape = layout.rectangle(cell, "Metal4", db.Box(0, 0, 400, 900))
    assert shape == db.Box(0, 0, 400, 900)
    assert shapes(cell, "Metal4") == [shape]


def test_empty_rectangle_refused(cell):
    with pytest.raises(ValueError, match="empty TopMetal1 box"):
        layout.rectangle(cell, "TopMetal1", db.Box(0, 0, 0, 100))


def test_cut_array_keeps_enclosure_and_space(cell):
    area = db.Box(0, 0, 1000, 310)
    layout.cut_array(cell, "Via2", area)
    cuts = sorted(shapes(cell, "Via2"), key=lambda cut: cut.left)
    print(f"cut array: {len(cuts)} Via2 in {area}")
    assert len(cuts) == 2
    assert cuts[1].left - cuts[0].right == 220
    for cut in cuts:
        assert cut.width() == cut.height() == 190
        assert min(cut.left - area.left, area.right - cut.right, cut.bottom - area.bottom, area.top - cut.top) >= 60


def test_cut_array_needs_room_for_one_cut(cell):
    layout.cut_array(cell, "TopVia1", db.Box(0, 0, 620, 620))
    assert len(shapes(cell, "TopVia1")) == 1
    with pytest.raises(ValueError, match="TopVia1 does not fit"):
        layout.cut_array(cell, "TopVia1", db.Box(0, 0, 620, 615))


def test_cut_array_of_unknown_layer_refused(cell):
    with pytest.raises(KeyError):
        layout.cut_array(cell, "Via9", db.Box(0, 0, 1000, 1000))
