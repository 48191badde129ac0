"""Gilbert cell layout"""

import re
import tomllib

import klayout.db as db
import pytest

from conftest import DESIGN, read_gds
from test_blocks import CONDUCTORS, check_pieces, labels, pieces, probe, subcircuits, wiring
from vanquad import design, kit, rules
from vanquad.blocks import KINDS as BLOCKS, routing
from vanquad.blocks.gilbert import Gilbert
from vanquad.primitives import DesignError

# Cell of the design file that sizes each role
CELLS = {"pair": "diff_pair", "quad": "switching_quad", "bleeder": "bleeder", "tail": "tail_mirror",
         "load": "if_load", "loop": "bleeder_loop"}

# Database units
STRAP_MOST = 10000      # longest drain-to-source strap between the pair and the quad
LINK_MOST = 9000        # widest bleeder drain link beside the pair, from its first cut to its last
STRAP_SLACK_MOST = 1500     # most that the SA and SB straps may differ in length
OUTPUT_SLACK_MOST = 2500    # most that the IFP and IFN runs may differ in length

CALLS = {
    "XPAIR": ["SA", "SB", "RFP", "RFN", "TAIL", "VSS", "gilbert_pair"],
    "XQUAD": ["IFP", "IFN", "LOP", "LON", "SA", "SB", "VSS", "gilbert_quad"],
    "XBLEEDER": ["SA", "SB", "BIAS", "VDD", "gilbert_bleeder"],
    "XTAIL": ["IBIAS", "TG", "TAIL", "VSS", "gilbert_tail"],
    "XLOAD": ["IFP", "IFN", "VDD", "VSS", "gilbert_load"],
    "XLOOP": ["IFP", "IFN", "VREF", "IB", "BIAS", "VDD", "VSS", "gilbert_loop"],
}


def design_params():
    """The cell at the down-converter's sizes, each role taken from its own cell in the design file."""
    cells = tomllib.loads(DESIGN.read_text())["cell"]
    params = {"kind": "gilbert"}
    for role, name in CELLS.items():
        params[role] = {key: value for key, value in cells[name].items() if key not in ("kind", "model")}
    return params


def resized_params():
    """Sizes the sizing study may move to: a wider quad, six bleeder instances, a larger tail and load."""
    params = design_params()
    params["quad"].update(w=18.0, fingers=3)
    params["bleeder"].update(w=24.0, instances=6)
    params["tail"].update(output=46)
    params["load"].update(resistance=2000.0)
    return params


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """The cell at the design's sizes and at the resized ones, each drawn once."""
    folder = tmp_path_factory.mktemp("gilbert")
    found = {}
    for name, params in (("gilbert", design_params()), ("gilbert_resized", resized_params())):
        block = Gilbert(name, params, source="test.toml")
        gds, netlist = block.write(folder / "gds", folder / "netlists", "tests")
        print(f"{name}: drawn into {gds}")
        found[name] = (block, gds, netlist)
    return found


def test_registry():
    print(f"blocks: {sorted(BLOCKS)}")
    assert BLOCKS["gilbert"] is Gilbert
    assert design.KINDS["gilbert"] is Gilbert


# Netlist

def test_netlist_connections(drawn):
    block, _, netlist = drawn["gilbert"]
    text = netlist.read_text()
    bodies = subcircuits(text)
    print(f"netlist: {list(bodies)}")
    assert list(bodies)[0] == "gilbert"
    assert bodies["gilbert"][0] == ["RFP", "RFN", "LOP", "LON", "IFP", "IFN", "IBIAS", "TG", "VREF", "IB", "VDD",
                                    "VSS"]
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)

    # Check every call against the table and against its child's ports
    calls = {words[0]: words[1:] for words in bodies["gilbert"][1:]}
    assert calls == CALLS
    for name, words in calls.items():
        assert len(words) - 1 == len(bodies[words[-1]][0]), name
    inner = [f"gilbert_loop_{role}" for role in ("sense", "load", "tail", "sink", "steer", "replica", "zero")]
    assert {words[-1] for words in bodies["gilbert_loop"][1:] if words[0] != "XCC"} == set(inner)
    assert sorted(bodies) == sorted(["gilbert", *(f"gilbert_{role}" for role in CELLS), *inner])


