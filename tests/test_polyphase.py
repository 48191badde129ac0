"""RC-CR polyphase primitive, bench and hand check"""

import cmath
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import pytest

from conftest import ROOT, read_gds
from decks import assemble, corner, netlist_devices, run_deck
from vanquad import design, iq, kit
from vanquad.primitives import KINDS, DesignError
from vanquad.primitives.polyphase import PHASES, Polyphase

BENCHES = ROOT / "benches"
BENCH = BENCHES / "polyphase.sp"
POST = BENCHES / "polyphase_irr.py"
DESIGN = ROOT / "design" / "iq_downconverter.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")

sys.path.insert(0, str(BENCHES))
import polyphase_irr  # noqa: E402

# The sizes proposed for design/iq_downconverter.toml and design/variants.toml
PROPOSED = [{"resistance": 300.0, "w": 2.0, "units": 2, "capacitance": 108.2},
            {"resistance": 500.0, "w": 2.0, "units": 2, "capacitance": 48.62}]
ONE_STAGE = [{"resistance": 400.0, "w": 1.0, "units": 1, "capacitance": 71.0}]
THREE_STAGES = [{"resistance": 250.0, "w": 3.0, "units": 3, "cap_w": 9.0, "cap_l": 7.0},
                {"resistance": 400.0, "w": 1.0, "units": 1, "capacitance": 71.0},
                {"resistance": 600.0, "w": 2.0, "units": 2, "cap_w": 3.5, "cap_l": 3.5}]

# Stretch limits proposed for signoff/iq_downconverter.toml
LEAST_GATE_VPD = 0.4
MOST_PHASE_ERROR_DEG = 0.8
MOST_GAIN_ERROR_DB = 0.1

# Layers that carry a drawing, as against pins, labels and markers
DRAWN = [name for name in kit.LAYERS if "." not in name]
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


def polyphase(stages=PROPOSED, name="polyphase", **changes):
    params = {"kind": "polyphase", "stage": [dict(stage) for stage in stages]}
    params.update(changes)
    return Polyphase(name, params)


def changed(index, **changes):
    """The proposed stages with one stage's keys changed, and a key dropped where its value is None."""
    stages = [dict(stage) for stage in PROPOSED]
    stages[index].update(changes)
    stages[index] = {key: value for key, value in stages[index].items() if value is not None}
    return stages


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("polyphase")
    primitive = polyphase()
    gds, netlist = primitive.write(folder / "gds", folder / "netlists", "tests")
    print(f"polyphase drawn into {gds}")
    return primitive, gds, netlist, netlist_devices(netlist)


# Netlist

def test_registered():
    assert KINDS["polyphase"] is Polyphase


def test_netlist_devices_counts_nets_and_values(built):
    primitive, _, netlist, devices = built
    lines = netlist.read_text().splitlines()
    assert [line for line in lines if line.startswith(".subckt")] == [
        ".subckt polyphase IN1 IN2 IN3 IN4 OUT1 OUT2 OUT3 OUT4 VSS"]
    assert not any(" m=" in line for line in lines)

    resistors = {name: device for name, device in devices.items() if name.startswith("R")}
    capacitors = {name: device for name, device in devices.items() if name.startswith("C")}
    print(f"{len(resistors)} rppd units and {len(capacitors)} cap_cmim")
    assert len(resistors) == 16 and len(capacitors) == 8 and len(devices) == 24

    sizes = {1: ("4.36u", "8.44u"), 2: ("7.445u", "5.64u")}
    nets = {1: ("IN{}", "N1_{}"), 2: ("N1_{}", "OUT{}")}
    for stage in (1, 2):
        length, side = sizes[stage]
        before, after = nets[stage]
        for phase in range(1, 5):
            following = phase % 4 + 1
            for unit in (1, 2):
                nodes, model, values = resistors[f"R{stage}_{phase}_{unit}"]
                assert model == "rppd" and values == {"w": "2u", "l": length, "b": "0"}
                assert nodes == (before.format(phase), after.format(phase), "VSS")
            nodes, model, values = capacitors[f"C{stage}_{phase}"]
            assert model == "cap_cmim" and values == {"w": side, "l": side}
            assert nodes == (after.format(phase), before.format(following)), "top plate on the output"
    found = {node for nodes, _, _ in devices.values() for node in nodes}
    assert found == set(primitive.ports) | {f"N1_{phase}" for phase in range(1, 5)}


