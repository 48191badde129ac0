"""IF load primitive"""

import re
import shutil
import subprocess

import klayout.db as db
import pytest

from conftest import read_gds
from decks import netlist_devices
from vanquad import design, kit
from vanquad.primitives import KINDS, DesignError
from vanquad.primitives.if_load import IfLoad

# The sizes proposed for design/iq_downconverter.toml
PROPOSED = {"kind": "if_load", "resistance": 1500.0, "w": 2.0, "units": 2, "capacitance": 500.0}
PIN_LAYERS = [(8, 2), (10, 2)]
VIA1 = (19, 0)
MODELS = ("libs.tech", "ngspice", "models")


def load(**changes):
    params = dict(PROPOSED, **changes)
    return IfLoad("if_load", {key: value for key, value in params.items() if value is not None})


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("if_load")
    primitive = load()
    gds, netlist = primitive.write(folder / "gds", folder / "netlists", "tests")
    print(f"if_load drawn into {gds}")
    return primitive, gds, netlist, netlist_devices(netlist)


def test_registered():
    assert KINDS["if_load"] is IfLoad


def test_netlist_devices_counts_and_values(built):
    primitive, _, netlist, devices = built
    lines = netlist.read_text().splitlines()
    assert [line for line in lines if line.startswith(".subckt")] == [".subckt if_load OUTP OUTN VDD VSS"]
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
            assert values == {"w": "2u", "l": "5.515u", "b": "0"}, name
        else:
            assert model == "cap_cmim", name
            assert values == {"w": "18.205u", "l": "18.205u"}, name
    assert devices["CP"][0] == ("OUTP", "VSS")
    assert devices["CN"][0] == ("OUTN", "VSS")
    assert devices["RD0"][0] == devices["RD1"][0] == ("VSS", "VSS", "VSS")
    nets = {node for nodes, _, _ in devices.values() for node in nodes}
    assert nets == {"OUTP", "OUTN", "VDD", "VSS", "MIDP1", "MIDN1"}


@pytest.mark.parametrize("units", [2, 4, 6])
def test_each_side_is_one_chain_from_vdd(units):
    primitive = load(units=units, resistance=500.0 * units)
    devices = {unit.name: unit for unit in primitive.units() if not unit.dummy}
    for letter in "PN":
        chain = [devices[f"R{letter}_{step}"] for step in range(1, units + 1)]
        net = "VDD"
        for unit in chain:
            assert net in (unit.bottom, unit.top), unit.name
            net = unit.top if net == unit.bottom else unit.bottom
        print(f"{units} units: side {letter} runs VDD to {net} through {len(chain)} units")
        assert net == f"OUT{letter}"
        assert chain[0].bottom == "VDD" and chain[-1].bottom == f"OUT{letter}"


def test_hand_values():
    primitive = load()
    print(f"unit {primitive.unit_length} um, {primitive.unit_value:.1f} ohm, side {primitive.resistor_value:.1f} ohm, "
          f"capacitor {primitive.cap_size[0]} um, {primitive.capacitor_value:.2f} fF")
    assert primitive.unit_length == 5.515
    assert primitive.resistor_value == pytest.approx(1500.0, abs=1.0)
    assert primitive.cap_size == (18.205, 18.205)
    assert primitive.capacitor_value == pytest.approx(500.0, abs=0.2)
    drawn = load(resistance=None, unit_l=10.0, capacitance=None, cap_w=10.0, cap_l=20.0)
    assert drawn.unit_length == 10.0
    assert drawn.resistor_value == pytest.approx(2 * (35.0 + 2600.0 / 2.006))
    assert drawn.capacitor_value == pytest.approx(1.5 * 200 + 0.08 * 30)