def test_child_cells_are_prefixed(drawn):
    block, gds, netlist = drawn["gilbert"]
    layout = read_gds(gds)
    top = layout.cell("gilbert")
    children = sorted({layout.cell(instance.cell_index).name for instance in top.each_inst()})
    named = sorted(instance.property(kit.DEVICE_PROPERTY) for instance in top.each_inst())
    print(f"children: {children}, instances: {named}")
    assert children == sorted(f"gilbert_{role}" for role in CELLS)
    assert named == sorted(name[1:] for name in CALLS)
    grandchildren = {cell.name for cell in layout.each_cell() if cell.name.startswith("gilbert_loop_")}
    assert len(grandchildren) == 7


# Ports and connections

def covering(layout, name, metal, point):
    """Higher conductor layers of the cell that overlap the pin under a label."""
    top = layout.cell(name)
    pins = [shape.bbox() for shape in top.shapes(kit.layer(layout, metal + ".pin")).each()
            if shape.is_box() and shape.bbox().contains(point)]
    assert len(pins) == 1, f"{len(pins)} pin shapes under the label at {point}"
    higher = CONDUCTORS[CONDUCTORS.index(metal) + 1:]
    return [layer for layer in higher
            if not db.Region(top.begin_shapes_rec(kit.layer(layout, layer))).overlapping(db.Region(pins[0])).is_empty()]


def test_ports_labelled_once_and_reachable_from_above(drawn):
    for name, (block, gds, _) in drawn.items():
        netlist, layers, layout = wiring(gds, name)
        found = labels(layout, name)
        print(f"{name}: labels {[(text, metal) for text, metal, _ in found]}")
        assert sorted(text for text, _, _ in found) == sorted(block.ports)
        for text, metal, point in found:
            probe(netlist, layers, metal, point)
            assert covering(layout, name, metal, point) == [], text


def test_reach_check_sees_a_covered_pin(drawn):
    block, gds, _ = drawn["gilbert"]
    layout = read_gds(gds)
    _, metal, point = next(item for item in labels(layout, block.name) if item[0] == "RFP")
    layout.cell(block.name).shapes(kit.layer(layout, "Metal5")).insert(db.Box(point, point).enlarged(1000, 1000))
    found = covering(layout, block.name, metal, point)
    print(f"RFP under Metal5: covered on {found}")
    assert found == ["Metal5"]


def test_routing_joins_the_intended_nets(drawn):
    for name, (block, gds, _) in drawn.items():
        print(f"{name}:")
        nets = pieces(block, gds)
        assert sorted(nets) == sorted(["BIAS", "IB", "IBIAS", "IFN", "IFP", "LON", "LOP", "RFN", "RFP", "SA", "SB",
                                       "TAIL", "TG", "VDD", "VREF", "VSS"])
        check_pieces(nets)


def test_rules_pass(drawn):
    for name, (block, gds, netlist) in drawn.items():
        result = rules.check(gds, netlist, block.groups(), name)
        print(f"{name}: {result.devices} devices, {result.groups} groups, {len(result.violations)} violations")
        assert result.violations == []
        assert result.groups == 15
        assert any(group[0].startswith("LOOP/SP/") for group in block.groups())


# Floorplan

def routes(block, gds):
    """The block's own conductor shapes on each matched net, as boxes by layer.

    Each net is found from its label, or for SA, SB and TAIL from the pair's buses, and only
    the shapes the block draws itself are kept, so the children's buses drop out.
    """
    netlist, layers, layout = wiring(gds, block.name)
    top = layout.cell(block.name)
    points = {text: (metal, point) for text, metal, point in labels(layout, block.name)}
    for net, port in (("SA", "D1"), ("SB", "D2"), ("TAIL", "S")):
        points[net] = ("Metal2", block.placed["PAIR"].bus(port).center())
    found = {}
    for net, (metal, point) in points.items():
        cluster = netlist.probe_net(layers[metal], point)
        found[net] = {}
        for layer in CONDUCTORS:
            own = db.Region(top.shapes(kit.layer(layout, layer)))
            shapes = netlist.shapes_of_net(cluster, layers[layer], True) & own
            found[net][layer] = [polygon.bbox() for polygon in shapes.each_merged()]
    return found


