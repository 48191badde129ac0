"""Block framework"""

import re

import klayout.db as db
import pytest

from conftest import read_gds
from vanquad import design, kit
from vanquad.blocks import KINDS as BLOCKS, routing
from vanquad.blocks.base import Block, Instance, Role
from vanquad.blocks.bleeder_loop import BleederLoop
from vanquad.layout import via_stack
from vanquad.primitives import DesignError
from vanquad.primitives.diff_pair import DiffPair

CONDUCTORS = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1",
              "TopVia2", "TopMetal2"]


def loop_params():
    """The circuit designer's tentative sizes for the pmos steer."""
    return {
        "kind": "bleeder_loop",
        "cap_w": 36.0,
        "cap_l": 36.0,
        "sense": {"w": 8.0, "l": 0.5, "instances": 4, "fingers": 1},
        "load": {"w": 4.0, "l": 1.0, "instances": 4, "fingers": 1},
        "tail": {"w": 4.0, "l": 1.0, "instances": 4, "fingers": 1},
        "sink": {"w": 16.0, "l": 1.0, "instances": 4, "fingers": 1},
        "steer": {"w": 32.0, "l": 1.0, "instances": 4, "fingers": 1},
        "replica": {"w": 0.6, "l": 0.25, "instances": 4, "fingers": 1},
        "zero": {"w": 2.0, "units": 1, "resistance": 1000.0},
    }


@pytest.fixture(scope="module")
def loop(tmp_path_factory):
    """The bleeder loop drawn once, with its GDS and netlist."""
    folder = tmp_path_factory.mktemp("blocks")
    block = BleederLoop("bleeder_loop", loop_params(), source="test.toml")
    gds, netlist = block.write(folder / "gds", folder / "netlists", "tests")
    print(f"loop: drawn into {gds}")
    return block, gds, netlist


def wiring(gds, name):
    """Nets of a cell's metal and vias, flattened, without devices or contacts."""
    layout = read_gds(gds)
    flat = db.Layout()
    flat.dbu = layout.dbu
    cell = flat.create_cell(name)
    cell.copy_tree(layout.cell(name))
    cell.flatten(True)
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, cell, []))
    layers = {metal: netlist.make_layer(kit.layer(flat, metal), metal) for metal in CONDUCTORS}
    for lower, upper in zip(CONDUCTORS, CONDUCTORS[1:]):
        netlist.connect(layers[lower])
        netlist.connect(layers[lower], layers[upper])
    netlist.connect(layers[CONDUCTORS[-1]])
    netlist.extract_netlist()
    return netlist, layers, layout


def probe(netlist, layers, metal, point):
    net = netlist.probe_net(layers[metal], point)
    assert net is not None, f"nothing on {metal} at {point}"
    return net.cluster_id


def labels(layout, name):
    """Every label in the top cell, as text, metal and point."""
    found = []
    for layer in kit.LAYERS:
        if layer.endswith(".text"):
            for shape in layout.cell(name).shapes(kit.layer(layout, layer)).each():
                if shape.is_text():
                    found.append((shape.text.string, layer[:-len(".text")], db.Point(shape.text.x, shape.text.y)))
    return found


def subcircuits(text):
    """Subcircuit bodies of a netlist by name, each a list of element lines."""
    bodies = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            assert words[1] not in bodies, f"subcircuit {words[1]} appears twice"
            current = words[1]
            bodies[current] = [words[2:]]
        elif words[0] == ".ends":
            current = None
        else:
            assert current is not None, f"element outside a subcircuit: {line}"
            bodies[current].append(words)
    return bodies


def test_registry():
    print(f"blocks: {sorted(BLOCKS)}")
    assert BLOCKS["bleeder_loop"] is BleederLoop
    assert design.KINDS["bleeder_loop"] is BleederLoop
    assert design.KINDS["diff_pair"] is DiffPair


