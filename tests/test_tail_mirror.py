"""Tail mirror primitive and bench"""

import re
import shutil
import subprocess
import tomllib

import klayout.db as db
import pytest

from conftest import DESIGN, ROOT, read_gds
from vanquad import design, kit
from vanquad.primitives import KINDS, DesignError
from vanquad.primitives.tail_mirror import TailMirror

# The sizes of design/iq_downconverter.toml
PROPOSED = {
    "kind": "tail_mirror", "model": "sg13_lv_nmos", "w": 32.0, "l": 1.0, "fingers": 4,
    "cascode_w": 96.0, "cascode_l": 0.5, "cascode_fingers": 4, "reference": 2, "reference_fingers": 1,
    "reference_cascode_fingers": 1, "output": 45, "resistance": 5000.0,
}
PIN_LAYERS = [(8, 2), (10, 2)]
BENCH = ROOT / "benches" / "tail_mirror.sp"

TERMINALS = {
    "MR": ("N1", "B", "VSS", "VSS"),
    "MO": ("N2", "B", "VSS", "VSS"),
    "MCR": ("B", "IREF", "N1", "VSS"),
    "MCO": ("OUT", "IREF", "N2", "VSS"),
    "DM": ("VSS", "VSS", "VSS", "VSS"),
    "DC": ("VSS", "VSS", "VSS", "VSS"),
}


def mirror(**changes):
    params = dict(PROPOSED, **changes)
    return TailMirror("tail_mirror", {key: value for key, value in params.items() if value is not None})


def kind_of(name):
    return re.match(r"[A-Z]+?(?=_|\d)", name).group(0)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tail_mirror")
    primitive = mirror()
    gds, netlist = primitive.write(folder / "gds", folder / "netlists", "tests")
    print(f"tail_mirror drawn into {gds}")
    devices = {}
    for line in netlist.read_text().splitlines():
        if line.startswith("X"):
            fields = line.split()
            devices[fields[0][1:]] = (tuple(fields[1:-4]), fields[-4], dict(field.split("=") for field in fields[-3:]))
    return primitive, gds, netlist, devices


def test_registered():
    assert KINDS["tail_mirror"] is TailMirror


# Sizes of each kind of device at the design's sizes: two reference units of one finger, 45 output units of four
SIZES = {
    "MR": {"w": "8u", "l": "1u", "ng": "1"},
    "MO": {"w": "32u", "l": "1u", "ng": "4"},
    "DM": {"w": "32u", "l": "1u", "ng": "4"},
    "MCR": {"w": "24u", "l": "0.5u", "ng": "1"},
    "MCO": {"w": "96u", "l": "0.5u", "ng": "4"},
    "DC": {"w": "96u", "l": "0.5u", "ng": "4"},
}


def test_netlist_devices_and_counts(built):
    primitive, _, netlist, devices = built
    lines = netlist.read_text().splitlines()
    assert [line for line in lines if line.startswith(".subckt")] == [".subckt tail_mirror IREF B OUT VSS"]
    assert not any(" m=" in line for line in lines)

    counts = {}
    for name in devices:
        if name != "R1":
            counts[kind_of(name)] = counts.get(kind_of(name), 0) + 1
    print(f"device counts: {counts}")
    assert counts == {"MR": 2, "MO": 45, "MCR": 2, "MCO": 45, "DM": 2, "DC": 2}

    for name, (nodes, model, params) in devices.items():
        if name == "R1":
            continue
        assert model == "sg13_lv_nmos", name
        assert nodes == TERMINALS[kind_of(name)], name
        assert params == SIZES[kind_of(name)], name

    nodes, model, params = devices["R1"]
    assert (nodes, model) == (("IREF", "B", "VSS"), "rppd")
    assert params == {"w": "1u", "l": "19.075u", "b": "0"}
    nets = {node for nodes, _, _ in devices.values() for node in nodes}
    assert nets == {"IREF", "OUT", "VSS", "N1", "N2", "B"}


def test_groups_declared(built):
    primitive, _, _, devices = built
    groups = primitive.groups()
    print(f"groups of {[len(group) for group in groups]} devices")
    assert [sorted({kind_of(name) for name in group}) for group in groups] == [["MO"], ["MR"], ["MCO"], ["MCR"]]
    assert [len(group) for group in groups] == [45, 2, 45, 2]
    for group in groups:
        assert len({str(devices[name][2]) for name in group}) == 1


