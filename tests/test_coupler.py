"""AC coupler primitive"""

import re

import klayout.db as db
import pytest

from conftest import read_gds
from decks import assemble, netlist_devices, run_deck
from vanquad import design, kit
from vanquad.primitives import KINDS, DesignError
from vanquad.primitives.coupler import Coupler

# The sizes of rf_coupler and lo_coupler in design/iq_downconverter.toml
PROPOSED = {"kind": "coupler", "cap_w": 40.0, "cap_l": 40.0, "resistance": 20000.0, "w": 1.0, "units": 2}
SMALL = {"kind": "coupler", "unit_l": 0.5, "w": 0.5, "units": 1, "cap_w": 3.5, "cap_l": 3.5}
LARGE = {"kind": "coupler", "resistance": 12000.0, "w": 2.0, "units": 3, "dummies": 2, "cap_w": 75.0, "cap_l": 50.0}
MIRROR = db.Trans(db.Trans.M90, 0, 0)
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


def coupler(base=PROPOSED, **changes):
    params = dict(base, **changes)
    return Coupler("coupler", {key: value for key, value in params.items() if value is not None})


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("coupler")
    primitive = coupler()
    gds, netlist = primitive.write(folder / "gds", folder / "netlists", "tests")
    print(f"coupler drawn into {gds}")
    return primitive, gds, netlist, netlist_devices(netlist)


def instance_boxes(gds):
    layout = read_gds(gds)
    return {instance.property(kit.DEVICE_PROPERTY): (instance.bbox(), instance.cell.name)
            for instance in layout.cell("coupler").each_inst()}


# Netlist

def test_registered():
    assert KINDS["coupler"] is Coupler


def test_netlist_devices_counts_and_values(built):
    primitive, _, netlist, devices = built
    lines = netlist.read_text().splitlines()
    assert [line for line in lines if line.startswith(".subckt")] == [".subckt coupler INP INN OUTP OUTN CM VSS"]
    assert not any(" m=" in line for line in lines)

    counts = {}
    for name in devices:
        kind = re.match(r"R[PND]|C[PN]", name).group(0)
        counts[kind] = counts.get(kind, 0) + 1
    print(f"device counts: {counts}")
    assert counts == {"RP": 2, "RN": 2, "RD": 2, "CP": 1, "CN": 1}

    for name, (nodes, model, values) in devices.items():
        if name.startswith("R"):
            assert model == "rppd" and nodes[2] == "VSS", name
            assert values == {"w": "1u", "l": "38.42u", "b": "0"}, name
        else:
            assert model == "cap_cmim", name
            assert values == {"w": "40u", "l": "40u"}, name
    assert devices["CP"][0] == ("OUTP", "INP"), "top plate first, on the output"
    assert devices["CN"][0] == ("OUTN", "INN"), "top plate first, on the output"
    assert devices["RD0"][0] == devices["RD1"][0] == ("VSS", "VSS", "VSS")
    nets = {node for nodes, _, _ in devices.values() for node in nodes}
    assert nets == set(primitive.ports) | {"MIDP1", "MIDN1"}


@pytest.mark.parametrize("units", [1, 2, 3, 4])
def test_each_side_is_one_chain_from_its_output_to_cm(units):
    primitive = coupler(units=units, resistance=10000.0 * units)
    devices = {device.name: device for device in primitive.subcircuit().devices}
    for side in "PN":
        net = "OUT" + side
        for step in range(1, units + 1):
            nodes = devices[f"R{side}_{step}"].nodes[:2]
            assert net in nodes, (side, step)
            net = nodes[1] if nodes[0] == net else nodes[0]
        print(f"{units} units: side {side} runs OUT{side} to {net}")
        assert net == "CM"
    assert sum(name.startswith("R") for name in devices) == 2 * units + 2


def test_hand_values():
    primitive = coupler()
    print(f"unit {primitive.unit_length} um, {primitive.unit_value:.1f} ohm, side {primitive.resistor_value:.1f} ohm, "
          f"capacitor {primitive.cap_size} um, {primitive.capacitor_value:.1f} fF")
    assert primitive.unit_length == 38.42
    assert primitive.resistor_value == pytest.approx(20000.0, abs=2.0)
    assert primitive.capacitor_value == pytest.approx(1.5 * 1600 + 0.08 * 80)
    square = coupler(cap_w=None, cap_l=None, capacitance=2406.4)
    assert square.cap_size == (40.0, 40.0)
    drawn = coupler(resistance=None, unit_l=10.0, units=3)
    assert drawn.resistor_value == pytest.approx(3 * (70.0 + 2600.0 / 1.006))