def test_netlist_is_hierarchical(loop):
    block, _, netlist = loop
    text = netlist.read_text()
    bodies = subcircuits(text)
    children = sorted({child.name for child in block.children.values()})
    print(f"netlist: {sorted(bodies)}")
    assert list(bodies)[0] == "bleeder_loop"
    assert sorted(bodies) == sorted(["bleeder_loop"] + children)
    assert bodies["bleeder_loop"][0] == ["OUTP", "OUTN", "VREF", "IB", "BIAS", "VDD", "VSS"]
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)

    # Check every call against its child's ports
    calls = {words[0]: words[1:] for words in bodies["bleeder_loop"][1:]}
    assert calls["XSP"] == ["X", "Y", "OUTP", "VREF", "T", "VSS", "bleeder_loop_sense"]
    assert calls["XSN"] == ["X", "Y", "OUTN", "VREF", "T", "VSS", "bleeder_loop_sense"]
    assert calls["XLD"] == ["Y", "X", "Y", "Y", "VDD", "VDD", "bleeder_loop_load"]
    assert calls["XTM"] == ["IB", "T", "IB", "IB", "VSS", "VSS", "bleeder_loop_tail"]
    assert calls["XSK"] == ["BIAS", "BIAS", "IB", "IB", "VSS", "VSS", "bleeder_loop_sink"]
    assert calls["XST"] == ["BIAS", "BIAS", "X", "X", "VDD", "VDD", "bleeder_loop_steer"]
    assert calls["XRP"] == ["BIAS", "BIAS", "BIAS", "BIAS", "VDD", "VDD", "bleeder_loop_replica"]
    assert calls["XRZ"] == ["X", "Z", "VSS", "bleeder_loop_zero"]
    assert calls["XCC"] == ["Z", "VSS", "cap_cmim", "w=36u", "l=36u"]
    for name, words in calls.items():
        if words[-1].startswith("bleeder_loop_"):
            assert len(words) - 1 == len(bodies[words[-1]][0]), name


def test_child_cells_are_prefixed(loop):
    block, gds, _ = loop
    layout = read_gds(gds)
    top = layout.cell("bleeder_loop")
    names = sorted({layout.cell(instance.cell_index).name for instance in top.each_inst()})
    print(f"children: {names}")
    assert [name for name in names if not name.startswith("bleeder_loop_")] == ["cmim"]
    assert len(names) == 8


def test_instances_carry_netlist_names(loop):
    _, gds, netlist = loop
    layout = read_gds(gds)
    named = sorted(instance.property(kit.DEVICE_PROPERTY) for instance in layout.cell("bleeder_loop").each_inst())
    calls = sorted(words[0][1:] for words in subcircuits(netlist.read_text())["bleeder_loop"][1:])
    print(f"instances: {named}")
    assert named == calls


def test_ports_labelled_once_on_metal(loop):
    block, gds, _ = loop
    netlist, layers, layout = wiring(gds, "bleeder_loop")
    found = labels(layout, "bleeder_loop")
    print(f"labels: {[(text, metal) for text, metal, _ in found]}")
    assert sorted(text for text, _, _ in found) == sorted(block.ports)
    for text, metal, point in found:
        probe(netlist, layers, metal, point)


def test_children_keep_their_rings(loop):
    block, _, _ = loop
    for name, placed in block.placed.items():
        ring = placed.ring
        inner = ring.enlarged(-kit.um(0.36), -kit.um(0.36))
        gates = db.Region()
        if hasattr(placed.primitive, "drawn"):
            bodies = [item.activ for item in placed.primitive.drawn.placed]
        else:
            bodies = [unit.body for unit in placed.primitive.row]
        for body in bodies:
            gates += db.Region(body.transformed(placed.trans))
        print(f"{name}: ring {ring}, devices {gates.bbox()}")
        assert gates.bbox().inside(inner)
        for other, neighbour in block.placed.items():
            if other != name:
                assert not ring.overlaps(neighbour.outline), f"{name}'s ring overlaps {other}"