def mismatch(first, second, slack, mirror="x", axis=0):
    """How the second net's shapes fail to be the mirror image of the first's, layer by layer.

    Mirrored about x = axis, shapes must take the same places across and may differ in height
    by the slack, because the children stack a pair's buses at different heights. Mirrored
    about y = axis they must be exact.
    """
    problems = []
    for layer in CONDUCTORS:
        if mirror == "x":
            ours = sorted((2 * axis - box.right, 2 * axis - box.left, box.height()) for box in first[layer])
            theirs = sorted((box.left, box.right, box.height()) for box in second[layer])
        else:
            ours = sorted((box.left, box.right, 2 * axis - box.top, 2 * axis - box.bottom) for box in first[layer])
            theirs = sorted((box.left, box.right, box.bottom, box.top) for box in second[layer])
        if len(ours) != len(theirs):
            problems.append(f"{layer}: {len(ours)} shapes against {len(theirs)}")
            continue
        for mine, other in zip(ours, theirs):
            if mine[:2] != other[:2] or mirror == "y" and mine != other:
                problems.append(f"{layer}: {mine} against {other}")
            elif mirror == "x" and abs(mine[2] - other[2]) > slack:
                problems.append(f"{layer}: heights {mine[2]} and {other[2]} differ by more than {slack}")
    return problems


def split(block, shapes):
    """The strap shapes between the pair and the quad, and the bleeder drain link shapes, which
    reach no further right than the link's landing on the pair's drain bus."""
    edge = block.links["D1"]["landing"].right
    straps, links = {}, {}
    for layer, boxes in shapes.items():
        links[layer] = [box for box in boxes if box.right <= edge]
        straps[layer] = [box for box in boxes if box not in links[layer]]
    return straps, links


def slack(block):
    """How much the vertical runs of SA and SB, and of IFP and IFN, may differ in length.

    The straps differ by the quad's SA-to-SB pitch less the pair's D1-to-D2 pitch, and the IF
    runs by the larger of the quad's and the IF load's OUTP-to-OUTN pitches.
    """
    pair, quad = block.placed["PAIR"], block.placed["QUAD"]
    pitch = {port: quad.bus(port).center().y for port in ("SA", "SB", "OUTP", "OUTN")}
    pitch.update({port: pair.bus(port).center().y for port in ("D1", "D2")})
    load = {bus.net: bus.box.center().y for bus in block.placed["LOAD"].primitive.buses}
    strap = abs((pitch["SB"] - pitch["SA"]) - (pitch["D2"] - pitch["D1"]))
    output = max(abs(pitch["OUTN"] - pitch["OUTP"]), abs(load["OUTP"] - load["OUTN"]))
    return strap, output


def test_quad_over_pair_with_short_straps(drawn):
    for name, (block, gds, _) in drawn.items():
        pair, quad, bleeder = (block.placed[instance] for instance in ("PAIR", "QUAD", "BLEEDER"))
        print(f"{name}: pair {pair.outline}, quad {quad.outline}, bleeder {bleeder.outline}")
        assert quad.outline.bottom > pair.outline.top
        assert quad.ring.bottom - pair.ring.top < kit.um(1.0)
        assert quad.outline.center().x == pair.outline.center().x == 0
        assert bleeder.outline.right < pair.outline.left and bleeder.outline.top > pair.bus("D2").top
        assert bleeder.outline.bottom < pair.bus("D1").bottom

        found = routes(block, gds)
        for net in ("SA", "SB"):
            straps, links = split(block, found[net])
            lengths = [box.height() for box in straps["Metal3"]]
            widths = [box.width() for box in links["Metal3"]]
            print(f"  {net}: straps {lengths} dbu at {[box.center().x for box in straps['Metal3']]}, "
                  f"link {widths} dbu wide")
            assert lengths and all(length <= STRAP_MOST for length in lengths)
            assert len(widths) == 1 and widths[0] <= LINK_MOST