def test_hand_values_match_kit_models(built, tmp_path):
    primitive, _, netlist, _ = built
    deck = "\n".join([
        "Coupler against the kit's typical models",
        netlist.read_text(),
        "vcm cm 0 1.0",
        "ip outp 0 10u",
        "in outn 0 10u",
        "xdc 0 0 outp outn cm 0 coupler",
        "vin in2 0 0 ac 1",
        "vout out2 0 0",
        "xac in2 in2 out2 out2 0 0 coupler",
        ".control",
        "set num_threads=1",
        "op",
        "let r_p = (1 - v(outp)) / 10u",
        "let r_n = (1 - v(outn)) / 10u",
        "echo r_p = $&r_p",
        "echo r_n = $&r_n",
        "ac lin 1 100meg 100meg",
        "let c_ff = 1e15 * mag(i(vin)) / (2 * 2 * pi * 1e8)",
        "echo c_ff = $&c_ff",
        ".endc",
        ".end",
    ])
    code, figures, log = run_deck(tmp_path, assemble(deck, "tt", ""))
    print(f"kit models: {figures}, hand {primitive.resistor_value:.1f} ohm and {primitive.capacitor_value:.1f} fF")
    assert code == 0, log
    for side in ("r_p", "r_n"):
        assert figures[side] == pytest.approx(primitive.resistor_value, rel=0.01)
    assert figures["c_ff"] == pytest.approx(primitive.capacitor_value, rel=0.01)


# Layout

def test_every_instance_named(built):
    _, gds, _, devices = built
    boxes = instance_boxes(gds)
    print(f"{len(boxes)} named instances: {sorted(boxes)}")
    assert None not in boxes
    assert set(boxes) == set(devices) and len(boxes) == len(devices)
    assert all(cell.startswith("rppd") for name, (_, cell) in boxes.items() if name.startswith("R"))
    assert all(cell.startswith("cmim") for name, (_, cell) in boxes.items() if name.startswith("C"))


def every_layer(layout, cell):
    """Every layer of a cell, flattened and merged, by layer and datatype."""
    regions = {}
    for index in layout.layer_indexes():
        region = db.Region(cell.begin_shapes_rec(index))
        if not region.is_empty():
            info = layout.get_info(index)
            regions[(info.layer, info.datatype)] = region.merged()
    return regions


def asymmetry(regions):
    """Area in um2 of each layer that a mirror about x = 0 does not map onto itself."""
    return {layer: (region ^ region.transformed(MIRROR)).area() * kit.DBU ** 2 for layer, region in regions.items()}


@pytest.mark.parametrize("params", [PROPOSED, SMALL, LARGE], ids=["proposed", "small", "large"])
def test_layout_is_its_own_mirror_image(tmp_path, params):
    primitive = coupler(params)
    gds, _ = primitive.write(tmp_path, tmp_path, "tests")
    layout = read_gds(gds)
    regions = every_layer(layout, layout.cell("coupler"))
    missing = asymmetry(regions)
    print(f"{len(regions)} layers, area off the mirror image {missing}")
    assert {kit.LAYERS[name] for name in METALS + ["MIM", "Activ", "pSD"]} <= set(regions)
    assert all(area == 0 for area in missing.values())

    # Each instance lies on its image's mirror image
    boxes = instance_boxes(gds)
    for name, (box, _) in boxes.items():
        if name.startswith("RD"):
            image = f"RD{2 * primitive.params['dummies'] - 1 - int(name[2:])}"
        else:
            image = name.replace("P", "#").replace("N", "P").replace("#", "N")
        assert box.transformed(MIRROR) == boxes[image][0], (name, image)
    assert boxes["CP"][0].right < min(box.left for name, (box, _) in boxes.items() if name.startswith("R"))


def test_mirror_check_sees_a_longer_wire(built):
    primitive, gds, _, _ = built
    layout = read_gds(gds)
    regions = every_layer(layout, layout.cell("coupler"))
    metal2 = kit.LAYERS["Metal2"]
    bus = next(bus for bus in primitive.buses if bus.net == "MIDP1").box
    regions[metal2] = (regions[metal2] + db.Region(bus.moved(kit.um(0.01), 0))).merged()
    missing = asymmetry(regions)
    print(f"MIDP1 bus 10 nm longer: {missing[metal2]:.4f} um2 of Metal2 off the mirror image")
    assert missing[metal2] > 0


def test_ring_closed_around_every_device(built):
    primitive, gds, _, _ = built
    layout = read_gds(gds)
    top = layout.cell("coupler")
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


