"""Gilbert cell bench, headroom script and gain hand check"""

import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from conftest import ROOT
from decks import assemble, corner, errors, header, run_deck
from vanquad import design
from vanquad.loop_search import scaled

BENCHES = ROOT / "benches"
BENCH = BENCHES / "gilbert.sp"
CELLS_BENCH = BENCHES / "gilbert_cells.sp"
COMMON = BENCHES / "gilbert_common.inc"
HEADROOM = BENCHES / "gilbert_headroom.py"
CELLS = ("diff_pair", "switching_quad", "bleeder", "tail_mirror", "if_load", "bleeder_loop")
CELL_LINE = "xg rfgp rfgn lop lon outp outn iref tg vref ib vdd 0 gilbert"

sys.path.insert(0, str(BENCHES))
import gilbert_headroom  # noqa: E402

DESIGN = ROOT / "design" / "iq_downconverter.toml"

# cap_cmim of cap_typ: fF per um2 and fF per um of perimeter
CAP_AREA = 1.5
CAP_PERIMETER = 0.04


# Decks

def design_cells(folder, scale=1.0, names=CELLS):
    """Write the subcircuits of the design file's cells with the project's generators; scale the bleeders' w."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    texts = []
    cells = design.load(DESIGN)
    for name in names:
        cell = cells[name]
        text = cell.netlist("tests")
        if name == "bleeder":
            text = scaled(text, scale)
        texts.append(text)
    return "\n".join(texts)


def deck_text(path):
    """Return a deck with each .include of a file beside it replaced by that file, as signoff does."""
    path = Path(path)

    def inline(match):
        included = path.parent / match.group(1)
        if not included.is_file():
            raise FileNotFoundError(f"{path.name} includes {match.group(1)}, which is not in {path.parent}")
        return included.read_text()
    return re.sub(r"^\.include\s+(\S+)\s*$", inline, path.read_text(), flags=re.M | re.I)


def bench_param(name):
    match = re.search(rf"^\.param {name} = (\S+)$", COMMON.read_text(), re.M)
    assert match, f"{COMMON} has no .param {name}"
    return match.group(1)


def design_table():
    return tomllib.loads(DESIGN.read_text())["cell"]


# Bench structure

def test_bench_structure():
    text = BENCH.read_text()
    title = text.splitlines()[0]
    assert title.strip() and title[0] not in "*.", title
    assert not re.search(r"^\s*\.(lib|model|subckt)\b", text, re.M | re.I)
    assert re.findall(r"^x.*$", text, re.M) == [CELL_LINE]
    assert re.findall(r"^\.include\s+(\S+)", text, re.M | re.I) == [COMMON.name]
    assert not re.search(r"^c\w* ", text, re.M | re.I), "the gilbert cell carries its own routing"
    print(f"gilbert bench: title, the one cell as xg and the shared {COMMON.name}")


def test_shared_part_structure():
    text = COMMON.read_text()
    assert not re.search(r"^\s*\.(lib|include|model|subckt|end)\b", text, re.M | re.I)
    assert not re.search(r"^x\w+ .* (diff_pair|switching_quad|bleeder|tail_mirror|if_load|bleeder_loop|gilbert)$",
                         text, re.M)
    for name in ("rf_frequency", "lo_frequency", "if_frequency", "rf_amplitude", "source_resistance",
                 "if_load_resistance", "if_load_capacitance", "vdd"):
        assert "{" + name + "}" in text or "{-" + name + "}" in text, name
    for probe in ("xg.bias", "xg.tail", "xg.sa"):
        assert f"v({probe})" in text, probe
    assert "tran 4p $&stop $&start 4p" in text
    assert "irfcm supply_bias rfcm_diode {ibias * tail_ratio / pair_fingers}" in text
    print(f"{COMMON.name}: no cell, corner parameters, inner probes through xg and the RF replica from IBIAS")


def test_cells_deck_wired_as_the_cell():
    text = CELLS_BENCH.read_text()
    title = text.splitlines()[0]
    assert title.strip() and title[0] not in "*.", title
    assert re.findall(r"^\.include\s+(\S+)", text, re.M | re.I) == [COMMON.name]
    body = re.search(r"^\.subckt gilbert_cells (.*?)$(.*?)^\.ends gilbert_cells$", text, re.M | re.S)
    assert body, "no gilbert_cells subcircuit"
    block = design.load(DESIGN)["gilbert"]
    assert body.group(1).split() == block.ports
    roles = design_table()["gilbert"]
    for instance in block.instances:
        nodes = [instance.nets[port] for port in block.children[instance.role].ports]
        line = f"x{instance.name.lower()} {' '.join(nodes)} {roles[instance.role]}"
        assert re.search(rf"^{re.escape(line)}$", body.group(2), re.M), line
    assert "csa SA VSS 25f" in body.group(2) and "csb SB VSS 25f" in body.group(2)
    assert re.findall(r"^x.*$", text.split(".ends gilbert_cells")[1], re.M) == [
        CELL_LINE.replace(" gilbert", " gilbert_cells")]
    print("gilbert_cells bench: the six cells wired as the gilbert cell's schematic, 25 fF on SA and SB")


def test_replicas_match_design():
    cells = design_table()
    roles = cells["gilbert"]
    pair, quad = cells[roles["pair"]], cells[roles["quad"]]
    ratio = design.load(DESIGN)[roles["tail"]].drawn_ratio
    fingers = 2 * pair["instances"] * pair["fingers"]
    pair_finger = pair["w"] / (pair["instances"] * pair["fingers"])
    quad_finger = quad["w"] / (quad["instances"] * quad["fingers"])
    text = COMMON.read_text()
    print(f"design: tail ratio {ratio}, {fingers} pair fingers of {pair_finger} um, quad fingers of {quad_finger} um")
    assert float(bench_param("tail_ratio")) == ratio
    assert float(bench_param("pair_fingers")) == fingers
    assert re.search(rf"^xbench_rf .* sg13_lv_nmos w={pair_finger:g}u l={pair['l']:g}u ng=1$", text, re.M)
    assert re.search(rf"^xbench_lo .* sg13_lv_nmos w={quad_finger:g}u l={quad['l']:g}u ng=1$", text, re.M)


def test_deck_text_inlines_and_refuses_missing_file(tmp_path):
    deck = deck_text(BENCH)
    assert ".include" not in deck and "tran 4p" in deck
    (tmp_path / "deck.sp").write_text("Title\n.include absent.inc\n.end\n")
    with pytest.raises(FileNotFoundError, match="absent.inc"):
        deck_text(tmp_path / "deck.sp")


# Measurement logic on synthetic waveforms

TONES = "{cm} {sign} {a_if} * cos(2 * pi * {f_if} * time + {phase}) {sign} {a_lo} * cos(2 * pi * {f_lo} * time)"

STAND_IN = """
.subckt gilbert RFP RFN LOP LON IFP IFN IBIAS TG VREF IB VDD VSS
bp IFP VSS v = {plus}
bn IFN VSS v = {minus}
isupply VDD VSS {current}
rref IBIAS VSS 10k
rtg TG VSS 10k
rib IB VSS 10k
rsa SA VSS 1k
rtail TAIL VSS 1k
rbias BIAS VSS 100k
.ends gilbert
"""

SEPARATE = """
.subckt if_load OUTP OUTN VDD VSS
bp OUTP VSS v = {plus}
bn OUTN VSS v = {minus}
isupply VDD VSS {current}
.ends if_load
.subckt switching_quad OUTP OUTN LOP LON SA SB VSS
ra OUTP SA 1k
rb OUTN SB 1k
.ends switching_quad
.subckt diff_pair D1 D2 G1 G2 S VSS
ra D1 S 1k
rb D2 S 1k
.ends diff_pair
.subckt tail_mirror IREF B OUT VSS
rref IREF VSS 10k
rgate B VSS 10k
rout OUT VSS 1k
.ends tail_mirror
.subckt bleeder OUTA OUTB BIAS VDD
rbias BIAS OUTA 1meg
.ends bleeder
.subckt bleeder_loop OUTP OUTN VREF IB BIAS VDD VSS
rib IB VSS 10k
rbias BIAS VSS 100k
.ends bleeder_loop
"""


def synthetic(tmp_path, deck=None, cells=STAND_IN, **changes):
    """Run the bench on a stand-in cell whose IF outputs carry known tones."""
    params = corner("tt")["params"]
    values = dict(cm=float(bench_param("vref")), a_if=0.01, a_lo=1e-4, phase=0.5, current=2e-3,
                  f_if=params["if_frequency"], f_lo=params["lo_frequency"])
    values.update(changes)
    plus, minus = (TONES.format(sign=sign, **values) for sign in "+-")
    text = cells.format(plus=plus, minus=minus, current=values["current"])
    code, figures, log = run_deck(tmp_path, assemble(deck or deck_text(BENCH), "tt", text))
    print(f"synthetic {changes}: exit {code}, {figures}")
    return code, figures, log, values


def expected_gain(a_if, rf_pin_vpd):
    return 20 * math.log10(2 * a_if / rf_pin_vpd)


@pytest.mark.parametrize("bench, cells", [(BENCH, STAND_IN), (CELLS_BENCH, SEPARATE)], ids=["gilbert", "cells"])
def test_figures_on_known_tones(tmp_path, bench, cells):
    code, figures, log, values = synthetic(tmp_path, deck=deck_text(bench), cells=cells)
    assert code == 0 and not errors(log), errors(log)
    rf_open = 2 * float(corner("tt")["params"]["rf_amplitude"])
    assert figures["rf_pin_vpd"] == pytest.approx(rf_open, rel=0.01)
    assert figures["lo_gate_vpd"] == pytest.approx(2 * float(bench_param("lo_gate_amplitude")), rel=0.01)
    assert figures["conversion_gain_db"] == pytest.approx(expected_gain(values["a_if"], figures["rf_pin_vpd"]), abs=0.01)
    isolation = 20 * math.log10(figures["lo_gate_vpd"] / (2 * values["a_lo"]))
    assert figures["lo_if_isolation_db"] == pytest.approx(isolation, abs=0.05)
    assert figures["supply_current_ma"] == pytest.approx(2.0, abs=1e-6)
    assert figures["if_cm_error_mv"] == pytest.approx(0.0, abs=1e-3)
    assert figures["if_phase_deg"] == pytest.approx(math.degrees(values["phase"]), abs=0.05)
    for name in ("bias_v", "tail_v", "source_v", "lo_cm_v", "rf_cm_v"):
        assert name in figures, name


def test_rf_replica_takes_its_share_of_the_tail(tmp_path):
    deck = deck_text(BENCH).replace("echo rf_cm_v = $&rf_cm_v", "echo rf_cm_v = $&rf_cm_v\n"
                                    "let rf_replica_a = i(vrfcm)\necho rf_replica_a = $&rf_replica_a")
    code, figures, log, _ = synthetic(tmp_path, deck=deck)
    assert code == 0 and not errors(log), errors(log)
    ibias = float(re.fullmatch(r"([\d.]+)u", bench_param("ibias")).group(1)) * 1e-6
    expected = ibias * float(bench_param("tail_ratio")) / float(bench_param("pair_fingers"))
    print(f"RF replica current {figures['rf_replica_a'] * 1e6:.3f} uA against {expected * 1e6:.3f} uA")
    assert figures["rf_replica_a"] == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("phase", [-2.0, 2.5])
def test_phase_is_signed(tmp_path, phase):
    code, figures, _, _ = synthetic(tmp_path, phase=phase)
    assert code == 0
    assert figures["if_phase_deg"] == pytest.approx(math.degrees(phase), abs=0.05)


@pytest.mark.parametrize("margin", [-0.1, 0.1])
def test_gain_just_past_limit(tmp_path, margin):
    rf_open = 2 * float(corner("tt")["params"]["rf_amplitude"]) * 0.995
    a_if = rf_open * 10 ** ((5.0 + margin) / 20) / 2
    code, figures, _, _ = synthetic(tmp_path, a_if=a_if)
    assert code == 0
    assert (figures["conversion_gain_db"] >= 5.0) == (margin > 0)
    assert figures["conversion_gain_db"] == pytest.approx(expected_gain(a_if, figures["rf_pin_vpd"]), abs=0.01)


@pytest.mark.parametrize("margin", [-0.1, 0.1])
def test_isolation_just_past_limit(tmp_path, margin):
    a_lo = 0.5 / 10 ** ((45.0 + margin) / 20) / 2
    code, figures, _, _ = synthetic(tmp_path, a_lo=a_lo)
    assert code == 0
    assert (figures["lo_if_isolation_db"] >= 45.0) == (margin > 0)


@pytest.mark.parametrize("error_mv", [-20.1, -19.9, 19.9, 20.1])
def test_common_mode_just_past_limit(tmp_path, error_mv):
    code, figures, _, _ = synthetic(tmp_path, cm=float(bench_param("vref")) + error_mv * 1e-3)
    assert code == 0
    assert figures["if_cm_error_mv"] == pytest.approx(error_mv, abs=0.01)


@pytest.mark.parametrize("current", [2.49e-3, 2.51e-3])
def test_current_just_past_limit(tmp_path, current):
    code, figures, _, _ = synthetic(tmp_path, current=current)
    assert code == 0
    assert figures["supply_current_ma"] == pytest.approx(current * 1e3, abs=1e-6)


def test_no_lo_fails(tmp_path):
    deck = deck_text(BENCH).replace(".param lo_gate_amplitude = ", ".param lo_gate_amplitude = 0 * ")
    code, figures, log, _ = synthetic(tmp_path, deck=deck)
    assert code != 0
    assert "no RF or LO tone" in log
    assert "conversion_gain_db" not in figures


def test_missing_cell_fails(tmp_path):
    code, figures, log = run_deck(tmp_path, assemble(deck_text(BENCH), "tt", ""))
    print(f"no gilbert: exit {code}, {figures}")
    assert code != 0
    assert "conversion_gain_db" not in figures
    assert re.search(r"unknown subckt|could not find", log, re.I)


# Headroom script

RESISTOR = """
 r3_cmc: A simulator independent device loaded with OSDI
     device              n.xg.xload.xr1.nr1
      model           xg.xload.xr1:res_rppd
        ids             ?????????