def pieces(block, gds):
    """The wiring pieces that every net of a drawn block touches, by net.

    Each child port is probed on its first shape, each capacitor plate at its centre and
    each port at its label, so a net in one piece is joined and two nets that share a
    piece are shorted.
    """
    netlist, layers, layout = wiring(gds, block.name)
    nets = {}
    for placed in block.placed.values():
        for port, net in placed.instance.nets.items():
            metal, box = placed.shapes(port)[0]
            nets.setdefault(net, set()).add(probe(netlist, layers, metal, box.center()))
    for instance in layout.cell(block.name).each_inst():
        if instance.property(kit.DEVICE_PROPERTY) == "CC":
            middle = instance.bbox_per_layer(kit.layer(layout, "MIM")).center()
            nets["Z"].add(probe(netlist, layers, "TopMetal1", middle))
            nets["VSS"].add(probe(netlist, layers, "Metal5", middle))
    for text, metal, point in labels(layout, block.name):
        nets[text].add(probe(netlist, layers, metal, point))
    return nets


def check_pieces(nets):
    for net, clusters in sorted(nets.items()):
        print(f"net {net}: {len(clusters)} piece(s)")
        assert len(clusters) == 1, f"{net} is split"
    owners = [next(iter(clusters)) for clusters in nets.values()]
    assert len(set(owners)) == len(owners), "two nets are shorted"


def test_routing_joins_the_intended_nets(loop):
    block, gds, _ = loop
    nets = pieces(block, gds)
    assert sorted(nets) == ["BIAS", "IB", "OUTN", "OUTP", "T", "VDD", "VREF", "VSS", "X", "Y", "Z"]
    check_pieces(nets)


def test_connectivity_check_sees_a_cut(loop, tmp_path):
    block, gds, _ = loop
    layout = read_gds(gds)
    top = layout.cell("bleeder_loop")

    # Remove every Via3 of the Y track, which cuts the load's diode from the sense pairs
    track = db.Box(-kit.um(1.0), -10 ** 7, -kit.um(0.6), 10 ** 7)
    cuts = top.shapes(kit.layer(layout, "Via3"))
    doomed = [shape for shape in cuts.each() if shape.bbox().inside(track)]
    assert doomed
    for shape in doomed:
        cuts.erase(shape)
    cut = tmp_path / "cut.gds"
    layout.write(str(cut))
    netlist, layers, _ = wiring(cut, "bleeder_loop")
    load = probe(netlist, layers, "Metal2", block.placed["LD"].bus("D1").center())
    sense = probe(netlist, layers, "Metal2", block.placed["SP"].bus("D2").center())
    print(f"cut: load diode {load}, sense drain {sense}")
    assert load != sense


def asymmetry(gds, name, first="OUTP", second="OUTN"):
    """Layers on which two labelled nets are not mirror images about x = 0."""
    netlist, layers, layout = wiring(gds, name)
    points = {text: (metal, point) for text, metal, point in labels(layout, name)}
    mirror = db.Trans(db.Trans.M90, 0, 0)
    differing = []
    if points[first][1] != mirror * points[second][1]:
        differing.append("labels")
    for metal in CONDUCTORS:
        shapes = [netlist.shapes_of_net(netlist.probe_net(layers[points[net][0]], points[net][1]), layers[metal], True)
                  for net in (first, second)]
        print(f"{metal}: {first} {shapes[0].count()} shapes, {second} {shapes[1].count()}")
        if not (shapes[0].transformed(mirror) ^ shapes[1]).is_empty():
            differing.append(metal)
    return differing


def test_outp_and_outn_are_mirror_images(loop):
    block, gds, _ = loop
    assert asymmetry(gds, block.name) == []


