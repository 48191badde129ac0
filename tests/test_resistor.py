"""rppd resistor string primitive"""

import klayout.db as db
import pytest

from conftest import read_gds
from decks import assemble, netlist_devices, run_deck
from vanquad import design, kit
from vanquad.primitives import KINDS, DesignError
from vanquad.primitives.resistor import Resistor, spread

# The sizes of vref_divider and lo_source_resistor in design/iq_downconverter.toml
DIVIDER = {"kind": "resistor", "resistance": 14000.0, "w": 1.0, "units": 15, "tap": 4}
SOURCE = {"kind": "resistor", "resistance": 15000.0, "w": 1.0, "units": 6}
METALS = ["Metal1", "Metal2"]
CORNERS = ("tt", "ss_cold", "ff_hot")


def resistor(base=DIVIDER, name="resistor", **changes):
    params = dict(base, **changes)
    return Resistor(name, {key: value for key, value in params.items() if value is not None})


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("resistor")
    primitive = resistor()
    gds, netlist = primitive.write(folder / "gds", folder / "netlists", "tests")
    print(f"resistor drawn into {gds}")
    return primitive, gds, netlist, netlist_devices(netlist)


def instance_boxes(gds, name="resistor"):
    layout = read_gds(gds)
    return {instance.property(kit.DEVICE_PROPERTY): (instance.bbox(), instance.cell.name)
            for instance in layout.cell(name).each_inst()}


def path(devices, start, stop):
    """Units passed from one net to another along the chain, with the first and last net checked."""
    chain = sorted((name for name in devices if name.startswith("R") and not name.startswith("RD")),
                   key=lambda name: int(name[1:]))
    net, passed = "PLUS", []
    for name in chain:
        nodes = devices[name][0][:2]
        assert net in nodes, (name, net, nodes)
        net = nodes[1] if nodes[0] == net else nodes[0]
        passed.append((name, net))
    names = [net for _, net in passed]
    first = 0 if start == "PLUS" else names.index(start) + 1
    return [name for name, _ in passed][first:names.index(stop) + 1]


# Netlist

def test_registered():
    assert KINDS["resistor"] is Resistor


def test_divider_netlist_devices_and_values(built):
    primitive, _, netlist, devices = built
    lines = netlist.read_text().splitlines()
    assert [line for line in lines if line.startswith(".subckt")] == [".subckt resistor PLUS TAP MINUS VSS"]
    assert not any(" m=" in line for line in lines)
    print(f"{len(devices)} devices: {sorted(devices)}")
    assert len(devices) == 17 and sum(name.startswith("RD") for name in devices) == 2
    for name, (nodes, model, values) in devices.items():
        assert model == "rppd" and nodes[2] == "VSS", name
        assert values == {"w": "1u", "l": "53.9u", "b": "0"}, name
    assert devices["RD0"][0] == devices["RD1"][0] == ("VSS", "VSS", "VSS")
    nets = {node for nodes, _, _ in devices.values() for node in nodes}
    assert nets == {"PLUS", "TAP", "MINUS", "VSS"} | {f"MID{step}" for step in range(1, 15) if step != 4}


def test_source_resistor_has_no_tap():
    primitive = resistor(SOURCE)
    devices = {device.name: (device.nodes, device.model, device.params) for device in primitive.subcircuit().devices}
    print(f"ports {primitive.ports}, {primitive.resistor_value:.0f} ohm in {len(devices) - 2} units")
    assert primitive.ports == ["PLUS", "MINUS", "VSS"]
    assert primitive.ratio is None
    assert len(path(devices, "PLUS", "MINUS")) == 6
    assert primitive.resistor_value == pytest.approx(90000.0, abs=10.0)


@pytest.mark.parametrize("units, tap", [(1, 0), (2, 0), (6, 0), (2, 1), (15, 4), (15, 11), (8, 3), (9, 2), (16, 5)])
def test_tap_ratio_from_unit_counts(units, tap):
    primitive = resistor(units=units, tap=tap)
    devices = {device.name: (device.nodes, device.model, device.params) for device in primitive.subcircuit().devices}
    sizes = {(params["w"], params["l"]) for _, model, params in devices.values()}
    assert len(sizes) == 1 and all(model == "rppd" for _, model, _ in devices.values())
    if not tap:
        assert len(path(devices, "PLUS", "MINUS")) == units
        return
    upper, lower = path(devices, "PLUS", "TAP"), path(devices, "TAP", "MINUS")
    print(f"{units} units, tap {tap}: {len(upper)} units PLUS to TAP, {len(lower)} TAP to MINUS, "
          f"ratio {primitive.ratio:.4f}")
    assert (len(upper), len(lower)) == (tap, units - tap)
    assert primitive.ratio == (units - tap) / units


