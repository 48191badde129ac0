"""Primitive layouts and netlists"""

import klayout.db as db
import pytest

from conftest import read_gds
from vanquad import kit
from vanquad.primitives.guard_ring import GuardRing, Ring
from vanquad.primitives.matched import MatchedRow
from vanquad.primitives.switching_quad import SWITCHES

PIN_LAYERS = [kit.LAYERS[name] for name in kit.LAYERS if name.endswith(".pin")]


def rows(primitives, built):
    """Views of the cells drawn as one matched row."""
    return {name: views for name, views in built.items() if isinstance(primitives[name], MatchedRow)}


def cells_of(primitives, kind):
    return sorted(name for name, primitive in primitives.items() if primitive.kind == kind)


def centroid(row, prefix):
    centres = [item.activ.center().x for item in row.placed if item.slot.name.split("_")[0] == prefix]
    assert centres, f"no instance of {prefix}"
    return sum(centres) / len(centres), len(centres)


def test_pair_centroids_coincide(primitives, built):
    for name in cells_of(primitives, "diff_pair"):
        row = primitives[name].drawn
        a, count_a = centroid(row, "A")
        b, count_b = centroid(row, "B")
        print(f"{name}: A at {a:.1f}, B at {b:.1f} dbu, {count_a} and {count_b} instances")
        assert count_a == count_b == primitives[name].params["instances"]
        assert abs(a - b) <= kit.um(kit.GRID)


def test_quad_centroids_coincide(primitives, built):
    for name in cells_of(primitives, "switching_quad"):
        row = primitives[name].drawn
        centres = {switch: centroid(row, switch)[0] for switch in SWITCHES}
        print(f"{name}: {centres}")
        assert max(centres.values()) - min(centres.values()) <= kit.um(kit.GRID)


def test_centroid_check_sees_an_offset(primitives, built):
    row = primitives["diff_pair"].drawn
    shifted = row.placed[1]
    original = shifted.activ
    shifted.activ = original.moved(kit.um(0.01), 0)
    try:
        a, _ = centroid(row, "A")
        b, _ = centroid(row, "B")
        assert abs(a - b) > kit.um(kit.GRID) / 4
    finally:
        shifted.activ = original


def test_matched_groups(primitives):
    pair = primitives["diff_pair"].groups()
    assert pair == [["A_1", "B_1", "B_2", "A_2", "B_3", "A_3", "A_4", "B_4"]]
    quad = primitives["switching_quad"].groups()
    assert quad == [["M1_1", "M2_1", "M3_1", "M4_1", "M4_2", "M3_2", "M2_2", "M1_2"]]


def test_drawn_instances_match_record(primitives, built):
    for name, (gds, _) in rows(primitives, built).items():
        layout = read_gds(gds)
        top = layout.cell(name)
        activ = layout.layer(1, 0)
        placed = sorted(instance.bbox_per_layer(activ) for instance in top.each_inst())
        recorded = sorted(item.activ for item in primitives[name].drawn.placed)
        assert placed == recorded, name


def test_dummies_at_both_ends(primitives, built):
    for name in rows(primitives, built):
        primitive = primitives[name]
        slots = primitive.drawn.slots
        dummies = primitive.params["dummies"]
        assert all(slot.dummy for slot in slots[:dummies] + slots[-dummies:]), name
        assert not any(slot.dummy for slot in slots[dummies:-dummies]), name


def test_dummies_shorted_in_netlist(primitives, built):
    for name, (_, netlist) in rows(primitives, built).items():
        tie = primitives[name].tie
        lines = [line.split() for line in netlist.read_text().splitlines() if line.startswith("XD")]
        assert len(lines) == 2 * primitives[name].params["dummies"], name
        for fields in lines:
            assert fields[1:5] == [tie] * 4, fields