def test_mirror_check_sees_a_longer_route(loop, tmp_path):
    block, gds, _ = loop
    layout = read_gds(gds)
    top = layout.cell(block.name)
    pin = next(point for text, _, point in labels(layout, block.name) if text == "OUTN")
    stub = next(shape.bbox() for shape in top.shapes(kit.layer(layout, "Metal3")).each() if shape.bbox().contains(pin))

    # Lengthen the OUTN stub by 0.1 um
    top.shapes(kit.layer(layout, "Metal3")).insert(stub.moved(kit.um(0.1), 0))
    longer = tmp_path / "longer.gds"
    layout.write(str(longer))
    found = asymmetry(longer, block.name)
    print(f"longer OUTN stub: differs on {found}")
    assert found == ["Metal3"]


def test_groups_are_qualified(loop):
    block, _, _ = loop
    groups = block.groups()
    print(f"groups: {[group[:2] for group in groups]}")
    assert len(groups) == 8
    assert groups[0] == [f"SP/{name}" for name in block.children["sense"].groups()[0]]
    assert groups[-1] == groups[0] + groups[1]
    assert all(name.split("/")[0] in block.placed for group in groups for name in group)


class Twins(Block):
    """Two pairs on one child cell, for the framework alone."""

    kind = "twins"
    ports = ["A", "B", "VSS"]
    roles = {"pair": Role(DiffPair, {"model": "sg13_lv_nmos"})}
    instances = [Instance("P", "pair", {"D1": "A", "D2": "B", "G1": "A", "G2": "B", "S": "VSS", "VSS": "VSS"}),
                 Instance("Q", "pair", {"D1": "B", "D2": "A", "G1": "B", "G2": "A", "S": "VSS", "VSS": "VSS"})]


class Nest(Block):
    """A block of blocks."""

    kind = "nest"
    ports = ["A", "B", "VSS"]
    roles = {"inner": Role(Twins, {}), "extra": Role(DiffPair, {"model": "sg13_lv_nmos"})}
    instances = [Instance("I", "inner", {"A": "A", "B": "B", "VSS": "VSS"}),
                 Instance("E", "extra", {"D1": "A", "D2": "B", "G1": "A", "G2": "B", "S": "VSS", "VSS": "VSS"})]


PAIR = {"w": 4.0, "l": 0.13, "instances": 4, "fingers": 1}


def test_repeated_child_written_once():
    twins = Twins("twins", {"pair": dict(PAIR)})
    text = twins.netlist("tests")
    bodies = subcircuits(text)
    print(f"twins: {sorted(bodies)}")
    assert sorted(bodies) == ["twins", "twins_pair"]
    assert text.count(".subckt twins_pair ") == 1


def test_nested_blocks():
    nest = Nest("nest", {"inner": {"pair": dict(PAIR)}, "extra": dict(PAIR)})
    bodies = subcircuits(nest.netlist("tests"))
    print(f"nest: {list(bodies)}")
    assert list(bodies) == ["nest", "nest_inner", "nest_inner_pair", "nest_extra"]
    groups = nest.groups()
    assert groups[0][0] == "I/P/A_1" and groups[2][0] == "I/P/A_1" and groups[2][-1] == "I/Q/B_4"
    assert groups[-1][0] == "E/A_1"


def test_nested_error_names_the_whole_key():
    with pytest.raises(DesignError, match=r"^n.toml: \[nest\] inner.pair.w gives a finger width"):
        Nest("nest", {"inner": {"pair": dict(PAIR, w=0.4)}, "extra": dict(PAIR)}, source="n.toml")


def test_wiring_must_cover_the_child_ports():
    class Loose(Twins):
        kind = "loose"
        instances = [Instance("P", "pair", {"D1": "A", "D2": "B", "G1": "A", "S": "VSS", "VSS": "VSS"})]

    with pytest.raises(ValueError, match="loose: XP wires"):
        Loose("loose", {"pair": dict(PAIR)})