@pytest.mark.parametrize("stages, resistors, capacitors", [(ONE_STAGE, 4, 4), (THREE_STAGES, 24, 12)])
def test_netlist_of_other_stage_counts(stages, resistors, capacitors):
    devices = polyphase(stages).subcircuit().devices
    names = [device.name for device in devices]
    print(f"{len(stages)} stages: {len(names)} devices")
    assert sum(name.startswith("R") for name in names) == resistors
    assert sum(name.startswith("C") for name in names) == capacitors
    outputs = {node for device in devices for node in device.nodes if node.startswith("OUT")}
    assert outputs == {f"OUT{phase}" for phase in range(1, 5)}
    last = [device for device in devices if device.name.startswith(f"C{len(stages)}_")]
    assert [device.nodes[0] for device in last] == ["OUT1", "OUT2", "OUT3", "OUT4"]


def test_hand_values():
    first, second = polyphase().stages
    print(f"stage 1: {first.unit_length} um units, {first.resistor_value:.2f} ohm, {first.cap_size[0]} um, "
          f"{first.capacitor_value:.2f} fF; stage 2: {second.unit_length} um units, {second.resistor_value:.2f} ohm, "
          f"{second.cap_size[0]} um, {second.capacitor_value:.2f} fF")
    assert (first.unit_length, second.unit_length) == (4.36, 7.445)
    assert first.resistor_value == pytest.approx(300.0, abs=0.5)
    assert second.resistor_value == pytest.approx(500.0, abs=0.5)
    assert (first.cap_size, second.cap_size) == ((8.44, 8.44), (5.64, 5.64))
    assert first.capacitor_value == pytest.approx(108.2, abs=0.1)
    assert second.capacitor_value == pytest.approx(48.62, abs=0.1)
    drawn = polyphase([{"unit_l": 5.0, "w": 1.0, "units": 3, "cap_w": 4.0, "cap_l": 6.0}]).stages[0]
    assert drawn.resistor_value == pytest.approx((70.0 + 1300.0 / 1.006) / 3)
    assert drawn.capacitor_value == pytest.approx(1.5 * 24 + 0.08 * 10)


def test_output_stage_resistor_area():
    stage = polyphase().stages[-1]
    area = stage.w * stage.unit_length * stage.units
    print(f"output-stage resistor {area:.1f} um2 per phase in {stage.units} units")
    assert area >= 10.0


def test_hand_values_match_kit_models(tmp_path):
    stages = polyphase().stages
    lines = ["Polyphase elements against the kit's typical models"]
    for index, stage in enumerate(stages, start=1):
        lines += [f"vr{index} r{index} 0 1", f"xr{index} r{index} 0 0 rppd w={stage.w}u l={stage.unit_length}u b=0",
                  f"vc{index} c{index} 0 0 ac 1",
                  f"xc{index} c{index} 0 cap_cmim w={stage.cap_size[0]}u l={stage.cap_size[1]}u"]
    lines += [".control", "op"]
    lines += [f"let r{index} = -1 / i(vr{index})\necho r{index} = $&r{index}" for index in (1, 2)]
    lines += ["ac lin 1 100meg 100meg"]
    lines += [f"let c{index}_ff = 1e15 * mag(i(vc{index})) / (2 * pi * 1e8)\necho c{index}_ff = $&c{index}_ff"
              for index in (1, 2)]
    lines += [".endc", ".end"]
    code, figures, log = run_deck(tmp_path, assemble("\n".join(lines), "tt", ""))
    assert code == 0, log
    for index, stage in enumerate(stages, start=1):
        print(f"stage {index}: unit {figures[f'r{index}']:.2f} ohm against {stage.unit_value:.2f}, "
              f"capacitor {figures[f'c{index}_ff']:.2f} fF against {stage.capacitor_value:.2f}")
        assert figures[f"r{index}"] == pytest.approx(stage.unit_value, rel=0.01)
        assert figures[f"c{index}_ff"] == pytest.approx(stage.capacitor_value, rel=0.01)


# Layout

def instance_boxes(gds, name="polyphase"):
    layout = read_gds(gds)
    return {instance.property(kit.DEVICE_PROPERTY): (instance.bbox(), instance.cell.name)
            for instance in layout.cell(name).each_inst()}