def test_dummies_reach_the_ring_and_units_do_not(built):
    primitive, gds, _, _ = built
    layout = read_gds(gds)
    top = layout.cell("coupler")
    ring = db.Region(primitive.ring.outer) - db.Region(primitive.ring.inner)
    metal1 = db.Region(top.begin_shapes_rec(kit.layer(layout, "Metal1"))).merged()
    tied = metal1.interacting(ring)
    for name, (box, _) in instance_boxes(gds).items():
        if not name.startswith("R"):
            continue
        ends = [db.Region(db.Box(box.left, box.bottom, box.right, box.bottom + 600)),
                db.Region(db.Box(box.left, box.top - 600, box.right, box.top))]
        reached = [not (tied & end).is_empty() for end in ends]
        print(f"{name}: pads on the ring {reached}")
        assert reached == [name.startswith("RD")] * 2, name


def test_each_strip_lands_on_its_own_bus(built):
    primitive, gds, _, _ = built
    layout = read_gds(gds)
    vias = [shape.bbox() for shape in layout.cell("coupler").each_shape(kit.layer(layout, "Via1"))]
    for bus in primitive.buses:
        landed = [via for via in vias if bus.box.contains(via.center())]
        owners = set()
        for via in landed:
            unit = next(unit for unit in primitive.row if unit.body.left <= via.center().x <= unit.body.right)
            owners.add((unit.name, unit.bottom if bus.side == "bottom" else unit.top))
        print(f"{bus.side} {bus.net}: {len(landed)} Via1 from {sorted(owners)}")
        assert owners and {net for _, net in owners} == {bus.net}, bus.net


def test_ports_labelled_once_on_metal_reachable_from_above(built):
    primitive, gds, _, _ = built
    layout = read_gds(gds)
    top = layout.cell("coupler")
    labels = {}
    for index, metal in enumerate(METALS):
        shapes = db.Region(top.begin_shapes_rec(kit.layer(layout, metal)))
        above = db.Region()
        for higher in METALS[index + 1:]:
            above += db.Region(top.begin_shapes_rec(kit.layer(layout, higher)))
        for shape in top.shapes(kit.layer(layout, metal + ".pin")).each():
            if not shape.is_text():
                continue
            point = db.Region(db.Box(shape.text.x - 1, shape.text.y - 1, shape.text.x + 1, shape.text.y + 1))
            assert shapes.interacting(point).count(), shape.text.string
            assert above.interacting(point).is_empty(), f"{shape.text.string} is covered by a higher metal"
            labels[(shape.text.string, metal)] = labels.get((shape.text.string, metal), 0) + 1
    print(f"labels: {labels}")
    expected = {(port, "Metal2"): 1 for port in ("OUTP", "OUTN", "CM", "VSS")}
    expected.update({("INP", "Metal5"): 1, ("INN", "Metal5"): 1})
    assert labels == expected


def test_input_on_the_bottom_plate_and_output_on_the_top_plate(built):
    primitive, gds, _, _ = built
    layout = read_gds(gds)
    top = layout.cell("coupler")
    boxes = instance_boxes(gds)
    metal5 = db.Region(top.begin_shapes_rec(kit.layer(layout, "Metal5"))).merged()
    topmetal = db.Region(top.begin_shapes_rec(kit.layer(layout, "TopMetal1"))).merged()
    labels = {shape.text.string: db.Region(db.Box(shape.text.x - 1, shape.text.y - 1, shape.text.x + 1,
                                                  shape.text.y + 1))
              for shape in top.shapes(kit.layer(layout, "Metal5.pin")).each() if shape.is_text()}
    for side in "PN":
        plate = metal5.interacting(labels["IN" + side])
        strap = topmetal.interacting(db.Region(boxes["C" + side][0]))
        vias = db.Region(top.shapes(kit.layer(layout, "TopVia1"))) & strap
        print(f"IN{side} plate {plate.bbox()}, top plate and strap {strap.bbox()}, {vias.count()} TopVia1")
        assert plate.count() == 1 and plate.bbox().contains(boxes["C" + side][0].center())
        assert vias.count() == 2 and (vias & plate).is_empty()


# Parameters

