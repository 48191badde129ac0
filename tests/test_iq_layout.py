"""I/Q down-converter layout"""

import klayout.db as db
import pytest

from conftest import DESIGN, read_gds
from test_blocks import check_pieces, labels, pieces
from vanquad import design, kit
from vanquad.blocks import iq_downconverter

PORT_METALS = {"RFP": "Metal5", "RFN": "Metal5", "LOP": "Metal5", "LON": "Metal5", "IFIP": "TopMetal2",
               "IFIN": "TopMetal2", "IFQP": "TopMetal2", "IFQN": "TopMetal2", "IBIAS": "TopMetal1",
               "VDD": "TopMetal1", "VSS": "TopMetal2"}
EDGES = {"RFP": "bottom", "RFN": "bottom", "IBIAS": "bottom", "LOP": "top", "LON": "top", "VDD": "top",
         "IFIP": "left", "IFIN": "left", "IFQP": "right", "IFQN": "right", "VSS": "left"}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("iq")
    block = design.load(DESIGN)["iq_downconverter"]
    gds, netlist = block.write(folder / "gds", folder / "netlists", "tests")
    print(f"iq_downconverter: drawn into {gds}")
    return block, gds


def test_routing_joins_the_intended_nets(drawn):
    block, gds = drawn
    nets = pieces(block, gds)
    check_pieces(nets)


def test_cells_are_mirror_images_about_the_axis(drawn):
    block, _ = drawn
    first, second = (block.placed[name].trans for name in ("I", "Q"))
    mirror = db.Trans(db.Trans.M90, 0, 0)
    print(f"I at {first}, Q at {second}")
    assert second == mirror * first
    assert block.placed["POLY"].trans.disp.x == 0
    for name in ("RFC", "LOC"):
        assert block.placed[name].trans.disp.x == 0, name


def test_lo_routes_have_one_length_and_one_layer_set(drawn):
    block, gds = drawn
    lengths = block.lo_lengths
    print(f"LO route lengths (dbu): {lengths}")
    assert sorted(lengths) == ["OUT1", "OUT2", "OUT3", "OUT4"]
    assert len(set(lengths.values())) == 1

    # Each route's lane runs in TopMetal2 and reaches its gate's column
    layout = read_gds(gds)
    lanes = db.Region(layout.cell(block.name).shapes(kit.layer(layout, "TopMetal2")))
    for out, (name, port) in {"OUT1": ("I", "LOP"), "OUT3": ("I", "LON"), "OUT2": ("Q", "LON"),
                              "OUT4": ("Q", "LOP")}.items():
        gate = block.placed[name].shapes(port)[0][1].center()
        column = db.Region(db.Box(gate.x - 1, gate.y - 100000, gate.x + 1, gate.y + 100000))
        assert not (lanes & column).is_empty(), out


def test_rf_lines_are_mirror_images(drawn):
    block, gds = drawn
    layout = read_gds(gds)
    shapes = layout.cell(block.name).shapes(kit.layer(layout, "Metal5"))
    heights = set(block.rf_y.values())
    lines = [box for box in (shape.bbox() for shape in shapes.each())
             if box.width() > 200000 and box.center().y in heights]
    print(f"RF lines: {lines}")
    assert len(lines) == 2
    for line in lines:
        assert line.left == -line.right
    for net, height in block.rf_y.items():
        assert any(line.center().y == height for line in lines), net
    assert abs(block.rf_y["RFGP"] - block.rf_y["RFGN"]) >= 4000


def test_ports_are_labelled_on_the_edge(drawn):
    block, gds = drawn
    layout = read_gds(gds)
    outline = layout.cell(block.name).bbox()
    found = {}
    for text, metal, point in labels(layout, block.name):
        found.setdefault(text, []).append((metal, point))
    print(f"outline {outline}; labels {found}")
    assert sorted(found) == sorted(block.ports)
    for net, places in found.items():
        for metal, point in places:
            assert metal == PORT_METALS[net], net
            sides = {"left": point.x - outline.left, "right": outline.right - point.x,
                     "bottom": point.y - outline.bottom, "top": outline.top - point.y}
            side = min(sides, key=sides.get)
            print(f"{net}: {metal} at {point}, {sides[side]} dbu from the {side} edge")
            assert side in EDGES[net].split("/"), net
            assert sides[side] <= iq_downconverter.PIN, net


def test_lanes_closer_than_a_pad_and_space_are_refused(monkeypatch, tmp_path):
    monkeypatch.setattr(iq_downconverter, "LANE_SPACE", 60000)
    block = design.load(DESIGN)["iq_downconverter"]
    with pytest.raises(ValueError, match="closer than"):
        block.write(tmp_path / "gds", tmp_path / "netlists", "tests")