"""

DUMMY = ("n.xg.xpair.xd0.nsg13_", 0, 0, 0, 0)
PAIR = ("n.xg.xpair.xa_1.nsg13", 1e-3, 0.30)
QUAD = ("n.xg.xquad.xm1_1.nsg1", 5e-4, 0.15)

# One device drawn in the cell's own subcircuit, as in the flat RC-extracted view
NETLIST = """xg rfgp rfgn lop lon outp outn iref tg vref ib vdd 0 gilbert
.subckt gilbert RFP RFN LOP LON IFP IFN IBIAS TG VREF IB VDD VSS
X317 sa__a_1t0 RFP__label7xt0 tail__a_2t3 VSS__label0xt1 sg13_lv_nmos ad=0.57p w=3u l=0.13u pre_layout=0
X318 xtail_n2__a_n1t1 IBIAS__label3xt11 tail__a_2t82 VSS__label0xt173 sg13_lv_nmos ad=6.08p w=32u l=0.5u pre_layout=0
.ends gilbert
"""


def listing(*devices):
    """Write a 'show' listing of PSP devices, each (name, ids, vds) or (name, ids, vds, vgs, gm), and one rppd."""
    devices = [tuple(device) + (0.6, 0.01)[len(device) - 3:] for device in devices]

    def row(key, values):
        return f"{key:>11}" + "".join(f" {value!s:>21}" for value in values)
    lines = [" PSP103VA: A simulator independent device loaded with OSDI",
             row("device", [device[0] for device in devices]),
             row("model", ["x:sg13g2_lv_nmos_psp"] * len(devices))]
    for index, key in ((1, "ids"), (4, "gm"), (2, "vds"), (3, "vgs")):
        lines.append(row(key, [device[index] for device in devices]))
    return "\n".join(lines) + "\n" + RESISTOR


def least(text, instances):
    room, name, dummies, children = gilbert_headroom.headroom(gilbert_headroom.parse(text), instances)
    print(f"{instances}: {room * 1e3:.1f} mV at {name}, {dummies} dummies left out, children "
          f"{ {child: round(value[0] * 1e3, 1) for child, value in children.items()} }")
    return room, name, dummies, children


@pytest.mark.parametrize("order", ["pair first", "quad first"])
def test_headroom_picks_least_in_either_order(order):
    text = listing(PAIR, QUAD, DUMMY) if order == "pair first" else listing(QUAD, DUMMY, PAIR)
    room, name, dummies, children = least(text, ["xg"])
    assert dummies == 1
    assert name == QUAD[0]
    assert room == pytest.approx(0.15 - 2 * 5e-4 / 0.01)
    assert gilbert_headroom.child(name, "xg") == "xg.xquad"
    assert children["xg.xpair"] == (pytest.approx(0.30 - 2 * 1e-3 / 0.01), PAIR[0])


@pytest.mark.parametrize("order", ["lower first", "lower second"])
def test_headroom_picks_least_within_a_child_in_either_order(order):
    lower, higher = ("n.xg.xtail.xmco_2.nsg", 1e-3, 0.22), ("n.xg.xtail.xmco_1.nsg", 1e-3, 0.23)
    text = listing(lower, higher, PAIR) if order == "lower first" else listing(PAIR, higher, lower)
    room, name, _, children = least(text, ["xg"])
    assert name == lower[0]
    assert children["xg.xtail"] == (pytest.approx(0.02), lower[0])
    assert room == pytest.approx(0.02)


@pytest.mark.parametrize("instances, expected", [
    (["xg.xpair", "xg.xquad"], QUAD[0]),
    (["xg.xpair"], PAIR[0]),
    (["XG.XPAIR"], PAIR[0]),
])
def test_headroom_takes_dotted_instances(instances, expected):
    _, name, _, children = least(listing(PAIR, QUAD, DUMMY), instances)
    assert name == expected
    assert not children


def test_headroom_keeps_to_the_named_instance():
    bench = ("n.xbench_rf.nsg13_lv_", 7e-5, 0.01)
    neighbour = ("n.xg2.xpair.xa_1.nsg1", 1e-3, 0.05)
    room, name, _, _ = least(listing(bench, neighbour, PAIR), ["xg"])
    assert name == PAIR[0]
    with pytest.raises(gilbert_headroom.HeadroomError, match="no biased device under xg.xpai$"):
        least(listing(PAIR), ["xg.xpai"])


@pytest.mark.parametrize("vds, passes", [(0.249, False), (0.251, True)])
def test_headroom_just_past_limit(vds, passes):
    room, _, _, _ = least(listing(PAIR, ("n.xg.xquad.xm1_1.nsg1", 1e-3, vds)), ["xg"])
    assert (room >= 0.050) == passes


def test_headroom_skips_dummies_and_resistors():
    devices = gilbert_headroom.parse(listing(PAIR, QUAD, DUMMY))
    names = [name for name, _ in devices]
    assert DUMMY[0] in names and not any("nr1" in name for name in names)
    _, name, dummies, _ = least(listing(PAIR, QUAD, DUMMY), ["xg"])
    assert name != DUMMY[0] and dummies == 1


@pytest.mark.parametrize("order", ["pair first", "cascode first"])
def test_headroom_on_renumbered_devices(order):
    pair, cascode = ("n.xg.x317.nsg13_lv_nm", 7e-5, 0.30), ("n.xg.x318.nsg13_lv_nm", 1.6e-5, 0.02, 0.6, 4e-4)
    text = listing(pair, cascode) if order == "pair first" else listing(cascode, pair)
    room, name, _, children = least(text, ["xg"])
    assert name == cascode[0] and room == pytest.approx(0.02 - 2 * 1.6e-5 / 4e-4)
    assert not children and gilbert_headroom.child(name, "xg") is None
    detail = gilbert_headroom.describe(name, ["xg"], NETLIST)
    print(detail)
    assert detail == "D xtail_n2, G IBIAS, S tail, sg13_lv_nmos w=32u l=0.5u"


@pytest.mark.parametrize("netlist", ["", NETLIST.replace("X318", "X319"), NETLIST.replace(" gilbert\n", " other\n", 1),
                                     NETLIST.replace("VSS__label0xt173 ", "")])
def test_describe_without_the_device_line(netlist):
    assert gilbert_headroom.describe("n.xg.x318.nsg13_lv_nm", ["xg"], netlist) is None


def test_describe_leaves_children_alone():
    assert gilbert_headroom.describe(PAIR[0], ["xg"], NETLIST) is None


@pytest.mark.parametrize("text, instances, message", [
    ("", ["xg"], "no biased device under xg"),
    (listing(PAIR, QUAD), ["xg.xpair", "xg.xtail"], "no biased device under xg.xtail"),
    (listing(PAIR, QUAD).replace("0.01 ", "0.0x ", 1), ["xg"], "not a number"),
    (re.sub(r"^ +vgs .*\n", "", listing(PAIR, QUAD), flags=re.M), ["xg"], "has no vgs"),
    (re.sub(r"^( +vds +\S+) +\S+$", r"\1", listing(PAIR, QUAD), flags=re.M), ["xg"], "1 values for 2 devices"),
    (listing(PAIR, ("n.xg.xquad.xm1_1.nsg1", 5e-4, 0.15, 0.6, 0)), ["xg"], "conducts no drain current"),
])
def test_headroom_garbled_input_fails(text, instances, message):
    with pytest.raises(gilbert_headroom.HeadroomError, match=message) as caught:
        least(text, instances)
    print(caught.value)


def headroom_script(folder, *instances):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(HEADROOM), *instances], capture_output=True, text=True,
                            env=environment)
    print(result.stdout, result.stderr)
    return result


def test_headroom_script_output_and_missing_file(tmp_path):
    result = headroom_script(tmp_path, "xg")
    assert result.returncode != 0 and "is missing" in result.stderr
    (tmp_path / gilbert_headroom.DEVICES).write_text(listing(PAIR, QUAD, DUMMY))
    result = headroom_script(tmp_path, "xg")
    assert result.returncode == 0
    assert re.search(r"^least_headroom_mv = 50\.00$", result.stdout, re.M)
    assert f"least at {QUAD[0]} (under xg.xquad), with 1 dummies left out" in result.stdout
    assert re.search(r"^headroom: xg.xpair least 100\.00 mV at ", result.stdout, re.M)
    assert headroom_script(tmp_path).returncode == 2


def test_headroom_script_names_renumbered_device_by_its_nets(tmp_path):
    (tmp_path / gilbert_headroom.DEVICES).write_text(listing(("n.xg.x318.nsg13_lv_nm", 1e-3, 0.1)))
    result = headroom_script(tmp_path, "xg")
    assert result.returncode == 0 and "(D xtail_n2, G IBIAS" not in result.stdout
    (tmp_path / "cells.spice").write_text(NETLIST)
    result = headroom_script(tmp_path, "xg")
    assert result.returncode == 0
    assert "least at n.xg.x318.nsg13_lv_nm (D xtail_n2, G IBIAS, S tail, sg13_lv_nmos w=32u l=0.5u)" in result.stdout
    assert re.search(r"^least_headroom_mv = -100\.00$", result.stdout, re.M)


def test_headroom_script_garbled_listing_fails(tmp_path):
    (tmp_path / gilbert_headroom.DEVICES).write_text(listing(PAIR, QUAD).replace("0.01 ", "0.0x ", 1))
    result = headroom_script(tmp_path, "xg")
    assert result.returncode == 1 and "not a number" in result.stderr
    assert "least_headroom_mv" not in result.stdout


# Gain hand check of the cell at tt

def load_impedance(folder, frequency):
    """Return the impedance of one if_load side at a frequency, with the other side grounded."""
    deck = "\n".join([
        "if_load impedance", header("tt"), design_cells(folder),
        "vdd vdd 0 0", "vn outn 0 0", "iac 0 outp dc 0 ac 1", "xload outp outn vdd 0 if_load",
        ".control", "set num_threads=1", f"ac lin 1 {frequency} {frequency}",
        "let z = mag(v(outp))", "echo impedance = $&z", ".endc", ".end"])
    code, figures, log = run_deck(Path(folder) / "load", deck)
    assert code == 0 and "impedance" in figures, log[-2000:]
    return figures["impedance"]


def switching_factor(amplitude, slope):
    """Fundamental of tanh(v / (2 slope)) under a cosine of the given peak, over that of a square wave."""
    steps = 4000
    total = 0.0
    for step in range(steps):
        angle = math.pi * (step + 0.5) / steps
        total += math.tanh(amplitude * math.cos(angle) / (2 * slope)) * math.cos(angle)
    return total * (math.pi / steps) / 2


def division(devices, omega):
    """Return g_q / |g_q + g_ds + j w C| at SA and its parts. The schematic cell carries no routing."""
    def side(prefix):
        chosen = [values for name, values in devices.items() if name.startswith(prefix)]
        assert chosen, f"no device named {prefix}*"
        return chosen
    pair, bleeders = side("n.xg.xpair.xa_"), side("n.xg.xbleeder.xa_")
    quad = side("n.xg.xquad.xm1_") + side("n.xg.xquad.xm2_")
    g_quad = sum(device["gm"] + device["gmb"] + device["gds"] for device in quad)
    g_out = sum(device["gds"] for device in pair + bleeders)
    c_node = sum(device["cdd"] + device["cjd"] + device["cgdol"] for device in pair + bleeders)
    c_node += sum(device["css"] + device["cjs"] + device["cgsol"] for device in quad)
    return g_quad / abs(complex(g_quad + g_out, omega * c_node)), g_quad, g_out, c_node


# The hand value leaves out the RF current that the running LO takes into the 5.5 GHz image at
# the common-source node, about 13 %, so it reads about 25 % high, at the edge of the band.
def test_gain_against_hand_value(tmp_path):
    cells = design_cells(tmp_path, names=("gilbert",))
    code, figures, log = run_deck(tmp_path, assemble(deck_text(BENCH), "tt", cells))
    assert code == 0 and not errors(log), errors(log) or log[-2000:]
    print(f"bench at tt on the schematic: {figures}")
    devices = dict(gilbert_headroom.parse((tmp_path / gilbert_headroom.DEVICES).read_text()))
    pair = [values for name, values in devices.items() if name.startswith("n.xg.xpair.xa_")]
    quad = [values for name, values in devices.items() if name.startswith(("n.xg.xquad.xm1_", "n.xg.xquad.xm2_"))]
    entry = corner("tt")["params"]
    omega = 2 * math.pi * entry["rf_frequency"]

    # Pair transconductance and the current division at SA at the LO crossing
    gm = sum(device["gm"] for device in pair)
    crossing, g_quad, g_out, c_node = division(devices, omega)

    # IF load of one side, the specification's load and the loop's sense gates on that side included
    z_cell = load_impedance(tmp_path, entry["if_frequency"])
    omega_if = 2 * math.pi * entry["if_frequency"]
    sense = [values for name, values in devices.items() if name.startswith("n.xg.xloop.xsp.xa_")]
    assert sense, "no sense device of the loop on OUTP"
    c_sense = sum(device["cgg"] for device in sense)
    z_side = 1 / abs(1 / z_cell + 2 / entry["if_load_resistance"]
                     + 1j * omega_if * (entry["if_load_capacitance"] + c_sense))

    # Switching at the measured gate amplitude, with the crossing's ID / gm as the tanh slope
    slope = sum(abs(device["ids"]) for device in quad) / sum(device["gm"] for device in quad)
    switching = switching_factor(figures["lo_gate_vpd"], slope)

    # AC coupling of the RF pin to the pair's gates, the drain overlap multiplied by the gain to SA
    sizes = re.search(r"^xcouple_p rfp rfgp cap_cmim w=([\d.]+)u l=([\d.]+)u$", COMMON.read_text(), re.M)
    assert sizes, "no coupling capacitor xcouple_p in the bench"
    width, length = float(sizes.group(1)), float(sizes.group(2))
    coupling_cap = (CAP_AREA * width * length + CAP_PERIMETER * 2 * (width + length)) * 1e-15
    miller = 1 + gm / abs(complex(g_quad + g_out, omega * c_node))
    gate_cap = sum(device["cgg"] + device["cgsol"] + miller * device["cgdol"] for device in pair)
    coupling = coupling_cap / (coupling_cap + gate_cap)

    bench = 10 ** (figures["conversion_gain_db"] / 20)
    hand = 2 / math.pi * gm * z_side * crossing * switching * coupling
    print(f"sense gates {c_sense * 1e15:.1f} fF on each IF side")
    print(f"gm {gm * 1e3:.2f} mS, |Z| {z_side:.0f} ohm, g_q {g_quad * 1e3:.2f} mS, g_ds {g_out * 1e3:.2f} mS, "
          f"C {c_node * 1e15:.1f} fF, division {crossing:.3f}, switching {switching:.3f} at "
          f"{figures['lo_gate_vpd']:.3f} V, coupling {coupling:.3f}")
    print(f"hand {hand:.3f} ({20 * math.log10(hand):.2f} dB) against bench {bench:.3f} "
          f"({figures['conversion_gain_db']:.2f} dB), ratio {hand / bench:.3f}")
    assert 0.75 <= hand / bench <= 1.25