def test_hand_values_match_kit_models(built, tmp_path):
    primitive, _, netlist, _ = built
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the PATH, so the kit's models cannot be tried"
    root = kit.pdk_root()
    models = root.joinpath(*MODELS)
    deck = tmp_path / "load.sp"
    deck.write_text("\n".join([
        "IF load against the kit's typical models",
        f".lib {models / 'cornerRES.lib'} res_typ",
        f".lib {models / 'cornerCAP.lib'} cap_typ",
        netlist.read_text(),
        "vdd vdd 0 1.0",
        "ip outp 0 1m",
        "in outn 0 1m",
        "vac outp2 0 0 ac 1",
        "xcap outp2 0 cap_cmim w=18.205u l=18.205u",
        "xdut outp outn vdd 0 if_load",
        ".control",
        f"pre_osdi {root / 'libs.tech' / 'ngspice' / 'osdi' / 'r3_cmc.osdi'}",
        "set num_threads=1",
        "op",
        "let r_p = 1000 * (1 - v(outp))",
        "let r_n = 1000 * (1 - v(outn))",
        "echo r_p = $&r_p",
        "echo r_n = $&r_n",
        "ac lin 1 100meg 100meg",
        "let c_fF = 1e15 * mag(i(vac)) / (2 * 3.141592653589793 * 1e8)",
        "echo c_fF = $&c_fF",
        ".endc",
        ".end",
    ]))
    result = subprocess.run([ngspice, "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=60)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    print(f"kit models: {figures}, hand {primitive.resistor_value:.1f} ohm and {primitive.capacitor_value:.2f} fF")
    assert result.returncode == 0, result.stdout + result.stderr
    for side in ("r_p", "r_n"):
        assert figures[side] == pytest.approx(primitive.resistor_value, rel=0.01)
    assert figures["c_fF"] == pytest.approx(primitive.capacitor_value, rel=0.01)


def test_each_port_labelled_once_on_metal2(built):
    primitive, gds, _, _ = built
    layout = read_gds(gds)
    top = layout.cell("if_load")
    labels = {}
    for number, datatype in PIN_LAYERS:
        metal = db.Region(top.shapes(layout.layer(number, 0)))
        for shape in top.shapes(layout.layer(number, datatype)).each():
            if shape.is_text():
                point = db.Point(shape.text.x, shape.text.y)
                assert metal.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count(), shape.text.string
                labels[(shape.text.string, number)] = labels.get((shape.text.string, number), 0) + 1
    print(f"labels: {labels}")
    assert labels == {(port, 10): 1 for port in primitive.ports}


def test_every_instance_named(built):
    _, gds, _, devices = built
    layout = read_gds(gds)
    named = {}
    for instance in layout.cell("if_load").each_inst():
        name = instance.property(kit.DEVICE_PROPERTY)
        assert name is not None, instance.cell.name
        assert name not in named, name
        named[name] = instance.cell.name
    print(f"{len(named)} named instances: {sorted(named)}")
    assert set(named) == set(devices)
    assert all(cell.startswith("rppd") for name, cell in named.items() if name.startswith("R"))
    assert all(cell.startswith("cmim") for name, cell in named.items() if name.startswith("C"))


def instance_boxes(gds):
    layout = read_gds(gds)
    top = layout.cell(layout.top_cell().name)
    return {instance.property(kit.DEVICE_PROPERTY): instance.bbox() for instance in top.each_inst()}


def centroid(boxes, prefix):
    centres = [box.center().x for name, box in boxes.items() if name.startswith(prefix)]
    return sum(centres) / len(centres), len(centres)


@pytest.mark.parametrize("units, dummies", [(2, 1), (4, 1), (6, 2)])
def test_sides_share_centroid_with_dummies_at_ends(tmp_path, units, dummies):
    primitive = load(units=units, resistance=500.0 * units, dummies=dummies)
    gds, _ = primitive.write(tmp_path, tmp_path, "tests")
    boxes = instance_boxes(gds)
    positive, count_p = centroid(boxes, "RP_")
    negative, count_n = centroid(boxes, "RN_")
    order = [name for name, _ in sorted(((name, box) for name, box in boxes.items() if name.startswith("R")),
                                        key=lambda item: item[1].left)]
    print(f"{units} units: {' '.join(order)}; RP at {positive:.1f}, RN at {negative:.1f} dbu")
    assert count_p == count_n == units
    assert abs(positive - negative) <= kit.um(kit.GRID)
    assert all(name.startswith("RD") for name in order[:dummies] + order[-dummies:])
    assert not any(name.startswith("RD") for name in order[dummies:-dummies])


def test_centroid_sees_an_offset(built):
    _, gds, _, _ = built
    boxes = instance_boxes(gds)
    boxes["RP_1"] = boxes["RP_1"].moved(kit.um(0.01), 0)
    assert abs(centroid(boxes, "RP_")[0] - centroid(boxes, "RN_")[0]) > kit.um(kit.GRID) / 2


def test_capacitors_mirrored(built):
    _, gds, _, _ = built
    boxes = instance_boxes(gds)
    positive, negative = boxes["CP"], boxes["CN"]
    print(f"CP at {positive}, CN at {negative}")
    assert positive.transformed(db.Trans(db.Trans.M90, 0, 0)) == negative
    row = [box for name, box in boxes.items() if name.startswith("R")]
    assert positive.right < min(box.left for box in row) and negative.left > max(box.right for box in row)


def test_each_strip_lands_on_its_own_bus(built):
    primitive, gds, _, _ = built
    layout = read_gds(gds)
    vias = [shape.bbox() for shape in layout.cell("if_load").each_shape(layout.layer(*VIA1))]
    for bus in primitive.buses:
        landed = [via for via in vias if bus.box.contains(via.center())]
        owners = set()
        for via in landed:
            unit = next(unit for unit in primitive.row if unit.body.left <= via.center().x <= unit.body.right)
            owners.add((unit.name, unit.bottom if bus.side == "bottom" else unit.top))
        print(f"{bus.side} {bus.net}: {len(landed)} Via1 from {sorted(owners)}")
        assert {net for _, net in owners} == {bus.net}, bus.net


def test_dummies_and_plates_reach_the_ring(built):
    primitive, gds, _, _ = built
    layout = read_gds(gds)
    top = layout.cell("if_load")
    ring = db.Region(primitive.ring.outer) - db.Region(primitive.ring.inner)
    metal1 = db.Region(top.begin_shapes_rec(layout.layer(8, 0))).merged()
    tied = metal1.interacting(ring)
    for unit in primitive.row:
        if unit.dummy:
            pads = metal1.interacting(db.Region(unit.body.enlarged(0, 500))) & db.Region(unit.body.enlarged(0, 500))
            print(f"{unit.name}: Metal1 on the ring {tied.interacting(pads).count() == 1}")
            assert tied.interacting(pads).count() == 1, unit.name
    metal5 = db.Region(top.begin_shapes_rec(layout.layer(67, 0))).merged()
    for plate in primitive.plates:
        assert not (metal5.interacting(db.Region(plate)) & db.Region(primitive.strap)).is_empty()


@pytest.mark.parametrize("changes, message", [
    ({"resistance": 198.0}, r"resistance of 198 ohm in 2 units needs rppd units 0.495 um long at 2.0 um wide, "
                            r"below 0.5 um"),
    ({"resistance": 100.0, "units": 4}, r"resistance of 100 ohm in 4 units needs rppd units"),
    ({"w": 0.495}, r"\] w is 0.495, below 0.5"),
    ({"w": 2.002}, r"\] w 2.002 um is off the 0.005 um grid"),
    ({"units": 3}, r"units is 3, but must be an even count of at least 2"),
    ({"units": 0}, r"units is 0, but must be an even count of at least 2"),
    ({"dummies": 0}, r"dummies is 0, but must be at least 1"),
    ({"capacitance": 0.0}, r"capacitance is 0 fF, but must be positive"),
    ({"capacitance": -5.0}, r"capacitance is -5 fF, but must be positive"),
    ({"capacitance": 54.0}, r"capacitance of 54 fF needs a cap_cmim 5.945 um square, outside 6.0 to 75.0 um"),
    ({"capacitance": 8460.0}, r"capacitance of 8460 fF needs a cap_cmim 75.045 um square, outside 6.0 to 75.0 um"),
    ({"capacitance": None, "cap_w": 0.0, "cap_l": 10.0}, r"cap_w is 0, but must be positive"),
    ({"capacitance": None, "cap_w": 10.0, "cap_l": 5.995}, r"cap_l is 5.995, below 6.0"),
    ({"capacitance": None, "cap_w": 75.005, "cap_l": 10.0}, r"cap_w is 75.005, above 75.0"),
    ({"capacitance": None, "cap_w": 10.0}, r"capacitance or both cap_w and cap_l must be given"),
    ({"capacitance": None}, r"capacitance or both cap_w and cap_l must be given"),
    ({"cap_w": 10.0, "cap_l": 10.0}, r"cap_w and capacitance cannot both be given"),
    ({"unit_l": 5.0}, r"unit_l or resistance must be given, and not both"),
    ({"resistance": None}, r"unit_l or resistance must be given, and not both"),
    ({"resistance": None, "unit_l": 0.495}, r"unit_l is 0.495, below 0.5"),
    ({"model": "sg13_lv_pmos"}, r"\[if_load\] model is not a parameter of if_load, which holds no MOS device"),
    ({"instances": 4}, r"instances is not a parameter of if_load"),
    ({"w": None}, r"\] w is missing"),
    ({"units": "2"}, r"units must be int, not '2'"),
    ({"capacitance": "500"}, r"capacitance must be float, not '500'"),
])
def test_bad_parameter_fails_clearly(changes, message):
    with pytest.raises(DesignError, match=message) as caught:
        load(**changes)
    print(caught.value)


@pytest.mark.parametrize("changes", [
    {"resistance": 200.0}, {"w": 0.5, "resistance": 800.0}, {"units": 2}, {"dummies": 1},
    {"capacitance": 55.0}, {"capacitance": 8449.0}, {"resistance": None, "unit_l": 0.5},
    {"capacitance": None, "cap_w": 6.0, "cap_l": 75.0},
])
def test_parameter_just_inside_limit(changes):
    primitive = load(**changes)
    print(f"{changes}: units {primitive.unit_length} um, {primitive.resistor_value:.0f} ohm, "
          f"capacitor {primitive.cap_size} um, {primitive.capacitor_value:.1f} fF")


def test_design_file_errors(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text('kit = "ihp-sg13g2"\n[cell.if_load]\nkind = "if_load"\nresistance = 1500.0\nw = 2.0\n'
                    'units = "two"\ncapacitance = 500.0\n')
    with pytest.raises(DesignError, match=r"garbled.toml: \[if_load\] units must be int, not 'two'"):
        design.load(path)
    path.write_text('kit = "ihp-sg13g2"\n[cell.if_load]\nkind = "if_load"\nresistance = 1500.0\nw = 2.0\n'
                    'units = 2\ncapacitance = 500.0\nmodel = "sg13_lv_nmos"\n')
    with pytest.raises(DesignError, match=r"garbled.toml: \[if_load\] model is not a parameter of if_load"):
        design.load(path)
    path.write_text('kit = "ihp-sg13g2"\n[cell.if_load\nkind = "if_load"\n')
    with pytest.raises(DesignError, match="not valid TOML"):
        design.load(path)