def test_reference_takes_the_row_fingers_by_default():
    primitive = mirror(reference_fingers=None, reference_cascode_fingers=None, reference=1, output=46, fingers=2,
                       cascode_fingers=3)
    mirror_row, cascode_row = primitive.rows()
    counts = {(slot.name, row.count(slot)) for row in (mirror_row, cascode_row) for slot in row.slots
              if slot.name in ("MR_1", "MCR_1")}
    print(f"reference units {sorted(counts)}, groups of {[len(group) for group in primitive.groups()]}")
    assert counts == {("MR_1", 2), ("MCR_1", 3)}
    assert [len(group) for group in primitive.groups()] == [47, 47]
    assert primitive.drawn_ratio == 46


@pytest.mark.parametrize("changes, ratio", [({}, 90), ({"reference_fingers": 2, "reference_cascode_fingers": 2}, 45),
                                            ({"reference": 4, "output": 44}, 44)])
def test_drawn_ratio_counts_gates(changes, ratio):
    primitive = mirror(**changes)
    print(f"{changes}: drawn ratio {primitive.drawn_ratio}")
    assert primitive.drawn_ratio == ratio


@pytest.mark.parametrize("reference, output", [(1, 40), (2, 80), (4, 6), (3, 2), (2, 1), (1, 2)])
def test_pattern_is_common_centroid(reference, output):
    order = mirror(reference=reference, output=output, w=2.0, cascode_w=3.0).pattern()
    print(f"{reference}:{output} -> {''.join(side[0].upper() for side in order)}")
    assert order == order[::-1]
    assert order.count("reference") == reference and order.count("output") == output


def test_rows_common_centroid_with_dummies(built):
    primitive = built[0]
    for row in primitive.drawn:
        centres = {}
        for item in row.placed:
            if not item.slot.dummy:
                centres.setdefault(item.slot.name.split("_")[0] in ("MR", "MCR"), []).append(item.activ.center().x)
        reference, output = (sum(values) / len(values) for values in (centres[True], centres[False]))
        print(f"row of {len(row.placed)}: reference at {reference:.1f}, output at {output:.1f} dbu")
        assert abs(reference - output) <= kit.um(kit.GRID)
        slots = row.slots
        assert all(slot.dummy for slot in slots[:1] + slots[-1:])
        assert not any(slot.dummy for slot in slots[1:-1])


def test_dummies_tied_in_layout(built):
    primitive, gds, _, _ = built
    layout = read_gds(gds)
    vias = [shape.bbox().center() for shape in layout.cell("tail_mirror").each_shape(layout.layer(19, 0))]
    for row in primitive.drawn:
        ties = [bus for bus in row.buses if bus.net == "VSS"]
        dummies = [item for item in row.placed if item.slot.dummy]
        print(f"row of {len(row.placed)}: {len(dummies)} dummies on {len(ties)} VSS buses")
        for item in dummies:
            for bus in ties:
                points = item.strips if bus.side == "bottom" else [item.stub]
                for x in points:
                    assert any(via.x == x and bus.box.contains(via) for via in vias), (item.slot.name, x)

        # Every tie bus reaches the ring on each side
        for bus in ties:
            landed = [via for via in vias if bus.box.contains(via) and not primitive.ring.inner.contains(via)]
            assert len(landed) == 2, bus.net


def test_strips_and_stubs_of_equal_length(built):
    primitive, gds, _, _ = built
    layout = read_gds(gds)
    bars = [shape.bbox() for shape in layout.cell("tail_mirror").shapes(layout.layer(8, 0)).each()
            if shape.bbox().width() == 260]
    for row in primitive.drawn:
        band = db.Box()
        for bus in row.buses:
            band += bus.box
        middle = row.placed[0].activ.center().y
        gate_side = 1 if next(bus for bus in row.buses if bus.side == "top").box.center().y > middle else -1
        mine = [bar for bar in bars if band.bottom <= bar.center().y <= band.top]
        stubs = [bar for bar in mine if (bar.center().y - middle) * gate_side > 0]
        strips = [bar for bar in mine if (bar.center().y - middle) * gate_side < 0]
        print(f"row of {len(row.placed)}: {len(strips)} strips of {set(bar.height() for bar in strips)} dbu, "
              f"{len(stubs)} stubs of {set(bar.height() for bar in stubs)} dbu")
        assert len(stubs) == len(row.placed)
        assert len(strips) == sum(len(item.strips) for item in row.placed)
        assert len({bar.height() for bar in stubs}) == 1 and len({bar.height() for bar in strips}) == 1