def test_hand_values():
    primitive = resistor()
    print(f"unit {primitive.unit_length} um, {primitive.unit_value:.1f} ohm, string {primitive.resistor_value:.0f} "
          f"ohm, VREF {primitive.ratio * 1.08:.4f} V at 1.08 V")
    assert primitive.unit_length == 53.9
    assert primitive.unit_value == pytest.approx(14000.0, abs=2.0)
    assert primitive.resistor_value == pytest.approx(210000.0, abs=30.0)
    assert primitive.ratio * 1.08 == pytest.approx(0.792)
    drawn = resistor(resistance=None, unit_l=10.0, units=3, tap=0)
    assert drawn.resistor_value == pytest.approx(3 * (70.0 + 2600.0 / 1.006))


def test_ratio_holds_at_every_corner(built, tmp_path):
    primitive, _, netlist, _ = built
    deck = "\n".join([
        "Resistor string at the kit's corners",
        netlist.read_text(),
        "vplus plus 0 1.08",
        "xdut plus tap 0 0 resistor",
        ".control",
        "set num_threads=1",
        "op",
        "let ratio = v(tap) / v(plus)",
        "let string = -1.08 / i(vplus)",
        "echo ratio = $&ratio",
        "echo string = $&string",
        ".endc",
        ".end",
    ])
    ratios, strings = {}, {}
    for name in CORNERS:
        code, figures, log = run_deck(tmp_path / name, assemble(deck, name, ""))
        assert code == 0, log
        ratios[name], strings[name] = figures["ratio"], figures["string"]
        print(f"{name}: TAP / PLUS = {figures['ratio']:.6f}, string {figures['string'] / 1e3:.2f} kohm")
    assert strings["tt"] == pytest.approx(primitive.resistor_value, rel=0.01)
    assert strings["ss_cold"] > 1.05 * strings["tt"] > 1.05 ** 2 * strings["ff_hot"]
    for name in CORNERS:
        assert ratios[name] == pytest.approx(11 / 15, abs=1e-6), name


# Layout

def test_every_instance_named(built):
    _, gds, _, devices = built
    boxes = instance_boxes(gds)
    print(f"{len(boxes)} named instances")
    assert None not in boxes
    assert set(boxes) == set(devices) and len(boxes) == len(devices)
    assert all(cell.startswith("rppd") for _, cell in boxes.values())


@pytest.mark.parametrize("positions, chosen", [(15, 4), (16, 4), (15, 5), (9, 2), (15, 1), (16, 8)])
def test_spread_is_mirrored_about_the_centre(positions, chosen):
    placed = spread(positions, chosen)
    print(f"{chosen} of {positions}: {placed}")
    assert len(placed) == chosen and len(set(placed)) == chosen
    assert placed == sorted(positions - 1 - position for position in placed)