@pytest.mark.parametrize("change, message", [
    (lambda params: params.pop("tail"), r"\[bleeder_loop\] tail is missing; give it as a \[cell.bleeder_loop.tail\] table"),
    (lambda params: params.update(tail=3), r"\[bleeder_loop\] tail must be a table of diff_pair parameters, not 3"),
    (lambda params: params["sense"].update(model="sg13_lv_pmos"),
     r"\[bleeder_loop\] sense.model is 'sg13_lv_pmos', but the bleeder_loop's sense must be 'sg13_lv_nmos'"),
    (lambda params: params["load"].update(model="sg13_lv_nmos"),
     r"\[bleeder_loop\] load.model is 'sg13_lv_nmos', but the bleeder_loop's load must be 'sg13_lv_pmos'"),
    (lambda params: params["steer"].update(kind="bleeder"), r"\[bleeder_loop\] steer.kind is set by the bleeder_loop"),
    (lambda params: params["steer"].update(model="sg13_lv_nmos"),
     r"\[bleeder_loop\] steer.model is 'sg13_lv_nmos', but the bleeder_loop's steer must be 'sg13_lv_pmos'"),
    (lambda params: params["zero"].pop("resistance"), r"\[bleeder_loop\] zero.unit_l or resistance must be given"),
    (lambda params: params["sense"].update(w=0.59), r"\[bleeder_loop\] sense.w gives a finger width of 0.1475 um, below 0.15"),
    (lambda params: params["sense"].update(width=8.0), r"\[bleeder_loop\] sense.width is not a parameter of diff_pair"),
    (lambda params: params["replica"].pop("l"), r"\[bleeder_loop\] replica.l is missing"),
    (lambda params: params["tail"].update(instances=2), r"\[bleeder_loop\] tail.instances must be an even count of at least 4"),
    (lambda params: params.update(cap_area=900.0), r"\[bleeder_loop\] cap_area is not a parameter of bleeder_loop"),
    (lambda params: params.pop("cap_l"), r"\[bleeder_loop\] cap_l is missing"),
    (lambda params: params.update(cap_w=1.135), r"\[bleeder_loop\] cap_w is 1.135, below 1.14"),
    (lambda params: params.update(cap_l=1.135), r"\[bleeder_loop\] cap_l is 1.135, below 1.14"),
    (lambda params: params.update(cap_w=1.14, cap_l=1.14),
     r"\[bleeder_loop\] cap_w and cap_l give a MIM of 1.2996 um2, outside the kit's 1.3 to 5625.0 um2"),
    (lambda params: params.update(cap_w=75.005, cap_l=75.0), r"\[bleeder_loop\] cap_w and cap_l give a MIM of 5625.375 um2"),
    (lambda params: params.update(cap_w=30.001), r"\[bleeder_loop\] cap_w 30.001 um is off the 0.005 um grid"),
    (lambda params: params.update(cap_w="30"), r"\[bleeder_loop\] cap_w must be float, not '30'"),
])
def test_bad_parameters(change, message):
    params = loop_params()
    change(params)
    with pytest.raises(DesignError, match="^test.toml: " + message):
        BleederLoop("bleeder_loop", params, source="test.toml")
    print(f"refused: {message}")


@pytest.mark.parametrize("width, length", [(1.14, 1.145), (1.145, 1.14), (75.0, 75.0)])
def test_extreme_legal_sizes_accepted(width, length):
    params = loop_params()
    params.update(cap_w=width, cap_l=length)
    params["sense"].update(w=0.6, l=0.13)
    block = BleederLoop("bleeder_loop", params)
    print(f"accepted: cap {width} um by {length} um, sense finger {block.children['sense'].finger_width} um")
    assert block.children["sense"].finger_width == 0.15


TABLES = '''kit = "ihp-sg13g2"
[cell.loop]
kind = "bleeder_loop"
cap_w = 30
cap_l = 30
[cell.loop.sense]
w = 8.0
l = 0.5
instances = 4
fingers = 1
[cell.loop.load]
w = 8.0
l = 0.5
instances = 4
fingers = 1
[cell.loop.tail]
w = 4.0
l = 1.0
instances = 4
fingers = 1
[cell.loop.sink]
w = 16.0
l = 1.0
instances = 4
fingers = 1
[cell.loop.steer]
w = 32.0
l = 1.0
instances = 4
fingers = 1
[cell.loop.zero]
w = 2.0
units = 1
resistance = 1000.0
'''