def test_each_port_labelled_once(built):
    primitive, gds, _, _ = built
    layout = read_gds(gds)
    top = layout.cell("tail_mirror")
    labels = {}
    for number, datatype in PIN_LAYERS:
        metal = db.Region(top.shapes(layout.layer(number, 0)))
        for shape in top.shapes(layout.layer(number, datatype)).each():
            if shape.is_text():
                point = db.Point(shape.text.x, shape.text.y)
                assert metal.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count(), shape.text.string
                labels[shape.text.string] = labels.get(shape.text.string, 0) + 1
    print(f"labels: {labels}")
    assert labels == {port: 1 for port in primitive.ports}


def test_every_instance_named(built):
    _, gds, _, devices = built
    layout = read_gds(gds)
    named = {}
    for instance in layout.cell("tail_mirror").each_inst():
        name = instance.property(kit.DEVICE_PROPERTY)
        assert name is not None, instance.cell.name
        named[name] = instance.cell.name
    print(f"{len(named)} named instances")
    assert set(named) == set(devices)
    assert named["R1"].startswith("rppd")
    assert all(cell.startswith("nmos") for name, cell in named.items() if name != "R1")


@pytest.mark.parametrize("changes, message", [
    ({"model": "sg13_lv_pmos"}, r"model is sg13_lv_pmos, but .* sg13_lv_nmos only"),
    ({"model": "sg13_hv_nmos"}, r"model must be sg13_lv_nmos"),
    ({"reference": -1}, r"reference is -1, but must be at least 0"),
    ({"reference": 0}, r"resistance is given, but a tail mirror without reference units has no resistor"),
    ({"reference": 0, "resistance": None, "resistor_l": 9.4}, r"resistor_l is given, but a tail mirror without"),
    ({"output": 0}, r"output is 0, but must be at least 1"),
    ({"dummies": 0}, r"dummies is 0, but must be at least 1"),
    ({"cascode_fingers": 0}, r"cascode_fingers is 0, but must be at least 1"),
    ({"reference_fingers": 0}, r"\] reference_fingers is 0, but must be at least 1"),
    ({"reference_cascode_fingers": 0}, r"reference_cascode_fingers is 0, but must be at least 1"),
    ({"reference_fingers": 2}, r"reference_cascode_fingers gives the cascode row a unit ratio of 4/1 against the "
                               r"mirror row's 4/2; fingers / reference_fingers must equal"),
    ({"reference_cascode_fingers": 2}, r"reference_cascode_fingers gives the cascode row a unit ratio of 4/2 "
                                       r"against the mirror row's 4/1"),
    ({"cascode_fingers": 3}, r"unit ratio of 3/1 against the mirror row's 4/1"),
    ({"reference_fingers": "1"}, r"reference_fingers must be int, not '1'"),
    ({"output": 3, "reference": 1}, r"output and reference are both odd"),
    ({"w": 1.02}, r"\] w gives a finger width of 0.2550 um; under 0.3 um it must be a multiple of 10 nm"),
    ({"cascode_w": 1.02}, r"cascode_w gives a finger width of 0.2550 um; under 0.3 um it must be a multiple"),
    ({"w": 0.58}, r"\] w gives a finger width of 0.1450 um, below 0.15 um"),
    ({"l": 0.125}, r"\] l is 0.125, below 0.13"),
    ({"cascode_l": 0.125}, r"cascode_l is 0.125, below 0.13"),
    ({"resistor_w": 0.495}, r"resistor_w is 0.495, below 0.5"),
    ({"resistance": 150.0}, r"resistance needs an rppd 0.310 um long at 1.0 um wide, below 0.5 um"),
    ({"resistor_l": 9.4}, r"resistor_l or resistance must be given, and not both"),
    ({"resistance": None}, r"resistor_l or resistance must be given, and not both"),
    ({"output": None}, r"output is missing"),
    ({"w": "32"}, r"w must be float, not '32'"),
    ({"instances": 4}, r"instances is not a parameter of tail_mirror"),
])
def test_bad_parameter_fails_clearly(changes, message):
    with pytest.raises(DesignError, match=message) as caught:
        mirror(**changes)
    print(caught.value)