def test_matched_nets_are_mirror_images(drawn):
    for name, (block, gds, _) in drawn.items():
        found = routes(block, gds)
        strap, output = slack(block)
        print(f"{name}: runs may differ by {strap} dbu on SA and SB, {output} dbu on IFP and IFN")
        assert strap <= STRAP_SLACK_MOST and output <= OUTPUT_SLACK_MOST
        for first, second, allowed in (("RFP", "RFN", 0), ("LOP", "LON", 0), ("IFP", "IFN", output)):
            problems = mismatch(found[first], found[second], allowed)
            print(f"{name}: {first}/{second}: {problems or 'mirror images'}")
            assert problems == []

        # The straps mirror about the axis, the bleeder drain links about the pair's source bus
        source = block.placed["PAIR"].bus("S").center().y
        straps = [split(block, found[net]) for net in ("SA", "SB")]
        problems = mismatch(straps[0][0], straps[1][0], strap)
        problems += mismatch(straps[0][1], straps[1][1], 0, mirror="y", axis=source)
        print(f"{name}: SA/SB: {problems or 'mirror images'}")
        assert problems == []


def test_mirror_check_sees_a_moved_strap(drawn, tmp_path):
    block, gds, _ = drawn["gilbert"]
    layout = read_gds(gds)
    top = layout.cell(block.name)
    metal = top.shapes(kit.layer(layout, "Metal3"))
    places = block.strap_places["SB"]
    strap = next(shape for shape in metal.each() if shape.bbox().center().x == places[0]
                 and shape.bbox().height() > kit.um(2.0))

    # Widen one SB strap by 10 nm
    metal.insert(strap.bbox().enlarged(10, 0))
    moved = tmp_path / "moved.gds"
    layout.write(str(moved))
    found = routes(block, moved)
    inner = [split(block, found[net])[0] for net in ("SA", "SB")]
    problems = mismatch(inner[0], inner[1], slack(block)[0])
    print(f"wider SB strap: {problems}")
    assert problems and all(problem.startswith("Metal3") for problem in problems)


def test_mirror_check_sees_a_longer_run():
    first = {layer: [] for layer in CONDUCTORS}
    second = {layer: [] for layer in CONDUCTORS}
    first["Metal4"] = [db.Box(-5000, 0, -4000, 9000)]
    second["Metal4"] = [db.Box(4000, 0, 5000, 11400)]
    assert mismatch(first, second, 2400) == []
    second["Metal4"] = [db.Box(4000, 0, 5000, 11405)]
    found = mismatch(first, second, 2400)
    print(f"longer run: {found}")
    assert found == ["Metal4: heights 9000 and 11405 differ by more than 2400"]
    assert mismatch(second, first, 2400) == ["Metal4: heights 11405 and 9000 differ by more than 2400"]
    second["Metal4"] = [db.Box(4005, 0, 5005, 9000)]
    assert mismatch(first, second, 2400) == ["Metal4: (4000, 5000, 9000) against (4005, 5005, 9000)"]


def test_nested_child_in_the_block_frame(drawn):
    block, _, _ = drawn["gilbert"]
    loop = block.placed["LOOP"]
    inner = loop.nested("LD")
    print(f"loop at {loop.trans}, its LD ring {inner.ring}")
    assert inner.ring == loop.primitive.placed["LD"].ring.transformed(loop.trans)
    with pytest.raises(ValueError, match="gilbert_loop places no instance XX"):
        loop.nested("XX")
    with pytest.raises(ValueError, match="gilbert_pair places no instance LD"):
        block.placed["PAIR"].nested("LD")


# Wide routes

# Least cuts at each change of layer on the routes that carry the bias currents
LEAST_CUTS = {
    "TAIL": {"Via2": 20, "Via3": 20, "Via4": 20, "TopVia1": 20},
    "VDD": {"Via1": 10, "Via2": 100, "Via3": 50},
    "VSS": {"Via1": 10, "Via2": 10, "Via3": 100},
    "SA": {"Via2": 16},
    "SB": {"Via2": 16},
}


def cut_counts(block, gds):
    """The block's own cuts on each route that carries a bias current, by net and layer."""
    found = routes(block, gds)
    return {net: {layer: len(found[net][layer]) for layer in least} for net, least in LEAST_CUTS.items()}


