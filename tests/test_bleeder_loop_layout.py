"""Bleeder loop layout"""

import klayout.db as db
import pytest

from conftest import read_gds
from test_blocks import asymmetry, check_pieces, labels, loop_params, pieces
from vanquad import kit, rules
from vanquad.blocks.bleeder_loop import BleederLoop


def wide_params():
    """Fingers wide enough for the buses over the Activ, odd fingers and a small capacitor."""
    params = loop_params()
    params.update(cap_w=7.0, cap_l=5.0)
    params["sense"].update(w=48.0, l=0.13, fingers=4)
    params["load"].update(w=24.0, l=0.13, fingers=2)
    params["tail"].update(w=32.0, fingers=2)
    params["steer"].update(w=0.6, l=0.13)
    params["replica"].update(w=22.5, l=0.25, instances=6, fingers=3, dummies=2, dummy_fingers=2)
    return params


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """The loop at the first sizes and at the wide sizes, each drawn once."""
    folder = tmp_path_factory.mktemp("loops")
    found = {}
    for name, params in (("bleeder_loop", loop_params()), ("loop_wide", wide_params())):
        block = BleederLoop(name, params, source="test.toml")
        gds, netlist = block.write(folder / "gds", folder / "netlists", "tests")
        print(f"{name}: drawn into {gds}")
        found[name] = (block, gds, netlist)
    return found


def test_rules_pass_with_qualified_groups(drawn):
    for name, (block, gds, netlist) in drawn.items():
        result = rules.check(gds, netlist, block.groups(), name)
        print(f"{name}: {result.devices} devices, {result.groups} groups, {len(result.violations)} violations")
        assert result.violations == []
        assert result.groups == 7
    assert rules.check(*drawn["bleeder_loop"][1:], drawn["bleeder_loop"][0].groups(), "bleeder_loop").devices == 60


def test_rules_need_the_qualified_names(drawn):
    block, gds, netlist = drawn["bleeder_loop"]
    bare = block.children["sense"].groups()
    violations = rules.check_cell(gds, netlist, bare, "bleeder_loop")
    print(f"bare names: {len(violations)} violations, first {violations[0]}")
    assert any("device A_1 is missing from the layout" in str(violation) for violation in violations)


@pytest.mark.parametrize("net, kind", [("VSS", "nmos"), ("VDD", "pmos")])
def test_rings_need_their_supply_label(drawn, tmp_path, net, kind):
    block, gds, netlist = drawn["bleeder_loop"]
    layout = read_gds(gds)
    top = layout.cell(block.name)

    # Remove the supply's pin and label
    for name in ("Metal1.pin", "Metal1.text"):
        shapes = top.shapes(kit.layer(layout, name))
        for shape in list(shapes.each()):
            if shape.is_text() and shape.text.string == net:
                shapes.erase(shape)
    unlabelled = tmp_path / "unlabelled.gds"
    layout.write(str(unlabelled))
    violations = rules.check_cell(unlabelled, netlist, block.groups(), block.name)
    print(f"without {net}: {len(violations)} violations, first {violations[0]}")
    assert all(f"{kind} " in str(violation) and "wired to no port" in str(violation) for violation in violations)
    assert len(violations) == {"nmos": 40, "pmos": 20}[kind]


def test_wide_sizes_route_and_mirror(drawn):
    block, gds, _ = drawn["loop_wide"]
    assert block.children["sense"].drawn.over
    assert not block.children["steer"].drawn.over
    check_pieces(pieces(block, gds))
    assert asymmetry(gds, block.name) == []


def test_floorplan(drawn):
    block, gds, _ = drawn["bleeder_loop"]
    placed = block.placed
    sense_p, sense_n = placed["SP"], placed["SN"]
    print(f"SP {sense_p.outline}, SN {sense_n.outline}")
    assert sense_n.outline == sense_p.outline.transformed(db.Trans(db.Trans.M90, 0, 0))
    assert sense_n.trans.is_mirror() and not sense_p.trans.is_mirror()
    for upper, lower in (("LD", "SP"), ("RP", "SN"), ("SP", "TM"), ("SN", "ST")):
        assert placed[upper].outline.bottom > placed[lower].outline.top, f"{upper} over {lower}"
    for left, right in (("LD", "RP"), ("SP", "SN"), ("TM", "ST")):
        assert placed[left].outline.right < 0 < placed[right].outline.left

    # The capacitor stands right of every child
    layout = read_gds(gds)
    cap = next(instance for instance in layout.cell(block.name).each_inst()
               if instance.property(kit.DEVICE_PROPERTY) == "CC")
    plate = cap.bbox_per_layer(kit.layer(layout, "MIM"))
    print(f"cap {plate}")
    assert plate.width() == plate.height() == kit.um(30.0)
    assert all(item.outline.right < plate.left for item in placed.values())


def test_ports_face_outward(drawn):
    block, gds, _ = drawn["bleeder_loop"]
    layout = read_gds(gds)
    points = {text: point for text, _, point in labels(layout, block.name)}
    placed = block.placed
    assert points["OUTP"].x < placed["SP"].ring.left
    assert points["OUTN"].x > placed["SN"].ring.right
    assert points["VREF"].x == 0
    assert points["IB"].x < placed["TM"].ring.left
    assert points["BIAS"].x > max(placed[name].ring.right for name in ("RP", "SN", "ST"))