def test_dummies_shorted_in_layout(primitives, built):
    for name, (gds, _) in rows(primitives, built).items():
        row = primitives[name].drawn
        layout = read_gds(gds)
        top = layout.cell(name)
        vias = [shape.bbox().center() for shape in top.each_shape(layout.layer(19, 0))]
        metal = db.Region(top.shapes(layout.layer(8, 0))).merged()
        ties = [bus for bus in row.buses if bus.net == row.tie]
        strip_ties = [bus for bus in ties if bus.side == ("over" if row.over else "bottom")]
        print(f"{name}: tie buses {[bus.side for bus in ties]}")
        assert [bus.side for bus in ties if bus.side == "top"] == ["top", "top"], name
        for item in row.placed:
            if not item.slot.dummy:
                continue

            # Gate stubs land on the top tie buses, strips on the tie buses of their side or on the ring
            for bus in ties:
                if bus.side == "top":
                    assert any(via.x == item.stub and bus.box.contains(via) for via in vias), (name, item.stub)
            for x in item.strips:
                if strip_ties:
                    for bus in strip_ties:
                        assert any(via.x == x and bus.box.contains(via) for via in vias), (name, x)
                else:
                    reach = db.Region(db.Box(x - 1, row.ring.inner.bottom - 1, x + 1, item.activ.top))
                    assert (reach - metal).is_empty(), (name, x)

        # Every tie bus reaches the ring on each side
        for bus in ties:
            landed = [via for via in vias if bus.box.contains(via) and not row.ring.inner.contains(via)]
            assert len(landed) == 2, name


def test_every_cell_writes_a_layout_and_a_netlist(built):
    for name, (gds, netlist) in built.items():
        assert gds is not None and gds.is_file(), name
        assert netlist.is_file(), name


def test_every_port_labelled_in_top_cell(primitives, built):
    for name, (gds, _) in built.items():
        layout = read_gds(gds)
        top = layout.cell(name)
        labels = {}
        for number, datatype in PIN_LAYERS:
            index = layout.layer(number, datatype)
            metal = db.Region(top.shapes(layout.layer(number, 0)))
            for shape in top.shapes(index).each():
                if shape.is_text():
                    point = db.Point(shape.text.x, shape.text.y)
                    assert metal.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count(), shape.text.string
                    labels[shape.text.string] = labels.get(shape.text.string, 0) + 1
        assert set(labels) == set(primitives[name].ports), name
        assert all(count == 1 for count in labels.values()), labels


def test_netlist_ports_in_order(primitives, built):
    for name, (_, netlist) in built.items():
        lines = netlist.read_text().splitlines()
        header = [line for line in lines if line.startswith(".subckt")]
        assert header[0] == f".subckt {name} {' '.join(primitives[name].ports)}"
        assert all(line.split()[1].startswith(name + "_") for line in header[1:]), header
        assert not any(" m=" in line for line in lines)


def test_pair_ports():
    from vanquad.primitives.diff_pair import DiffPair

    pair = DiffPair("pair", {"model": "sg13_lv_nmos", "w": 48.0, "l": 0.13, "instances": 4, "fingers": 4})
    assert pair.ports == ["D1", "D2", "G1", "G2", "S", "VSS"]
    pmos = DiffPair("pair", {"model": "sg13_lv_pmos", "w": 48.0, "l": 0.13, "instances": 4, "fingers": 4})
    assert pmos.ports == ["D1", "D2", "G1", "G2", "S", "VDD"]


def test_netlist_matches_row(primitives, built):
    for name, (_, netlist) in rows(primitives, built).items():
        primitive = primitives[name]
        devices = [line.split() for line in netlist.read_text().splitlines() if line.startswith("X")]
        active = [fields for fields in devices if not fields[0].startswith("XD")]
        width = primitive.params["w"] / primitive.params["instances"]
        for fields in active:
            assert fields[6] == f"w={width:g}u" or abs(float(fields[6][2:-1]) - width) < 1e-6, fields
            assert fields[8] == f"ng={primitive.params['fingers']}"