def test_design_file_with_nested_tables(tmp_path):
    path = tmp_path / "loop.toml"
    path.write_text(TABLES + '[cell.loop.replica]\nw = 1.0\nl = 0.13\ninstances = 4\nfingers = 1\n')
    cells = design.load(path)
    print(f"design: {sorted(cells)}")
    assert isinstance(cells["loop"], BleederLoop)
    assert cells["loop"].children["replica"].params["model"] == "sg13_lv_pmos"
    assert cells["loop"].params["cap_w"] == 30.0


def test_design_file_with_garbled_table(tmp_path):
    path = tmp_path / "loop.toml"
    path.write_text(TABLES.replace("cap_l = 30\n", 'cap_l = 30\nreplica = "small"\n'))
    with pytest.raises(DesignError, match=rf"^{re.escape(str(path))}: \[cell.loop\] replica names 'small', "
                                          "which is no cell of the file"):
        design.load(path)
    path.write_text(TABLES.replace("cap_l = 30\n", "cap_l = 30\nreplica = 4\n"))
    with pytest.raises(DesignError, match=rf"^{re.escape(str(path))}: \[loop\] replica must be a table"):
        design.load(path)
    path.write_text(TABLES)
    with pytest.raises(DesignError, match=rf"^{re.escape(str(path))}: \[loop\] replica is missing"):
        design.load(path)


@pytest.fixture
def scratch():
    # Keep the layout alive for as long as the test holds its cell
    target = kit.new_layout()
    yield target.create_cell("scratch")


def boxes(cell, name):
    return sorted(shape.bbox() for shape in cell.shapes(kit.layer(cell.layout(), name)).each())


def test_via_stack_to_top_metal(scratch):
    via_stack(scratch, 0, 0, "Metal3", "TopMetal1")
    sizes = {name: [(box.width(), box.height()) for box in boxes(scratch, name)]
             for name in ("Via3", "Metal4", "Via4", "Metal5", "TopVia1")}
    print(f"stack: {sizes}")
    assert sizes == {"Via3": [(190, 190)], "Metal4": [(380, 380)], "Via4": [(190, 190)],
                     "Metal5": [(620, 620)], "TopVia1": [(420, 420)]}
    assert boxes(scratch, "Metal3") == [] and boxes(scratch, "TopMetal1") == []


def test_track_refuses_stubs_too_close(scratch):
    routing.track(scratch, 0, [0, 410, 410])
    assert len(boxes(scratch, "Via3")) == 2
    with pytest.raises(ValueError, match="too close to meet one track"):
        routing.track(scratch, 1000, [0, 405])


def test_spread_keeps_clear_of_the_ends():
    bus = db.Box(0, 0, 10000, 500)
    places = routing.spread(bus, 1000, 4000)
    print(f"spread: {places}")
    assert places[0] == 1000 and places[-1] == 9000
    assert all(0 < second - first <= 4000 for first, second in zip(places, places[1:]))
    assert routing.spread(db.Box(0, 0, 2500, 500), 1000, 4000) == [1250]


def test_bridge_joins_facing_rings_only(scratch):
    ring = kit.um(0.36)
    left, right = db.Box(0, 0, 5000, 5000), db.Box(7000, 1000, 12000, 6000)
    bar = routing.bridge(scratch, right, left, ring)
    print(f"bridge: {bar}")
    assert bar.left == 5000 - ring and bar.right == 7000 + ring
    assert bar.bottom >= 1000 + ring and bar.top <= 5000 - ring
    with pytest.raises(ValueError, match="overlap"):
        routing.bridge(scratch, left, db.Box(1000, 4000, 4000, 9000), ring)
    with pytest.raises(ValueError, match="less than a bridge"):
        routing.bridge(scratch, left, db.Box(6000, 4000, 9000, 8000), ring)