def test_bias_currents_run_through_arrays_of_cuts(drawn):
    for name, (block, gds, _) in drawn.items():
        counts = cut_counts(block, gds)
        for net, least in LEAST_CUTS.items():
            print(f"{name}: {net} cuts {counts[net]}")
            assert all(counts[net][layer] >= least[layer] for layer in least), net
        assert counts["SA"] == counts["SB"]


def test_cut_count_sees_a_lone_cut(drawn, tmp_path):
    block, gds, _ = drawn["gilbert"]
    layout = read_gds(gds)
    source = block.placed["PAIR"].bus("S")

    # Keep one Via2 on the pair's source bus
    cuts = layout.cell(block.name).shapes(kit.layer(layout, "Via2"))
    doomed = [shape for shape in cuts.each() if shape.bbox().inside(source)][1:]
    for shape in doomed:
        cuts.erase(shape)
    thinned = tmp_path / "thinned.gds"
    layout.write(str(thinned))
    counts = cut_counts(block, thinned)
    print(f"one Via2 left on TAIL: {counts['TAIL']}")
    assert counts["TAIL"]["Via2"] == 1


def test_out_plate_contacts_stand_in_groups(drawn):
    block, gds, _ = drawn["gilbert"]
    out = block.tail_out(block.placed["TAIL"])
    layout = read_gds(gds)
    top = layout.cell(block.name)
    centres = sorted(shape.bbox().center().x for shape in top.shapes(kit.layer(layout, "Via3")).each()
                     if shape.bbox().center().y == out.center().y)
    gaps = [second - first - 190 for first, second in zip(centres, centres[1:])]
    print(f"OUT strap: {len(centres)} Via3 from {centres[0]} to {centres[-1]}, gaps {sorted(set(gaps))}")

    # Gaps of 220 nm join cuts into one contact in Magic's extraction, wider ones keep them apart
    assert set(gaps) <= {220, 290} and 290 in gaps
    assert centres[0] - out.left < kit.um(1.0) and out.right - centres[-1] < kit.um(1.0)
    assert max(second - first for first, second in zip(centres, centres[1:])) < kit.um(0.5)


def own_shapes(block, gds, net, port, layer):
    """The shapes a block draws itself on one layer of the net on a Metal2 bus of the pair."""
    netlist, layers, layout = wiring(gds, block.name)
    cluster = netlist.probe_net(layers["Metal2"], block.placed["PAIR"].bus(port).center())
    own = db.Region(layout.cell(block.name).shapes(kit.layer(layout, layer)))
    return netlist.shapes_of_net(cluster, layers[layer], True) & own


def foreign_over_drains(block, gds):
    """Metal3 to Metal5 that the block draws over the pair's and the bleeder's drain buses, on any
    net but SA and SB."""
    pair, bleeder = block.placed["PAIR"], block.placed["BLEEDER"]
    drains = db.Region()
    for box in (pair.bus("D1"), pair.bus("D2"), bleeder.bus("OUTA"), bleeder.bus("OUTB")):
        drains.insert(box)
    layout = read_gds(gds)
    found = db.Region()
    for layer in ("Metal3", "Metal4", "Metal5"):
        own = db.Region(layout.cell(block.name).shapes(kit.layer(layout, layer)))
        ours = own_shapes(block, gds, "SA", "D1", layer) + own_shapes(block, gds, "SB", "D2", layer)
        found += (own - ours) & drains
    return found


def test_wide_routes_keep_off_the_drains(drawn):
    for name, (block, gds, _) in drawn.items():
        over = foreign_over_drains(block, gds)
        assert over.is_empty(), f"{name}: other nets over the drains at {over.bbox()}"

        # TAIL's TopMetal1 covers both pair drains alike
        pair = block.placed["PAIR"]
        top = own_shapes(block, gds, "TAIL", "S", "TopMetal1")
        covered = [(top & db.Region(pair.bus(port))).area() for port in ("D1", "D2")]
        print(f"{name}: nothing else over the drains; TAIL TopMetal1 over D1 and D2: {covered} dbu2")
        assert covered[0] == covered[1] > 0