def test_every_instance_named(built):
    _, gds, _, devices = built
    boxes = instance_boxes(gds)
    print(f"{len(boxes)} named instances")
    assert None not in boxes
    assert set(boxes) == set(devices)
    assert len(boxes) == len(list(read_gds(gds).cell("polyphase").each_inst()))
    assert all(cell.startswith("rppd") for name, (_, cell) in boxes.items() if name.startswith("R"))
    assert all(cell.startswith("cmim") for name, (_, cell) in boxes.items() if name.startswith("C"))


def test_each_phase_is_the_last_turned_by_90_degrees(built):
    _, gds, _, _ = built
    boxes = instance_boxes(gds)
    turn = db.Trans(1, False, 0, 0)
    for name, (box, _) in boxes.items():
        parts = name[1:].split("_")
        parts[1] = str(int(parts[1]) % PHASES + 1)
        image = name[0] + "_".join(parts)
        assert box.transformed(turn) == boxes[image][0], (name, image)
    print(f"{len(boxes)} instances map onto the next phase's under a turn of 90 degrees")


def drawn_regions(layout, cell, inside):
    """Drawn shapes of every layer within a box, flattened."""
    regions = {}
    for name in DRAWN:
        region = db.Region(cell.begin_shapes_rec(kit.layer(layout, name))) & db.Region(inside)
        if not region.is_empty():
            regions[name] = region.merged()
    return regions


def asymmetry(regions):
    """Area in um2 of each layer that a turn of 90 degrees does not map onto itself."""
    turn = db.Trans(1, False, 0, 0)
    return {name: (region ^ region.transformed(turn)).area() * kit.DBU ** 2 for name, region in regions.items()}