@pytest.mark.parametrize("changes", [
    {"w": 0.6}, {"w": 1.04}, {"l": 0.13}, {"cascode_l": 0.13}, {"resistor_w": 0.5, "resistance": 400.0},
    {"resistance": None, "resistor_l": 0.5}, {"output": 2}, {"reference": 2, "output": 3},
    {"reference_fingers": 2, "reference_cascode_fingers": 2}, {"reference_fingers": 4, "reference_cascode_fingers": 4},
    {"fingers": 2, "reference_fingers": 1, "cascode_fingers": 6, "reference_cascode_fingers": 3},
])
def test_parameter_just_inside_limit(changes):
    primitive = mirror(**changes)
    print(f"{changes}: resistor {primitive.resistor_length} um, {primitive.resistor_value:.0f} ohm")


def test_resistance_sets_length():
    primitive = mirror()
    print(f"5000 ohm at 1 um: {primitive.resistor_length} um, {primitive.resistor_value:.1f} ohm")
    assert primitive.resistor_length == 19.075
    assert abs(primitive.resistor_value - 5000.0) < 1.5
    wide = mirror(resistor_w=2.0)
    assert wide.resistor_length == 38.305
    assert abs(wide.resistor_value - 5000.0) < 1.0
    drawn = mirror(resistance=None, resistor_l=12.0)
    assert drawn.resistor_length == 12.0


def test_design_file_errors(tmp_path):
    entry = "\n".join(f"{key} = {value!r}".replace("'", '"') for key, value in dict(PROPOSED, reference="one").items())
    path = tmp_path / "garbled.toml"
    path.write_text(f'kit = "ihp-sg13g2"\n[cell.tail_mirror]\n{entry}\n')
    with pytest.raises(DesignError, match=r"garbled.toml: \[tail_mirror\] reference must be int, not 'one'"):
        design.load(path)
    path.write_text('kit = "ihp-sg13g2"\n[cell.tail_mirror\nkind = "tail_mirror"\n')
    with pytest.raises(DesignError, match="not valid TOML"):
        design.load(path)


# Bench

STANDIN = """.subckt tail_mirror IREF B OUT VSS
rbias IREF VSS 10k
bsink OUT VSS i = {current}
.ends tail_mirror
"""