@pytest.mark.parametrize("positions, chosen", [(2, 1), (8, 3), (16, 5)])
def test_odd_spread_in_even_row_stands_left_of_centre(positions, chosen):
    placed = spread(positions, chosen)
    unmatched = [position for position in placed if positions - 1 - position not in placed]
    print(f"{chosen} of {positions}: {placed}, unmatched {unmatched}")
    assert len(placed) == chosen and unmatched == [positions // 2 - 1]


def centroids(primitive, boxes):
    """Mean x of the units between PLUS and TAP, and of those between TAP and MINUS."""
    tap = primitive.params["tap"]
    upper = [box.center().x for name, (box, _) in boxes.items() if name[1:].isdigit() and int(name[1:]) <= tap]
    lower = [box.center().x for name, (box, _) in boxes.items() if name[1:].isdigit() and int(name[1:]) > tap]
    return sum(upper) / len(upper), sum(lower) / len(lower), len(upper), len(lower)


@pytest.mark.parametrize("units, tap, dummies", [(15, 4, 1), (15, 11, 2), (16, 4, 1), (9, 3, 1), (2, 1, 1),
                                                 (8, 3, 2)])
def test_parts_share_centroid_with_dummies_at_ends(tmp_path, units, tap, dummies):
    primitive = resistor(units=units, tap=tap, dummies=dummies, resistance=2000.0)
    gds, _ = primitive.write(tmp_path, tmp_path, "tests")
    boxes = instance_boxes(gds)
    upper, lower, count_upper, count_lower = centroids(primitive, boxes)
    order = [name for name, _ in sorted(boxes.items(), key=lambda item: item[1][0].left)]
    pitch = primitive.row[1].body.left - primitive.row[0].body.left
    print(f"{units} units, tap {tap}: {' '.join(order)}; upper at {upper:.1f}, lower at {lower:.1f} dbu")
    assert (count_upper, count_lower) == (tap, units - tap)
    assert all(name.startswith("RD") for name in order[:dummies] + order[-dummies:])
    assert not any(name.startswith("RD") for name in order[dummies:-dummies])
    smaller = min(tap, units - tap)
    if smaller % 2 and units % 2 == 0:
        assert abs(upper - lower) <= pitch / 2 * units / (smaller * (units - smaller)) + kit.um(kit.GRID)
    else:
        assert abs(upper - lower) <= kit.um(kit.GRID)


def test_centroid_sees_an_offset(built):
    primitive, gds, _, _ = built
    boxes = instance_boxes(gds)
    box, cell = boxes["R1"]
    boxes["R1"] = (box.moved(kit.um(0.05), 0), cell)
    upper, lower, _, _ = centroids(primitive, boxes)
    print(f"R1 50 nm right: upper at {upper:.1f}, lower at {lower:.1f} dbu")
    assert abs(upper - lower) > kit.um(kit.GRID)


def test_ring_closed_around_every_device(built):
    primitive, gds, _, _ = built
    layout = read_gds(gds)
    top = layout.cell("resistor")
    activ = db.Region(top.shapes(kit.layer(layout, "Activ"))).merged()
    print(f"top-cell Activ: {activ.count()} polygon with {next(iter(activ.each())).holes()} hole")
    assert activ.count() == 1 and next(iter(activ.each())).holes() == 1
    ring = primitive.ring
    assert ring.tie == "ptap"
    assert (activ - db.Region(top.shapes(kit.layer(layout, "pSD")))).is_empty()
    contacts = [shape.bbox().center() for shape in top.shapes(kit.layer(layout, "Cont")).each()]
    sides = {name: [point for point in contacts if box.contains(point)] for name, box in ring.sides().items()}
    assert all(sides.values()), {name: len(points) for name, points in sides.items()}
    for name, (box, _) in instance_boxes(gds).items():
        assert ring.inner.contains(box.p1) and ring.inner.contains(box.p2), name


def test_ring_check_sees_a_gap(built):
    primitive, gds, _, _ = built
    layout = read_gds(gds)
    activ = db.Region(layout.cell("resistor").shapes(kit.layer(layout, "Activ")))
    side = primitive.ring.sides()["left"]
    cut = db.Box(side.left, side.center().y - 100, side.right, side.center().y + 100)
    broken = (activ - db.Region(cut)).merged()
    print(f"ring with a 0.2 um gap: {broken.count()} polygon with {next(iter(broken.each())).holes()} holes")
    assert next(iter(broken.each())).holes() == 0


def test_dummies_reach_the_ring_and_units_do_not(built):
    primitive, gds, _, _ = built
    layout = read_gds(gds)
    top = layout.cell("resistor")
    ring = db.Region(primitive.ring.outer) - db.Region(primitive.ring.inner)
    metal1 = db.Region(top.begin_shapes_rec(kit.layer(layout, "Metal1"))).merged()
    tied = metal1.interacting(ring)
    for name, (box, _) in instance_boxes(gds).items():
        ends = [db.Region(db.Box(box.left, box.bottom, box.right, box.bottom + 600)),
                db.Region(db.Box(box.left, box.top - 600, box.right, box.top))]
        reached = [not (tied & end).is_empty() for end in ends]
        assert reached == [name.startswith("RD")] * 2, name
    print("both pads of every dummy, and of no unit, on the ring's Metal1")


def test_each_strip_lands_on_its_own_bus(built):
    primitive, gds, _, _ = built
    layout = read_gds(gds)
    vias = [shape.bbox() for shape in layout.cell("resistor").each_shape(kit.layer(layout, "Via1"))]
    for bus in primitive.buses:
        landed = [via for via in vias if bus.box.contains(via.center())]
        owners = set()
        for via in landed:
            unit = next(unit for unit in primitive.row if unit.body.left <= via.center().x <= unit.body.right)
            owners.add((unit.name, unit.bottom if bus.side == "bottom" else unit.top))
        print(f"{bus.side} {bus.net}: {len(landed)} Via1 from {sorted(owners)}")
        assert owners and {net for _, net in owners} == {bus.net}, bus.net


@pytest.mark.parametrize("params", [DIVIDER, SOURCE], ids=["tap", "no tap"])
def test_ports_labelled_once_on_metal2(tmp_path, params):
    primitive = resistor(params)
    gds, _ = primitive.write(tmp_path, tmp_path, "tests")
    layout = read_gds(gds)
    top = layout.cell("resistor")
    labels = {}
    for metal in METALS:
        shapes = db.Region(top.begin_shapes_rec(kit.layer(layout, metal)))
        for shape in top.shapes(kit.layer(layout, metal + ".pin")).each():
            if shape.is_text():
                point = db.Region(db.Box(shape.text.x - 1, shape.text.y - 1, shape.text.x + 1, shape.text.y + 1))
                assert shapes.interacting(point).count(), shape.text.string
                labels[(shape.text.string, metal)] = labels.get((shape.text.string, metal), 0) + 1
    print(f"labels: {labels}")
    assert labels == {(port, "Metal2"): 1 for port in primitive.ports}


# Parameters

@pytest.mark.parametrize("changes, message", [
    ({"resistance": 198.5}, r"resistance of 198.5 ohm needs rppd units 0.495 um long at 1.0 um wide, "
                            r"outside 0.5 to 1000.0 um"),
    ({"resistance": 258520.0}, r"resistance of 258520 ohm needs rppd units 1000.005 um long"),
    ({"w": 0.495}, r"\[resistor\] w is 0.495, below 0.5"),
    ({"w": 1000.005}, r"\[resistor\] w is 1000.005, above 1000.0"),
    ({"w": 1.002}, r"\[resistor\] w 1.002 um is off the 0.005 um grid"),
    ({"units": 0, "tap": 0}, r"units is 0, but must be at least 1"),
    ({"dummies": 0}, r"dummies is 0, but must be at least 1"),
    ({"tap": -1}, r"tap is -1, but must be 0 for no tap or a count of units"),
    ({"tap": 15}, r"tap is 15, but must be below units \(15\)"),
    ({"units": 1, "tap": 1}, r"tap is 1, but must be below units \(1\)"),
    ({"resistance": None, "unit_l": 0.495}, r"unit_l is 0.495, below 0.5"),
    ({"resistance": None, "unit_l": 1000.005}, r"unit_l is 1000.005, above 1000.0"),
    ({"unit_l": 5.0}, r"unit_l or resistance must be given, and not both"),
    ({"resistance": None}, r"unit_l or resistance must be given, and not both"),
    ({"model": "sg13_lv_nmos"}, r"\[resistor\] model is not a parameter of resistor, which holds no MOS device"),
    ({"capacitance": 500.0}, r"\[resistor\] capacitance is not a parameter of resistor"),
    ({"w": None}, r"\[resistor\] w is missing"),
    ({"units": None}, r"\[resistor\] units is missing"),
    ({"tap": "4"}, r"tap must be int, not '4'"),
    ({"tap": 4.0}, r"tap must be int, not 4.0"),
    ({"tap": True}, r"tap must be int, not True"),
    ({"resistance": "14k"}, r"resistance must be float, not '14k'"),
])
def test_bad_parameter_fails_clearly(changes, message):
    with pytest.raises(DesignError, match=message) as caught:
        resistor(**changes)
    print(caught.value)


@pytest.mark.parametrize("changes", [
    {"resistance": 199.0}, {"resistance": 258519.5}, {"w": 0.5}, {"units": 1, "tap": 0}, {"tap": 14},
    {"tap": 1}, {"tap": 0}, {"tap": None}, {"dummies": 1}, {"resistance": None, "unit_l": 0.5},
    {"resistance": None, "unit_l": 1000.0}, {"resistance": 14000},
])
def test_parameter_just_inside_limit(changes):
    primitive = resistor(**changes)
    print(f"{changes}: ports {primitive.ports}, units {primitive.unit_length} um, {primitive.resistor_value:.0f} ohm")


def test_design_file_errors(tmp_path):
    path = tmp_path / "garbled.toml"
    head = 'kit = "ihp-sg13g2"\n[cell.vref_divider]\nkind = "resistor"\nresistance = 14000.0\nw = 1.0\n'
    path.write_text(head + 'units = 15\ntap = "four"\n')
    with pytest.raises(DesignError, match=r"garbled.toml: \[vref_divider\] tap must be int, not 'four'"):
        design.load(path)
    path.write_text(head + "tap = 4\n")
    with pytest.raises(DesignError, match=r"garbled.toml: \[vref_divider\] units is missing"):
        design.load(path)
    path.write_text(head + "units = 15\ntap = 15\n")
    with pytest.raises(DesignError, match=r"garbled.toml: \[vref_divider\] tap is 15, but must be below units"):
        design.load(path)
    path.write_text(head + "units = 15\ntap = 4\ntaps = 2\n")
    with pytest.raises(DesignError, match=r"garbled.toml: \[vref_divider\] taps is not a parameter of resistor"):
        design.load(path)
    path.write_text(head + "units = 15\ntap = 4\nw = 2.0\n")
    with pytest.raises(DesignError, match="not valid TOML"):
        design.load(path)
    path.write_text(head + "units = 15\ntap = 4\n")
    assert design.load(path)["vref_divider"].ports == ["PLUS", "TAP", "MINUS", "VSS"]