@pytest.mark.parametrize("stages", [PROPOSED, ONE_STAGE, THREE_STAGES], ids=["two", "one", "three"])
def test_layout_turns_onto_itself(tmp_path, stages):
    primitive = polyphase(stages)
    gds, _ = primitive.write(tmp_path, tmp_path, "tests")
    layout = read_gds(gds)
    regions = drawn_regions(layout, layout.cell("polyphase"), primitive.ring.inner)
    missing = asymmetry(regions)
    print(f"{len(stages)} stages: layers {sorted(regions)}, area off the turned image {missing}")
    assert {"Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "MIM"} <= set(regions)
    assert all(area == 0 for area in missing.values())


def test_symmetry_check_sees_a_longer_wire(built):
    primitive, gds, _, _ = built
    layout = read_gds(gds)
    regions = drawn_regions(layout, layout.cell("polyphase"), primitive.ring.inner)
    bus = primitive.buses[-1]
    regions["Metal2"] = (regions["Metal2"] + db.Region(bus.moved(-kit.um(0.01), 0))).merged()
    missing = asymmetry(regions)
    print(f"one output bus 10 nm longer: {missing['Metal2']:.4f} um2 of Metal2 off the turned image")
    assert missing["Metal2"] > 0


def test_ring_encloses_every_device(built):
    primitive, gds, _, _ = built
    boxes = instance_boxes(gds)
    ring = primitive.ring
    assert ring.tie == "ptap"
    assert all(ring.inner.contains(box.p1) and ring.inner.contains(box.p2) for box, _ in boxes.values())


def test_ports_labelled_once_on_metal_reachable_from_above(built):
    primitive, gds, _, _ = built
    layout = read_gds(gds)
    top = layout.cell("polyphase")
    labels = {}
    for index, metal in enumerate(METALS[:2]):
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
    expected = {(port, "Metal2"): 1 for port in primitive.ports if port != "VSS"}
    expected[("VSS", "Metal1")] = 1
    assert labels == expected


# Parameters

@pytest.mark.parametrize("params, message", [
    ({"stage": []}, r"\[polyphase\] stage is empty, but a polyphase needs at least one stage"),
    ({"stage": None}, r"stage is missing"),
    ({"stage": [300.0]}, r"stage 1 must be a table, not 300.0"),
    ({"stage": "two"}, r"stage must be list, not 'two'"),
    ({"units": 2}, r"\[polyphase\] units is not a parameter of polyphase"),
    ({"model": "sg13_lv_nmos"}, r"model is not a parameter of polyphase, which holds no MOS device"),
])
def test_bad_top_level_fails_clearly(params, message):
    table = {"kind": "polyphase", "stage": PROPOSED}
    table.update(params)
    table = {key: value for key, value in table.items() if value is not None}
    with pytest.raises(DesignError, match=message) as caught:
        Polyphase("polyphase", table)
    print(caught.value)


@pytest.mark.parametrize("index, changes, message", [
    (1, {"resistance": 49.7}, r"stage 2 resistance of 49.7 ohm in 2 parallel units needs rppd units 0.495 um long "
                              r"at 2.0 um wide, below 0.5 um"),
    (0, {"resistance": 20.0}, r"stage 1 resistance of 20 ohm in 2 parallel units needs rppd units"),
    (0, {"capacitance": 18.9}, r"stage 1 capacitance of 18.9 fF needs a cap_cmim 3.495 um square, outside 3.5 "
                               r"to 75.0 um"),
    (1, {"capacitance": 8451.0}, r"stage 2 capacitance of 8451 fF needs a cap_cmim 75.005 um square"),
    (1, {"capacitance": None, "cap_w": 3.495, "cap_l": 6.0}, r"stage 2 cap_w is 3.495, below 3.5"),
    (1, {"capacitance": None, "cap_w": 6.0, "cap_l": 75.005}, r"stage 2 cap_l is 75.005, above 75.0"),
    (1, {"capacitance": None, "cap_w": 6.0}, r"stage 2 capacitance or both cap_w and cap_l must be given"),
    (1, {"cap_w": 6.0, "cap_l": 6.0}, r"stage 2 cap_w and capacitance cannot both be given"),
    (0, {"capacitance": 0.0}, r"stage 1 capacitance is 0 fF, but must be positive"),
    (0, {"capacitance": None, "cap_w": -1.0, "cap_l": 6.0}, r"stage 1 cap_w is -1, but must be positive"),
    (0, {"unit_l": 4.0}, r"stage 1 unit_l or resistance must be given, and not both"),
    (0, {"resistance": None}, r"stage 1 unit_l or resistance must be given, and not both"),
    (0, {"resistance": None, "unit_l": 0.495}, r"stage 1 unit_l is 0.495, below 0.5"),
    (0, {"w": 0.495}, r"stage 1 w is 0.495, below 0.5"),
    (0, {"w": 2.002}, r"stage 1 w 2.002 um is off the 0.005 um grid"),
    (0, {"w": None}, r"stage 1 w is missing"),
    (1, {"units": 0}, r"stage 2 units is 0, but must be at least 1"),
    (1, {"units": "2"}, r"stage 2 units must be int, not '2'"),
    (1, {"w": True}, r"stage 2 w must be float, not True"),
    (1, {"colour": "red"}, r"stage 2 colour is not a parameter of a polyphase stage"),
])
def test_bad_stage_fails_clearly(index, changes, message):
    with pytest.raises(DesignError, match=message) as caught:
        polyphase(changed(index, **changes))
    print(caught.value)


@pytest.mark.parametrize("index, changes", [
    (1, {"resistance": 49.75}), (0, {"capacitance": 18.94}), (1, {"capacitance": 8440.0}),
    (1, {"capacitance": None, "cap_w": 3.5, "cap_l": 75.0}), (0, {"resistance": None, "unit_l": 0.5}),
    (0, {"w": 0.5}), (1, {"units": 1}), (0, {"resistance": 300}),
])
def test_parameter_just_inside_limit(index, changes):
    stage = polyphase(changed(index, **changes)).stages[index]
    print(f"stage {index + 1} {changes}: units {stage.unit_length} um, {stage.resistor_value:.1f} ohm, "
          f"capacitor {stage.cap_size} um, {stage.capacitor_value:.1f} fF")


def test_design_file_errors(tmp_path):
    path = tmp_path / "garbled.toml"
    head = 'kit = "ihp-sg13g2"\n[cell.polyphase]\nkind = "polyphase"\n'
    path.write_text(head + '[[cell.polyphase.stage]]\nresistance = 300.0\nw = 2.0\nunits = 2\ncapacitance = 108.2\n'
                    'bends = 1\n')
    with pytest.raises(DesignError, match=r"garbled.toml: \[polyphase\] stage 1 bends is not a parameter"):
        design.load(path)
    path.write_text(head + "stage = []\n")
    with pytest.raises(DesignError, match=r"garbled.toml: \[polyphase\] stage is empty"):
        design.load(path)
    path.write_text(head + "[[cell.polyphase.stage]\n")
    with pytest.raises(DesignError, match="not valid TOML"):
        design.load(path)
    path.write_text(head + "".join("[[cell.polyphase.stage]]\n" + "".join(
        f"{key} = {value!r}\n" for key, value in stage.items()) for stage in PROPOSED))
    assert design.load(path)["polyphase"].stages[1].cap_size == (5.64, 5.64)


# Decks

def bench_param(name):
    match = re.search(rf"^\.param {name} = (\S+)$", BENCH.read_text(), re.M)
    assert match, f"{BENCH} has no .param {name}"
    return match.group(1)


def femto(text):
    match = re.fullmatch(r"([\d.]+)f", text)
    assert match, f"{text} is not in fF"
    return float(match.group(1)) * 1e-15


def quad_netlist():
    return design.load(DESIGN)["switching_quad"].subcircuit().text("tests")


# Bench structure

def test_bench_structure():
    text = BENCH.read_text()
    title = text.splitlines()[0]
    assert title.strip() and title[0] not in "*.", title
    assert not re.search(r"^\s*\.(lib|include|model|subckt)\b", text, re.M | re.I)
    assert re.findall(r"^x\w+ .*$", text, re.M) == [
        "xdut lop lop lon lon out1 out2 out3 out4 0 polyphase",
        "xquad_i drain drain out1 out3 source source 0 switching_quad",
        "xquad_q drain drain out4 out2 source source 0 switching_quad"]
    for name in ("lo_frequency", "lo_amplitude", "source_resistance"):
        assert "{" + name + "}" in text, name
    assert re.search(r"^op$.*^ac lin 1 ", text, re.M | re.S), "the AC runs after the operating point"
    print("polyphase bench: title, drive IN1 = IN2 = LOP, the I quad on OUT1/OUT3 and the Q quad on OUT4/OUT2")


# Hand calculation

def solve(matrix, vector):
    """Solve a complex linear system by Gaussian elimination with partial pivoting."""
    size = len(vector)
    rows = [row[:] + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(size):
            if row != column:
                factor = rows[row][column] / rows[column][column]
                rows[row] = [value - factor * lead for value, lead in zip(rows[row], rows[column])]
    return [rows[index][size] / rows[index][index] for index in range(size)]


def hand_outputs(stages, load, frequency, amplitude, source):
    """Node voltages of OUT1 to OUT4 from the nodal equations.

    stages holds each stage's (R in ohm, C in F, and the capacitance in F from each end of its
    resistor to the substrate). Node 0 is IN1 = IN2 and node 1 is IN3 = IN4, each fed by amplitude
    (opposite in sign) behind source ohms, and every output carries load farads.
    """
    omega = 2 * math.pi * frequency
    size = 2 + PHASES * len(stages)
    matrix = [[0j] * size for _ in range(size)]
    currents = [0j] * size

    def node(level, phase):
        if level == 0:
            return 0 if phase < 2 else 1
        return 2 + PHASES * (level - 1) + phase

    def branch(first, second, admittance):
        matrix[first][first] += admittance
        if second is not None:
            matrix[second][second] += admittance
            matrix[first][second] -= admittance
            matrix[second][first] -= admittance

    # Stamp the sources, the stages and the loads
    for index, sign in ((0, 1), (1, -1)):
        branch(index, None, 1 / source)
        currents[index] = sign * amplitude / source
    for level, (resistance, capacitance, substrate) in enumerate(stages, start=1):
        for phase in range(PHASES):
            branch(node(level - 1, phase), node(level, phase), 1 / resistance)
            branch(node(level - 1, phase), None, 1j * omega * substrate)
            branch(node(level, phase), None, 1j * omega * substrate)
            branch(node(level - 1, (phase + 1) % PHASES), node(level, phase), 1j * omega * capacitance)
    for phase in range(PHASES):
        branch(node(len(stages), phase), None, 1j * omega * load)

    voltages = solve(matrix, currents)
    return [voltages[node(len(stages), phase)] for phase in range(PHASES)]


def balance(outputs):
    """Return the I and Q gate amplitudes and the phase of Q against I less 90 degrees."""
    i_gate = outputs[0] - outputs[2]
    q_gate = outputs[3] - outputs[1]
    return abs(i_gate), abs(q_gate), math.degrees(cmath.phase(q_gate / i_gate)) - 90


def closed_form_phase(stages, frequency):
    """Phase error of a symmetric polyphase, 2 atan of the product of (1 - w R C) / (1 + w R C).

    Each stage passes the wanted sequence in proportion to G + wC and the other to G - wC, whatever
    loads it, because a reciprocal symmetric network has equal impedances for both sequences.
    """
    product = 1.0
    for resistance, capacitance, _ in stages:
        x = 2 * math.pi * frequency * resistance * capacitance
        product *= (1 - x) / (1 + x)
    return math.degrees(2 * math.atan(product))


GATE_LOAD = 30e-15

# rppd of resistors_mod.lib: 90 aF/um2 over half the body and heads and 25 aF/um of their
# perimeter at each end, with heads 0.86 um long
RPPD_AREA = 90e-18
RPPD_PERIMETER = 25e-18
RPPD_HEADS = 0.86


def hand_values(primitive):
    """Each stage's resistance, capacitance and resistor end capacitance to the substrate, in ohm and F."""
    values = []
    for stage in primitive.stages:
        length = stage.unit_length + RPPD_HEADS
        end = RPPD_AREA * 0.5 * length * stage.w + RPPD_PERIMETER * (length + stage.w)
        values.append((stage.resistor_value, stage.capacitor_value * 1e-15, end * stage.units))
    return values

# The quad's gates as ideal capacitors, so that the hand calculation and ngspice see the same load
IDEAL_QUAD = f"""
.subckt switching_quad OUTP OUTN LOP LON SA SB VSS
cgp LOP VSS {GATE_LOAD}
cgn LON VSS {GATE_LOAD}
.ends switching_quad
"""


@pytest.mark.parametrize("stages", [PROPOSED, ONE_STAGE], ids=["two stages", "one stage"])
def test_hand_calculation_against_ngspice(tmp_path, stages):
    primitive = polyphase(stages)
    values = hand_values(primitive)
    params = corner("tt")["params"]
    load = GATE_LOAD + femto(bench_param("route"))
    outputs = hand_outputs(values, load, params["lo_frequency"], params["lo_amplitude"], params["source_resistance"])
    i_hand, q_hand, phase_hand = balance(outputs)
    closed = closed_form_phase(values, params["lo_frequency"])

    cells = primitive.subcircuit().text("tests") + IDEAL_QUAD
    code, figures, log = run_deck(tmp_path, assemble(BENCH.read_text(), "tt", cells))
    assert code == 0, log
    i_gap = 20 * math.log10(figures["i_gate_vpd"] / i_hand)
    q_gap = 20 * math.log10(figures["q_gate_vpd"] / q_hand)
    phase_gap = figures["iq_phase_error_deg"] - phase_hand
    print(f"{len(stages)} stages: hand I {i_hand:.4f} V, Q {q_hand:.4f} V, phase {phase_hand:+.3f} deg "
          f"(closed form {closed:+.3f}); ngspice I {figures['i_gate_vpd']:.4f} V, Q {figures['q_gate_vpd']:.4f} V, "
          f"phase {figures['iq_phase_error_deg']:+.3f} deg; gaps {i_gap:+.3f} dB, {q_gap:+.3f} dB, "
          f"{phase_gap:+.3f} deg")
    assert phase_hand == pytest.approx(closed, abs=1e-6)
    assert abs(i_gap) <= 0.2 and abs(q_gap) <= 0.2
    assert abs(phase_gap) <= 0.5
    assert abs(figures["iq_gain_error_db"] - 20 * math.log10(i_hand / q_hand)) <= 0.2


def test_hand_calculation_sees_a_wrong_value(tmp_path):
    values = hand_values(polyphase())
    params = corner("tt")["params"]
    arguments = (GATE_LOAD, params["lo_frequency"], params["lo_amplitude"], params["source_resistance"])
    right = balance(hand_outputs(values, *arguments))
    values[1] = (values[1][0], values[1][1] * 1.2, values[1][2])
    wrong = balance(hand_outputs(values, *arguments))
    print(f"second stage 20 % larger: phase {right[2]:+.3f} to {wrong[2]:+.3f} deg")
    assert abs(wrong[2] - right[2]) > 0.5


# Design review R2

def cut(netlist, name):
    """Remove one device from a netlist, failing if it is not there exactly once."""
    pattern = rf"^X{name} .*\n"
    text, count = re.subn(pattern, "", netlist, flags=re.M)
    assert count == 1, f"{name} appears {count} times"
    return text


def bench_irr(folder, polyphase_netlist, corner_name):
    code, figures, log = run_deck(folder, assemble(BENCH.read_text(), corner_name, polyphase_netlist + quad_netlist()))
    assert code == 0, log
    return polyphase_irr.image_rejection(log), figures


def test_second_stage_cut_breaks_image_rejection(tmp_path):
    netlist = polyphase().subcircuit().text("tests")
    cases = [(None, corner_name) for corner_name in CORNERS]
    cases += [(f"C2_{phase}", corner_name) for phase in range(1, 5) for corner_name in CORNERS]

    def run(case):
        name, corner_name = case
        text = cut(netlist, name) if name else netlist
        return case, bench_irr(tmp_path / f"{name or 'uncut'}_{corner_name}", text, corner_name)

    with ThreadPoolExecutor(3) as pool:
        results = dict(pool.map(run, cases))
    for (name, corner_name), (rejection, figures) in results.items():
        print(f"{name or 'uncut'} at {corner_name}: IRR {rejection:.2f} dB, "
              f"phase {figures['iq_phase_error_deg']:+.2f} deg, gain {figures['iq_gain_error_db']:+.3f} dB")
    for (name, corner_name), (rejection, _) in results.items():
        if name:
            assert rejection < 30.0, (name, corner_name)
        else:
            assert rejection > 30.0, corner_name


# Measurement logic on known phasors

STAND_IN = """
.subckt polyphase IN1 IN2 IN3 IN4 OUT1 OUT2 OUT3 OUT4 VSS
rin1 IN1 VSS 1k
rin3 IN3 VSS 1k
v1 OUT1 VSS dc 1.0 ac {a1} {p1}
v2 OUT2 VSS dc 1.0 ac {a2} {p2}
v3 OUT3 VSS dc 1.0 ac {a3} {p3}
v4 OUT4 VSS dc 1.0 ac {a4} {p4}
.ends polyphase
"""


def phasors(i_vpd=0.5, q_vpd=0.5, error_deg=0.0, q_sign=1):
    """Stand-in outputs with I = OUT1 - OUT3 and Q = OUT4 - OUT2 leading I by 90 degrees plus the error."""
    q_phase = q_sign * 90 + error_deg
    return dict(a1=i_vpd / 2, p1=0, a3=i_vpd / 2, p3=180, a4=q_vpd / 2, p4=q_phase, a2=q_vpd / 2, p2=q_phase + 180)


def synthetic(folder, **changes):
    values = phasors(**changes)
    cells = STAND_IN.format(**values) + IDEAL_QUAD
    code, figures, log = run_deck(folder, assemble(BENCH.read_text(), "tt", cells))
    print(f"synthetic {changes}: exit {code}, {figures}")
    return code, figures, log


@pytest.mark.parametrize("i_vpd, q_vpd", [(0.45, 0.48), (0.48, 0.45)], ids=["I smaller", "Q smaller"])
def test_smaller_pair_picked_in_either_order(tmp_path, i_vpd, q_vpd):
    code, figures, _ = synthetic(tmp_path, i_vpd=i_vpd, q_vpd=q_vpd)
    assert code == 0
    assert figures["lo_gate_vpd"] == pytest.approx(min(i_vpd, q_vpd), rel=1e-6)
    assert figures["iq_gain_error_db"] == pytest.approx(20 * math.log10(i_vpd / q_vpd), abs=1e-6)
    assert figures["gate_cm_error_mv"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("error_deg", [-0.3, 0.3, 2.5])
def test_phase_error_is_signed(tmp_path, error_deg):
    code, figures, log = synthetic(tmp_path, error_deg=error_deg)
    assert code == 0
    assert figures["iq_phase_error_deg"] == pytest.approx(error_deg, abs=1e-6)
    rejection = polyphase_irr.image_rejection(log)
    assert rejection == pytest.approx(iq.irr_db(1.0, error_deg), abs=0.01)


def test_wrong_rotation_reads_near_180_degrees(tmp_path):
    code, figures, log = synthetic(tmp_path, q_vpd=0.45, q_sign=-1)
    assert code == 0
    assert abs(figures["iq_phase_error_deg"]) == pytest.approx(180.0, abs=1e-6)
    assert polyphase_irr.image_rejection(log) < -20


@pytest.mark.parametrize("vpd", [LEAST_GATE_VPD - 0.001, LEAST_GATE_VPD + 0.001])
def test_gate_amplitude_just_past_limit(tmp_path, vpd):
    code, figures, _ = synthetic(tmp_path, i_vpd=vpd, q_vpd=vpd + 0.01)
    assert code == 0
    assert (figures["lo_gate_vpd"] >= LEAST_GATE_VPD) == (vpd > LEAST_GATE_VPD)


@pytest.mark.parametrize("error_deg", [-MOST_PHASE_ERROR_DEG - 0.01, -MOST_PHASE_ERROR_DEG + 0.01,
                                       MOST_PHASE_ERROR_DEG - 0.01, MOST_PHASE_ERROR_DEG + 0.01])
def test_phase_error_just_past_limit(tmp_path, error_deg):
    code, figures, _ = synthetic(tmp_path, error_deg=error_deg)
    assert code == 0
    assert (abs(figures["iq_phase_error_deg"]) <= MOST_PHASE_ERROR_DEG) == (abs(error_deg) < MOST_PHASE_ERROR_DEG)


@pytest.mark.parametrize("gain_db", [-MOST_GAIN_ERROR_DB - 0.001, -MOST_GAIN_ERROR_DB + 0.001,
                                     MOST_GAIN_ERROR_DB - 0.001, MOST_GAIN_ERROR_DB + 0.001])
def test_gain_error_just_past_limit(tmp_path, gain_db):
    code, figures, _ = synthetic(tmp_path, i_vpd=0.5 * 10 ** (gain_db / 20), q_vpd=0.5)
    assert code == 0
    assert (abs(figures["iq_gain_error_db"]) <= MOST_GAIN_ERROR_DB) == (abs(gain_db) < MOST_GAIN_ERROR_DB)


def test_output_without_lo_fails(tmp_path):
    values = phasors()
    values.update(a3=values["a1"], p3=values["p1"])
    code, figures, log = run_deck(tmp_path, assemble(BENCH.read_text(), "tt", STAND_IN.format(**values) + IDEAL_QUAD))
    print(f"OUT1 and OUT3 in phase: exit {code}, {figures}")
    assert code != 0
    assert "no LO at the quad gates" in log
    assert "lo_gate_vpd" not in figures


def test_output_missing_fails(tmp_path):
    values = phasors()
    values.update(a4=0)
    code, figures, log = run_deck(tmp_path, assemble(BENCH.read_text(), "tt", STAND_IN.format(**values) + IDEAL_QUAD))
    print(f"no LO on OUT4: exit {code}, {figures}")
    assert code != 0
    assert "an output carries less than a quarter of the largest LO amplitude" in log
    assert "lo_gate_vpd" not in figures


def test_missing_cell_fails(tmp_path):
    code, figures, log = run_deck(tmp_path, assemble(BENCH.read_text(), "tt", IDEAL_QUAD))
    print(f"no polyphase: exit {code}, {figures}")
    assert code != 0
    assert "lo_gate_vpd" not in figures
    assert re.search(r"unknown subckt|could not find", log, re.I)


# Post script

def post(folder, text=None):
    if text is not None:
        (Path(folder) / "run.log").write_text(text)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(POST)], capture_output=True, text=True, env=environment, cwd=ROOT)
    print(result.stdout, result.stderr)
    return result


def test_post_script_prints_irr(tmp_path):
    result = post(tmp_path, "iq_gain_error_db = 0.05\niq_phase_error_deg = -0.5\n")
    assert result.returncode == 0
    value = float(re.fullmatch(r"irr_db = (\S+)\n", result.stdout).group(1))
    assert value == pytest.approx(iq.irr_db(10 ** (0.05 / 20), -0.5), abs=1e-4)


@pytest.mark.parametrize("text, message", [
    (None, "is missing"),
    ("iq_gain_error_db = 0.05\n", "no figure iq_phase_error_deg was printed"),
    ("iq_gain_error_db = 0.05\niq_phase_error_deg = 0.0x\n", "iq_phase_error_deg is not a number"),
    ("iq_gain_error_db = nan\niq_phase_error_deg = 0.3\n", "iq_gain_error_db is not finite"),
    ("iq_gain_error_db = 0\niq_phase_error_deg = 0\n", "no finite value"),
])
def test_post_script_fails_on_bad_log(tmp_path, text, message):
    result = post(tmp_path, text)
    assert result.returncode != 0
    assert message in result.stderr
    assert "irr_db" not in result.stdout


def test_post_script_needs_its_folder():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(POST)], capture_output=True, text=True, env=environment, cwd=ROOT)
    assert result.returncode != 0 and "SIGNOFF_DIR is not set" in result.stderr