def run_bench(tmp_path, current):
    """Run the bench on an ideal stand-in cell, with the supply that signoff would give."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the PATH, so the bench cannot be tried"
    title, body = BENCH.read_text().split("\n", 1)
    deck = tmp_path / "bench.sp"
    deck.write_text("\n".join([title, ".param vdd=1.08", STANDIN.format(current=current), body]))
    result = subprocess.run([ngspice, "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=60)
    log = result.stdout + result.stderr
    figures = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", log, re.M)}
    print(f"stand-in {current}: exit {result.returncode}, {figures}")
    return result.returncode, figures, log


# Current of the drawn units at the bench's IREF, reached at 0.2 V
DRAWN = float(re.search(r"^let drawn = (\S+)$", BENCH.read_text(), re.M).group(1))
IREF = float(re.search(r"^\.param ireference = ([\d.]+)u$", BENCH.read_text(), re.M).group(1)) * 1e-6
SATURATING = f"{DRAWN * IREF:.6g} * min(v(OUT) / 0.2, 1)"


def test_bench_structure():
    text = BENCH.read_text()
    title = text.splitlines()[0]
    assert title.strip() and title[0] not in "*.", title
    assert "xdut iref b out 0 tail_mirror" in text
    assert IREF == pytest.approx(25e-6)
    assert "vdd vdd 0 {vdd}" in text
    assert not re.search(r"^\s*\.(lib|include|model|subckt)\b", text, re.M | re.I)


def test_bench_drawn_ratio_matches_design():
    drawn = float(re.search(r"^let drawn = (\S+)$", BENCH.read_text(), re.M).group(1))
    primitive = design.load(DESIGN)["tail_mirror"]
    print(f"bench ratio {drawn}, design ratio {primitive.drawn_ratio}")
    assert drawn == primitive.drawn_ratio


def test_design_holds_the_proposed_sizes():
    cells = tomllib.loads(DESIGN.read_text())["cell"]
    print(f"design: {cells['tail_mirror']}")
    assert cells["tail_mirror"] == PROPOSED


def test_bench_figures(tmp_path):
    code, figures, _ = run_bench(tmp_path, SATURATING)
    assert code == 0
    assert figures["ratio"] == pytest.approx(DRAWN, abs=1e-6)
    assert figures["ratio_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["least_vout"] == pytest.approx(0.196, abs=1e-6)


@pytest.mark.parametrize("scale, error", [(1.03, 3.0), (0.97, -3.0)])
def test_bench_ratio_error_is_signed(tmp_path, scale, error):
    code, figures, _ = run_bench(tmp_path, f"{scale} * {SATURATING}")
    assert code == 0
    assert figures["ratio"] == pytest.approx(DRAWN * scale, rel=1e-6)
    assert figures["ratio_error_pct"] == pytest.approx(error, abs=1e-6)


@pytest.mark.parametrize("shape, lowest", [
    ("(1 - 0.05 * exp(-((v(OUT) - 0.3) / 0.02)^2))", 0.31),
    ("(1 + 0.05 * exp(-((v(OUT) - 0.3) / 0.02)^2))", 0.31),
])
def test_bench_least_vout_after_last_excursion(tmp_path, shape, lowest):
    code, figures, _ = run_bench(tmp_path, f"{SATURATING} * {shape}")
    assert code == 0
    assert lowest < figures["least_vout"] < 0.35


def test_bench_least_vout_ignores_excursion_above_test_point(tmp_path):
    code, figures, _ = run_bench(tmp_path, f"{SATURATING} * (1 + 0.05 * (v(OUT) > 0.7) * (v(OUT) < 0.9))")
    assert code == 0
    assert figures["least_vout"] == pytest.approx(0.196, abs=1e-6)


def test_bench_prints_no_least_vout_when_never_outside_band(tmp_path):
    code, figures, log = run_bench(tmp_path, f"{DRAWN * IREF:.6g}")
    assert "least_vout" not in figures
    assert "meas dc least_vout" in log and "failed" in log
    assert figures["ratio"] == pytest.approx(DRAWN, abs=1e-6)


def test_bench_fails_without_current(tmp_path):
    code, figures, log = run_bench(tmp_path, "0")
    assert code != 0
    assert figures == {}
    assert "sinks no current" in log


def test_bench_fails_without_cell(tmp_path, monkeypatch):
    monkeypatch.setattr(f"{__name__}.STANDIN", "{current}")
    code, figures, log = run_bench(tmp_path, "")
    assert code != 0
    assert figures == {}
    assert "unknown subckt" in log


def test_mirror_without_reference_copies_lines_drawn_elsewhere(tmp_path):
    primitive = mirror(reference=0, output=1, resistance=None, fingers=1, w=8.0, cascode_fingers=1, cascode_w=24.0)
    gds, netlist = primitive.write(tmp_path / "gds", tmp_path / "netlists", "tests")
    text = netlist.read_text()
    print(text)
    assert re.search(r"^\.subckt tail_mirror IREF B OUT VSS$", text, re.M)
    assert re.search(r"^XMO_1 N2 B VSS VSS sg13_lv_nmos w=8u l=1u ng=1$", text, re.M)
    assert re.search(r"^XMCO_1 OUT IREF N2 VSS sg13_lv_nmos w=24u l=0.5u ng=1$", text, re.M)
    assert not re.search(r"^X(MR|MCR|R1)", text, re.M)
    assert "N1" not in text
    drawn = read_gds(gds)
    labels = {shape.text.string for layer in drawn.layer_indexes()
              for shape in drawn.top_cell().shapes(layer).each() if shape.is_text()}
    assert {"IREF", "B", "OUT", "VSS"} <= labels
    with pytest.raises(ValueError, match="no reference units"):
        primitive.drawn_ratio