def test_drain_check_sees_a_plate_over_a_drain(drawn, tmp_path):
    block, gds, _ = drawn["gilbert"]
    layout = read_gds(gds)
    outa = block.placed["BLEEDER"].bus("OUTA")
    layout.cell(block.name).shapes(kit.layer(layout, "Metal4")).insert(outa.enlarged(0, 100))
    covered = tmp_path / "covered.gds"
    layout.write(str(covered))
    over = foreign_over_drains(block, covered)
    print(f"Metal4 over OUTA: {over.bbox()}")
    assert over.bbox() == outa


def test_supplies_enter_where_their_current_is_drawn(drawn):
    block, gds, _ = drawn["gilbert"]
    layout = read_gds(gds)
    pins = {text: (metal, point) for text, metal, point in labels(layout, block.name)}
    bleeder = block.placed["BLEEDER"].outline
    sheet = block.tail_sheet(layout.cell(block.name), block.placed["TAIL"])
    print(f"VDD at {pins['VDD']}, bleeder {bleeder}; VSS at {pins['VSS']}, tail mirror plane {sheet}")
    assert bleeder.bottom < pins["VDD"][1].y < bleeder.top and pins["VDD"][1].x < bleeder.left
    assert sheet.contains(pins["VSS"][1]) and pins["VSS"][0] == "Metal4"


# Cut arrays

def cut_boxes(cell, name):
    return sorted(shape.bbox() for shape in cell.shapes(kit.layer(cell.layout(), name)).each())


@pytest.fixture
def scratch():
    # Keep the layout alive for as long as the test holds its cell
    target = kit.new_layout()
    yield target.create_cell("scratch")


def spaces(values, size):
    ordered = sorted(set(values))
    return {second - first - size for first, second in zip(ordered, ordered[1:])}


def test_cuts_keep_enclosure_and_array_space(scratch):
    area = db.Box(0, 0, 3000, 2000)
    count = routing.cuts(scratch, "Via3", area)
    found = cut_boxes(scratch, "Via3")
    print(f"array: {count} cuts, x spaces {spaces([box.left for box in found], 190)}, "
          f"y spaces {spaces([box.bottom for box in found], 190)}")
    assert count == len(found) == 28
    assert all(box.inside(area.enlarged(-50, -50)) and box.width() == box.height() == 190 for box in found)
    assert all(box.left % 5 == 0 and box.bottom % 5 == 0 for box in found)
    assert spaces([box.left for box in found], 190) == {220}
    assert spaces([box.bottom for box in found], 190) == {290}


def test_cuts_along_a_bus(scratch):
    assert routing.cuts(scratch, "Via2", db.Box(0, 0, 2000, 290)) == 5
    found = cut_boxes(scratch, "Via2")
    assert {box.center().y for box in found} == {145}
    assert spaces([box.left for box in found], 190) == {220}
    assert routing.cuts(scratch, "Via2", db.Box(0, 0, 280, 280)) == 0
    upright = routing.cuts(scratch, "Via1", db.Box(0, 0, 290, 2000))
    print(f"along a bus: 5 cuts, upright {upright}")
    assert upright == 5 and {box.center().x for box in cut_boxes(scratch, "Via1")} == {145}


def test_cuts_in_groups(scratch):
    count = routing.cuts(scratch, "Via2", db.Box(0, 0, 5000, 290), group=2)
    found = cut_boxes(scratch, "Via2")
    gaps = [second.left - first.right for first, second in zip(found, found[1:])]
    print(f"groups: {count} cuts, gaps {gaps}")
    assert count == 10
    assert gaps == [220, 290] * 4 + [220]


def test_top_via_keeps_the_top_metal_enclosure(scratch):
    area = db.Box(0, 0, 3000, 1640)
    assert routing.cuts(scratch, "TopVia1", area) == 3
    found = cut_boxes(scratch, "TopVia1")
    assert all(box.inside(area.enlarged(-420, -420)) and box.width() == 420 for box in found)
    assert spaces([box.left for box in found], 420) == {420}
    bar = db.Box(0, 0, 3000, 620)
    narrow = scratch.layout().create_cell("narrow")
    assert routing.cuts(narrow, "TopVia1", bar, group=1, enclosure=100) == 3
    found = cut_boxes(narrow, "TopVia1")
    print(f"TopVia1 on a Metal5 bar: {found}")
    assert all(box.inside(bar.enlarged(-100, -100)) for box in found)
    assert min(spaces([box.left for box in found], 420)) > 420