@pytest.mark.parametrize("changes, message", [
    ({"resistance": 397.0}, r"resistance of 397 ohm in 2 units needs rppd units 0.495 um long at 1.0 um wide, "
                            r"outside 0.5 to 1000.0 um"),
    ({"resistance": 517040.0}, r"resistance of 517040 ohm in 2 units needs rppd units 1000.005 um long"),
    ({"w": 0.495}, r"\[coupler\] w is 0.495, below 0.5"),
    ({"w": 1000.005}, r"\[coupler\] w is 1000.005, above 1000.0"),
    ({"w": 1.002}, r"\[coupler\] w 1.002 um is off the 0.005 um grid"),
    ({"units": 0}, r"units is 0, but must be at least 1"),
    ({"dummies": 0}, r"dummies is 0, but must be at least 1"),
    ({"resistance": None, "unit_l": 0.495}, r"unit_l is 0.495, below 0.5"),
    ({"resistance": None, "unit_l": 1000.005}, r"unit_l is 1000.005, above 1000.0"),
    ({"unit_l": 5.0}, r"unit_l or resistance must be given, and not both"),
    ({"resistance": None}, r"unit_l or resistance must be given, and not both"),
    ({"cap_w": 3.495}, r"cap_w is 3.495, below 3.5"),
    ({"cap_l": 75.005}, r"cap_l is 75.005, above 75.0"),
    ({"cap_w": 0.0}, r"cap_w is 0, but must be positive"),
    ({"cap_l": None}, r"capacitance or both cap_w and cap_l must be given"),
    ({"cap_w": None, "cap_l": None}, r"capacitance or both cap_w and cap_l must be given"),
    ({"capacitance": 500.0}, r"cap_w and capacitance cannot both be given"),
    ({"cap_w": None, "cap_l": None, "capacitance": 18.9}, r"capacitance of 18.9 fF needs a cap_cmim 3.495 um square, "
                                                          r"outside 3.5 to 75.0 um"),
    ({"cap_w": None, "cap_l": None, "capacitance": 8451.0}, r"capacitance of 8451 fF needs a cap_cmim 75.005 um"),
    ({"cap_w": None, "cap_l": None, "capacitance": -5.0}, r"capacitance is -5 fF, but must be positive"),
    ({"model": "sg13_lv_nmos"}, r"\[coupler\] model is not a parameter of coupler, which holds no MOS device"),
    ({"tap": 1}, r"\[coupler\] tap is not a parameter of coupler"),
    ({"w": None}, r"\[coupler\] w is missing"),
    ({"units": None}, r"\[coupler\] units is missing"),
    ({"units": "2"}, r"units must be int, not '2'"),
    ({"units": 2.0}, r"units must be int, not 2.0"),
    ({"resistance": "20k"}, r"resistance must be float, not '20k'"),
    ({"w": True}, r"w must be float, not True"),
])
def test_bad_parameter_fails_clearly(changes, message):
    with pytest.raises(DesignError, match=message) as caught:
        coupler(**changes)
    print(caught.value)


@pytest.mark.parametrize("changes", [
    {"resistance": 397.5}, {"resistance": 517039.5}, {"w": 0.5, "resistance": 2000.0}, {"units": 1},
    {"dummies": 1}, {"resistance": None, "unit_l": 0.5}, {"resistance": None, "unit_l": 1000.0},
    {"cap_w": 3.5, "cap_l": 75.0}, {"cap_w": None, "cap_l": None, "capacitance": 18.94},
    {"cap_w": None, "cap_l": None, "capacitance": 8440.0}, {"resistance": 20000},
])
def test_parameter_just_inside_limit(changes):
    primitive = coupler(**changes)
    print(f"{changes}: units {primitive.unit_length} um, {primitive.resistor_value:.0f} ohm, "
          f"capacitor {primitive.cap_size} um, {primitive.capacitor_value:.1f} fF")


def test_smallest_and_largest_draw(tmp_path):
    for name, params in (("small", SMALL), ("large", LARGE)):
        primitive = coupler(params)
        gds, _ = primitive.write(tmp_path / name, tmp_path / name, "tests")
        print(f"{name}: {len(instance_boxes(gds))} instances, ring {primitive.ring.outer}")
        assert len(instance_boxes(gds)) == 2 * params["units"] + 2 * params.get("dummies", 1) + 2


def test_design_file_errors(tmp_path):
    path = tmp_path / "garbled.toml"
    head = 'kit = "ihp-sg13g2"\n[cell.rf_coupler]\nkind = "coupler"\ncap_w = 40.0\ncap_l = 40.0\n'
    path.write_text(head + 'resistance = 20000.0\nw = 1.0\nunits = "two"\n')
    with pytest.raises(DesignError, match=r"garbled.toml: \[rf_coupler\] units must be int, not 'two'"):
        design.load(path)
    path.write_text(head + "resistance = 20000.0\nunits = 2\n")
    with pytest.raises(DesignError, match=r"garbled.toml: \[rf_coupler\] w is missing"):
        design.load(path)
    path.write_text(head + "resistance = 20000.0\nw = 1.0\nunits = 2\nbends = 1\n")
    with pytest.raises(DesignError, match=r"garbled.toml: \[rf_coupler\] bends is not a parameter of coupler"):
        design.load(path)
    path.write_text(head + "resistance = 20000.0\nw = 1.0\nunits = 2\ncap_w = 3.0\n")
    with pytest.raises(DesignError, match="not valid TOML"):
        design.load(path)
    path.write_text(head + "resistance = 20000.0\nw = 1.0\nunits = 2\n")
    assert design.load(path)["rf_coupler"].unit_length == 38.42
