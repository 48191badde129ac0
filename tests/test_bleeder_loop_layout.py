"""Bleeder loop layout"""

import klayout.db as db
import pytest

from conftest import read_gds
from test_blocks import asymmetry, check_pieces, labels, loop_params, pieces
from vanquad import kit, rules
from vanquad.blocks.bleeder_loop import PITCH, BleederLoop, bus_box


def wide_params():
    """Fingers wide enough for the buses over the Activ, odd fingers, a narrow sink, a zero of three
    units and a small capacitor."""
    params = loop_params()
    params.update(cap_w=7.0, cap_l=5.0)
    params["sense"].update(w=48.0, l=0.13, fingers=4)
    params["load"].update(w=24.0, l=0.13, fingers=2)
    params["tail"].update(w=32.0, fingers=2)
    params["sink"].update(w=0.6, l=0.13)
    params["steer"].update(w=30.0, l=0.25, instances=6)
    params["replica"].update(w=22.5, l=0.25, instances=6, fingers=3, dummies=2, dummy_fingers=2)
    params["zero"].update(units=3, resistance=600.0)
    return params


def resized_params():
    """Sizes the loop search may move to: wider sense pairs, steer and sink, a smaller capacitor and
    2 kohm in two units."""
    params = loop_params()
    params.update(cap_w=28.0, cap_l=28.0)
    params["sense"].update(w=12.0, l=0.25)
    params["steer"].update(w=48.0, l=0.5)
    params["sink"].update(w=24.0)
    params["zero"].update(units=2)
    return params


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """The loop at the first, the wide and the resized sizes, each drawn once."""
    folder = tmp_path_factory.mktemp("loops")
    found = {}
    for name, params in (("bleeder_loop", loop_params()), ("loop_wide", wide_params()),
                         ("loop_resized", resized_params())):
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
        assert result.groups == 8
    assert rules.check(*drawn["bleeder_loop"][1:], drawn["bleeder_loop"][0].groups(), "bleeder_loop").devices == 70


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
    assert len(violations) == {"nmos": 40, "pmos": 30}[kind]


def test_wide_sizes_route_and_mirror(drawn):
    block, gds, _ = drawn["loop_wide"]
    assert block.children["sense"].drawn.over
    assert block.children["steer"].drawn.over
    assert not block.children["sink"].drawn.over
    check_pieces(pieces(block, gds))
    assert asymmetry(gds, block.name) == []


def test_resized_sizes_route_and_mirror(drawn):
    block, gds, netlist = drawn["loop_resized"]
    print(f"zero: {block.children['zero'].resistor_value:.0f} ohm, steer fingers "
          f"{block.children['steer'].finger_width} um")
    assert block.children["zero"].resistor_value == pytest.approx(2000.0, abs=1.0)
    assert "XCC Z VSS cap_cmim w=28u l=28u" in netlist.read_text()
    check_pieces(pieces(block, gds))
    assert asymmetry(gds, block.name) == []


def capacitor(layout, block):
    """The MIM of the loop's cap_cmim, in the loop's frame."""
    cap = next(instance for instance in layout.cell(block.name).each_inst()
               if instance.property(kit.DEVICE_PROPERTY) == "CC")
    return cap.bbox_per_layer(kit.layer(layout, "MIM"))


def plus_height(block):
    zero = block.placed["RZ"]
    return bus_box(zero.primitive, "PLUS").transformed(zero.trans).center().y


@pytest.mark.parametrize("offset", [-300, 300])
def test_zero_meets_the_gate_stub_level_or_a_pitch_apart(drawn, tmp_path, offset):
    block, gds, _ = drawn["bleeder_loop"]
    mim = capacitor(read_gds(gds), block)
    above = plus_height(block) - mim.top
    gate = block.placed["ST"].bus("G1").center().y

    # Size the capacitor so that the resistor on it would put PLUS 0.3 um from the steer's G1 stub
    side = (gate + offset - above - mim.bottom) / 1000
    params = loop_params()
    params.update(cap_w=side, cap_l=side)
    moved = BleederLoop("loop_moved", params, source="test.toml")
    moved_gds, _ = moved.write(tmp_path / "gds", tmp_path / "netlists", "tests")
    gap = plus_height(moved) - moved.placed["ST"].bus("G1").center().y
    print(f"cap {side} um: PLUS {gap} dbu from the G1 stub")
    assert gap == 0 or abs(gap) >= PITCH
    check_pieces(pieces(moved, moved_gds))


def test_floorplan(drawn):
    block, gds, _ = drawn["bleeder_loop"]
    placed = block.placed
    sense_p, sense_n = placed["SP"], placed["SN"]
    print(f"SP {sense_p.outline}, SN {sense_n.outline}")
    assert sense_n.outline == sense_p.outline.transformed(db.Trans(db.Trans.M90, 0, 0))
    assert sense_n.trans.is_mirror() and not sense_p.trans.is_mirror()
    for upper, lower in (("LD", "SP"), ("RP", "SN"), ("ST", "RP"), ("SP", "TM"), ("SN", "SK")):
        assert placed[upper].outline.bottom > placed[lower].outline.top, f"{upper} over {lower}"
    for left, right in (("LD", "RP"), ("SP", "SN"), ("TM", "SK")):
        assert placed[left].outline.right < 0 < placed[right].outline.left

    # The capacitor stands right of every transistor and the resistor on the capacitor, beyond BIAS
    plate = capacitor(read_gds(gds), block)
    zero = placed["RZ"].outline
    print(f"cap {plate}, zero {zero}")
    assert plate.width() == plate.height() == kit.um(36.0)
    assert all(item.outline.right < plate.left for name, item in placed.items() if name != "RZ")
    assert zero.bottom > plate.top and zero.left > block.bias


def test_ports_face_outward(drawn):
    block, gds, _ = drawn["bleeder_loop"]
    layout = read_gds(gds)
    points = {text: point for text, _, point in labels(layout, block.name)}
    placed = block.placed
    assert points["OUTP"].x < placed["SP"].ring.left
    assert points["OUTN"].x > placed["SN"].ring.right
    assert points["VREF"].x == 0
    assert points["IB"].x < placed["TM"].ring.left
    assert points["BIAS"].x > max(placed[name].ring.right for name in ("RP", "SN", "SK", "ST"))
    assert points["BIAS"].x < placed["RZ"].ring.left