def test_stack_fills_every_layer(scratch):
    area = db.Box(0, 0, 1000, 2780)
    least = routing.stack(scratch, area, "Metal1", "Metal4")
    counts = {name: len(cut_boxes(scratch, name)) for name in ("Via1", "Via2", "Via3")}
    print(f"stack: {counts}")
    assert least == 14 and counts == {"Via1": 14, "Via2": 14, "Via3": 14}
    assert cut_boxes(scratch, "Metal2") == [area] and cut_boxes(scratch, "Metal3") == [area]
    assert cut_boxes(scratch, "Metal1") == [] and cut_boxes(scratch, "Metal4") == []
    with pytest.raises(ValueError, match="holds no cut"):
        routing.stack(scratch, db.Box(0, 0, 250, 250), "Metal2", "Metal3")
    with pytest.raises(ValueError, match="must climb"):
        routing.stack(scratch, area, "Metal3", "Metal2")


def test_plate_joins_neighbours_only(scratch):
    area = db.Box(0, 0, 2000, 2000)
    routing.plate(scratch, ["Metal4", "Metal5"], area)
    assert len(cut_boxes(scratch, "Via4")) == 20
    with pytest.raises(ValueError, match="not neighbours"):
        routing.plate(scratch, ["Metal3", "Metal5"], area)


# Parameters

@pytest.mark.parametrize("change, message", [
    (lambda params: params.pop("tail"), r"tail is missing; give it as a \[cell.gilbert.tail\] table"),
    (lambda params: params.update(quad=3), r"quad must be a table of switching_quad parameters, not 3"),
    (lambda params: params["pair"].update(model="sg13_lv_pmos"),
     r"pair.model is 'sg13_lv_pmos', but the gilbert's pair must be 'sg13_lv_nmos'"),
    (lambda params: params["bleeder"].update(model="sg13_lv_nmos"),
     r"bleeder.model is 'sg13_lv_nmos', but the gilbert's bleeder must be 'sg13_lv_pmos'"),
    (lambda params: params["load"].update(model="sg13_lv_nmos"), r"load.model is not a parameter of if_load"),
    (lambda params: params["loop"]["sense"].update(w=0.59), r"loop.sense.w gives a finger width of 0.1475 um"),
    (lambda params: params["loop"].pop("cap_w"), r"loop.cap_w is missing"),
    (lambda params: params["quad"].update(instances=3), r"quad.instances must be an even count of at least 2"),
    (lambda params: params.update(straps=2), r"straps is not a parameter of gilbert"),
])
def test_bad_parameters(change, message):
    params = design_params()
    change(params)
    with pytest.raises(DesignError, match=r"^test.toml: \[gilbert\] " + message):
        Gilbert("gilbert", params, source="test.toml")
    print(f"refused: {message}")


def test_design_file_with_nested_tables(tmp_path):
    lines = ['kit = "ihp-sg13g2"', "", "[cell.mixer]", 'kind = "gilbert"']
    params = design_params()
    for role in CELLS:
        lines += ["", f"[cell.mixer.{role}]"]
        lines += [f"{key} = {value!r}" for key, value in params[role].items() if not isinstance(value, dict)]
        for inner, table in ((key, value) for key, value in params[role].items() if isinstance(value, dict)):
            lines += ["", f"[cell.mixer.{role}.{inner}]"] + [f"{key} = {value!r}" for key, value in table.items()]
    path = tmp_path / "mixer.toml"
    path.write_text("\n".join(lines) + "\n")
    cells = design.load(path)
    print(f"design: {sorted(cells)}")
    assert isinstance(cells["mixer"], Gilbert)
    assert cells["mixer"].children["loop"].children["replica"].params["model"] == "sg13_lv_pmos"
    assert cells["mixer"].children["bleeder"].params["model"] == "sg13_lv_pmos"