def test_pmos_sits_in_its_ring_well(primitives, built):
    for name in ("diff_pair_pmos", "switching_quad_pmos"):
        gds, netlist = built[name]
        layout = read_gds(gds)
        top = layout.cell(name)
        well = db.Region(top.begin_shapes_rec(layout.layer(31, 0))).merged()
        activ = db.Region(top.begin_shapes_rec(layout.layer(1, 0)))
        assert (activ - well).is_empty(), name
        assert well.count() == 1
        assert primitives[name].ports[-1] == "VDD"
        assert " sg13_lv_pmos " in netlist.read_text()


@pytest.mark.parametrize("tie, layer", [("ptap", (14, 0)), ("ntap", (31, 0))])
def test_guard_ring_closed(tmp_path, tie, layer):
    ring = GuardRing("ring", {"tie": tie, "width": 4.0, "height": 3.0})
    gds, netlist = ring.write(tmp_path, tmp_path, "tests")
    layout = read_gds(gds)
    top = layout.cell("ring")
    activ = db.Region(top.shapes(layout.layer(1, 0))).merged()
    assert activ.count() == 1
    polygon = next(iter(activ.each()))
    assert polygon.holes() == 1
    assert polygon.bbox().width() == kit.um(4.0 + 2 * 0.36)

    # Contacts on every side, covered by metal and implant or well
    contacts = db.Region(top.shapes(layout.layer(6, 0)))
    inner = db.Box(0, 0, kit.um(4.0), kit.um(3.0))
    sides = {"left": lambda c: c.x < inner.left, "right": lambda c: c.x > inner.right,
             "bottom": lambda c: c.y < inner.bottom, "top": lambda c: c.y > inner.top}
    for side, test in sides.items():
        assert any(test(contact.bbox().center()) for contact in contacts.each()), side
    assert (contacts - db.Region(top.shapes(layout.layer(8, 0)))).is_empty()
    assert (activ - db.Region(top.shapes(layout.layer(*layer)))).is_empty()
    assert ring.ports == (["VSS"] if tie == "ptap" else ["VDD"])
    assert netlist.read_text().splitlines()[3] == f".subckt ring {ring.ports[0]}"


def test_guard_ring_rejects_unknown_tie():
    from vanquad.primitives import DesignError

    with pytest.raises(DesignError, match="tie must be ptap or ntap"):
        GuardRing("ring", {"tie": "nokit", "width": 4.0, "height": 3.0})


@pytest.mark.parametrize("room, fits", [(0.56, True), (0.555, False)])
def test_ring_rung(room, fits):
    """A rung needs a contact's width of Metal1 and 0.2 um on either side of it."""
    target = kit.new_layout()
    cell = target.create_cell("rung")
    ring = Ring("ptap", db.Box(0, 0, kit.um(10.0), kit.um(6.0)))
    ring.draw(cell)
    bottom = kit.um(2.0)
    if not fits:
        with pytest.raises(ValueError, match="a rung needs 0.56 um"):
            ring.rung(cell, bottom, bottom + kit.um(room))
        return
    ring.rung(cell, bottom, bottom + kit.um(room))
    activ = db.Region(cell.shapes(target.layer(1, 0))).merged()
    assert activ.count() == 1
    assert next(iter(activ.each())).holes() == 2
    metal = db.Region(cell.shapes(target.layer(8, 0)))
    rung = metal & db.Region(db.Box(0, bottom, kit.um(10.0), bottom + kit.um(room)))
    assert rung.bbox() == db.Box(0, bottom + kit.um(0.2), kit.um(10.0), bottom + kit.um(0.36))
    contacts = db.Region(cell.shapes(target.layer(6, 0)))
    assert not (contacts & rung).is_empty()
    assert (contacts - metal).is_empty()
    assert (activ - db.Region(cell.shapes(target.layer(14, 0)))).is_empty()


def test_ring_rung_needs_a_ptap_ring():
    target = kit.new_layout()
    cell = target.create_cell("rung")
    ring = Ring("ntap", db.Box(0, 0, kit.um(10.0), kit.um(6.0)))
    with pytest.raises(ValueError, match="a rung is drawn in a ptap ring only"):
        ring.rung(cell, kit.um(2.0), kit.um(3.0))


def test_strips_and_gate_stubs_of_equal_length(primitives, built):
    for name, (gds, _) in rows(primitives, built).items():
        layout = read_gds(gds)
        top = layout.cell(name)
        row = primitives[name].drawn
        if row.over:
            continue
        middle = row.placed[0].activ.center().y
        bars = [shape.bbox() for shape in top.shapes(layout.layer(8, 0)).each() if shape.bbox().width() == 260]
        stubs = {bar.height() for bar in bars if bar.center().y > middle}
        strips = {bar.height() for bar in bars if bar.center().y < middle}
        count = sum(len(item.strips) for item in row.placed)
        print(f"{name}: {count} strips of {strips} dbu, {len(row.placed)} gate stubs of {stubs} dbu")
        assert len(stubs) == 1 and len(strips) == 1, name
        assert len([bar for bar in bars if bar.center().y > middle]) == len(row.placed)
        assert len([bar for bar in bars if bar.center().y < middle]) == count


def test_buses_over_the_row_where_fingers_allow(primitives, built):
    expected = {"diff_pair", "switching_quad", "bleeder", "diff_pair_large", "diff_pair_pmos", "switching_quad_pmos"}
    over = {name for name in rows(primitives, built) if primitives[name].drawn.over}
    print(f"buses over the row: {sorted(over)}")
    assert over == expected


def test_each_strip_lands_on_its_own_buses_only(primitives, built):
    for name, (gds, _) in rows(primitives, built).items():
        row = primitives[name].drawn
        if not row.over:
            continue
        layout = read_gds(gds)
        top = layout.cell(name)
        vias = [shape.bbox().center() for shape in top.each_shape(layout.layer(19, 0))]
        activ = row.placed[0].activ
        pads = {(shape.bbox().width(), shape.bbox().height()) for shape in top.each_shape(layout.layer(8, 0))
                if activ.bottom <= shape.bbox().center().y <= activ.top and shape.bbox().height() < activ.height()}
        assert pads == {(260, 290)}, (name, pads)
        buses = row.side("over")
        for item in row.placed:
            if item.slot.dummy:
                continue
            for index, x in enumerate(item.strips):
                net = row.strip_net(item, index)
                landed = [bus.net for bus in buses for via in vias if via.x == x and bus.box.contains(via)]
                assert landed == [net] * sum(bus.net == net for bus in buses), (name, item.slot.name, index, landed)

        # Every bus stays inside the Activ height and apart by at least the Metal2 space
        boxes = sorted(bus.box for bus in buses)
        assert all(activ.bottom <= box.bottom and box.top <= activ.top for box in boxes), name
        assert all(upper.bottom - lower.top >= 210 for lower, upper in zip(boxes, boxes[1:])), name


def test_bleeder_sides_share_centroid(primitives, built):
    for name in cells_of(primitives, "bleeder"):
        row = primitives[name].drawn
        a, count_a = centroid(row, "A")
        b, count_b = centroid(row, "B")
        print(f"{name}: A at {a:.1f}, B at {b:.1f} dbu, {count_a} and {count_b} instances")
        assert count_a == count_b >= 4
        assert abs(a - b) <= kit.um(kit.GRID)


def test_bleeder_ports_and_type():
    from vanquad.primitives import DesignError
    from vanquad.primitives.bleeder import Bleeder

    params = {"model": "sg13_lv_pmos", "w": 16.0, "l": 0.13, "instances": 4, "fingers": 2}
    assert Bleeder("bleeder", params).ports == ["OUTA", "OUTB", "BIAS", "VDD"]
    with pytest.raises(DesignError, match="model must be sg13_lv_pmos"):
        Bleeder("bleeder", dict(params, model="sg13_lv_nmos"))
    with pytest.raises(DesignError, match="at least 4"):
        Bleeder("bleeder", dict(params, instances=2, w=8.0))
