"""I/Q down-converter schematic against second simulations"""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import DESIGN, ROOT
from decks import assemble, errors, netlist_devices, run_deck
from test_gilbert import deck_text
from vanquad import design, iq

BENCH = ROOT / "benches" / "iq.sp"
POST = ROOT / "benches" / "iq_post.py"
IRR_BENCH = ROOT / "benches" / "irr_direct_block.sp"
IRR_POST = ROOT / "benches" / "irr_direct_post.py"
GILBERT = ROOT / "benches" / "gilbert.sp"
CELL = "iq_downconverter_cell"


@pytest.fixture(scope="module")
def netlist():
    return design.load(DESIGN)["iq_downconverter"].netlist("tests")


def subcircuit(text, name):
    match = re.search(rf"^\.subckt {name} .*?^\.ends {name}$", text, re.M | re.S)
    assert match, f"the netlist has no subcircuit {name}"
    return match.group(0)


def instance(text, name):
    match = re.search(rf"^X{name} (.*)$", subcircuit(text, "iq_downconverter"), re.M)
    assert match, f"iq_downconverter has no instance X{name}"
    return match.group(1).split()


def post(script, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(script)], capture_output=True, text=True, cwd=ROOT, env=environment)
    print(result.stdout, result.stderr)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)
               if re.fullmatch(r"[-+.\deE]+", value)}
    return result.returncode, figures


def run_block(folder, cells, deck=None, script=POST, corner="tt"):
    """Run a block deck at a corner and then its post script; return both exits and all figures."""
    code, figures, log = run_deck(folder, assemble(deck or BENCH.read_text(), corner, cells), timeout=1200)
    print(f"{folder.name}: exit {code}, {errors(log)}")
    post_code, found = post(script, folder)
    figures.update(found)
    return code, post_code, figures


def in_parallel(*jobs):
    with ThreadPoolExecutor(len(jobs)) as pool:
        return list(pool.map(lambda job: job[0](*job[1:]), jobs))


# Wiring

def test_cells_take_the_polyphase_outputs_in_the_project_sense(netlist):
    poly = dict(zip(["IN1", "IN2", "IN3", "IN4", "OUT1", "OUT2", "OUT3", "OUT4", "VSS"], instance(netlist, "POLY")))
    cell = ["RFP", "RFN", "LOP", "LON", "IFP", "IFN", "IBIAS", "TG", "VREF", "IB", "VDD", "VSS"]
    i_cell = dict(zip(cell, instance(netlist, "I")))
    q_cell = dict(zip(cell, instance(netlist, "Q")))
    assert (i_cell["LOP"], i_cell["LON"]) == (poly["OUT1"], poly["OUT3"])
    assert (q_cell["LOP"], q_cell["LON"]) == (poly["OUT4"], poly["OUT2"])
    assert (i_cell["IFP"], i_cell["IFN"], q_cell["IFP"], q_cell["IFN"]) == ("IFIP", "IFIN", "IFQP", "IFQN")
    for shared in ("RFP", "RFN", "IBIAS", "TG", "VREF", "VDD", "VSS"):
        assert i_cell[shared] == q_cell[shared], shared
    assert i_cell["IB"] != q_cell["IB"]


def test_block_has_no_ideal_element_and_no_multiplier(netlist):
    for line in netlist.splitlines():
        if line and not line.startswith(("*", ".")):
            assert line.startswith("X"), line
            assert not re.search(r"\bm\s*=", line), line
    assert re.search(r"^\.subckt iq_downconverter RFP RFN LOP LON IFIP IFIN IFQP IFQN IBIAS VDD VSS$", netlist, re.M)


def test_committed_netlist_is_the_generated_one(netlist):
    committed = (ROOT / "netlists" / "iq_downconverter.spice").read_text()
    assert committed.split("\n", 2)[2] == netlist.split("\n", 2)[2]


def test_reference_units_are_shared_by_both_tails(netlist):
    tail = netlist_devices_from(netlist, f"{CELL}_tail")
    reference = [name for name in tail if name.startswith("MR_")]
    output = [name for name in tail if name.startswith("MO_")]
    assert len(reference) == 2 and len(output) >= 40
    assert instance(netlist, "I")[7] == instance(netlist, "Q")[7] == "TG"


def netlist_devices_from(text, name, tmp=None):
    body = subcircuit(text, name)
    devices = {}
    for line in body.splitlines()[1:-1]:
        fields = line.split()
        devices[fields[0][1:]] = fields[1:]
    return devices


# Sense, gain and current against the gilbert bench

def swapped_q(netlist):
    """The block with the Q cell's LO pins exchanged, so that Q leads I."""
    line = "XQ " + " ".join(instance(netlist, "Q"))
    fields = line.split()
    fields[3], fields[4] = fields[4], fields[3]
    return netlist.replace(line, " ".join(fields))


def split_supplies(netlist):
    """The block with each cell's supply on a port of its own, so that a deck can read the cells' currents."""
    text = netlist
    for name, supply in (("I", "VDD_I"), ("Q", "VDD_Q")):
        line = f"X{name} " + " ".join(instance(netlist, name))
        fields = line.split()
        fields[-3] = supply
        text = text.replace(line, " ".join(fields))
    ports = ".subckt iq_downconverter RFP RFN LOP LON IFIP IFIN IFQP IFQN IBIAS VDD VSS"
    assert ports in text
    return text.replace(ports, ports + " VDD_I VDD_Q", 1)


@pytest.fixture(scope="module")
def block_tt(netlist, tmp_path_factory):
    """The iq bench at tt on the block with split supplies, and on the block with the Q LO pins swapped."""
    folder = tmp_path_factory.mktemp("iq_tt")
    deck = BENCH.read_text().replace(" ibias vdd 0 iq_downconverter\n",
                                     " ibias vdd 0 vdd_i vdd_q iq_downconverter\nvsi vdd vdd_i 0\nvsq vdd vdd_q 0\n")
    assert "vsi vdd vdd_i 0" in deck
    deck = deck.replace("echo core_current_ma = $&core_current_ma", """echo core_current_ma = $&core_current_ma
let cells_i = integ(i(vsi))
let cells_q = integ(i(vsq))
let cell_i_ma = 1e3 * (cells_i[last] - cells_i[middle]) / period
let cell_q_ma = 1e3 * (cells_q[last] - cells_q[middle]) / period
echo cell_i_ma = $&cell_i_ma
echo cell_q_ma = $&cell_q_ma""")
    assert "cell_i_ma" in deck
    normal, swapped = in_parallel((run_block, folder / "normal", split_supplies(netlist), deck),
                                  (run_block, folder / "swapped", swapped_q(netlist)))
    return normal, swapped


def test_block_runs_in_the_project_sense(block_tt):
    code, post_code, figures = block_tt[0]
    assert code == 0 and post_code == 0
    assert figures["rf_above_lo_selected"] == 1
    assert figures["phase_error_deg"] < 2.0


def test_swapped_q_lo_fails_the_sense(block_tt):
    code, post_code, figures = block_tt[1]
    assert code == 0
    assert post_code == 3
    assert figures["rf_above_lo_selected"] == 0
    assert figures["phase_error_deg"] > 170.0


def gilbert_at(folder, block, cells):
    """The gilbert bench on the block's own cell, with the block's common modes, VREF and gate amplitude."""
    deck = deck_text(GILBERT)
    replacements = {
        r"^erfcm rfcm 0 rfcm_diode 0 1$": f"vrfcm_block rfcm 0 {block['rf_cm_v']}",
        r"^elocm locm 0 locm_diode 0 1$": f"vlocm_block locm 0 {block['lo_cm_v']}",
        r"^\.param vref = \S+$": f".param vref = {block['vref_v']}",
        r"^\.param lo_gate_amplitude = \S+$": f".param lo_gate_amplitude = {block['i_gate_vpd'] / 2}",
    }
    for pattern, text in replacements.items():
        deck, count = re.subn(pattern, text, deck, flags=re.M)
        assert count == 1, pattern
    deck = deck.replace(" gilbert\n", f" {CELL}\n", 1)
    code, figures, log = run_deck(folder, assemble(deck, "tt", cells), timeout=1200)
    print(f"gilbert at the block's bias: exit {code}, {figures}, {errors(log)}")
    assert code == 0, errors(log)
    return figures


@pytest.fixture(scope="module")
def gilbert_tt(netlist, block_tt, tmp_path_factory):
    return gilbert_at(tmp_path_factory.mktemp("gilbert_tt"), block_tt[0][2], netlist)


def test_gain_agrees_with_the_gilbert_bench(block_tt, gilbert_tt):
    block = block_tt[0][2]
    print(f"block I gain {block['gain_i_db']:.3f} dB, gilbert bench {gilbert_tt['conversion_gain_db']:.3f} dB "
          f"at {block['i_gate_vpd']:.3f} V peak differential on the gates")
    assert block["gain_i_db"] == pytest.approx(gilbert_tt["conversion_gain_db"], abs=0.5)


def test_core_current_is_the_sum_of_the_cells_and_the_bias(block_tt, gilbert_tt):
    block = block_tt[0][2]
    bias = block["core_current_ma"] - block["cell_i_ma"] - block["cell_q_ma"]
    cells = 2 * gilbert_tt["supply_current_ma"]
    print(f"core {block['core_current_ma']:.4f} mA; cells in the block {block['cell_i_ma']:.4f} + "
          f"{block['cell_q_ma']:.4f} mA, by the gilbert bench {cells:.4f} mA; bias network {1e3 * bias:.2f} uA")
    assert 0.0 < bias < 0.040
    assert block["core_current_ma"] == pytest.approx(cells + bias, rel=0.01)


# Image rejection, direct against computed

def skewed(netlist, capacitance):
    """The block with a capacitor on each of the Q cell's LO gates, which turns the Q LO by a few degrees
    and keeps it differential, as an LO phase error does."""
    plus, minus = instance(netlist, "Q")[2:4]
    lines = [f"XSKEW{index} {gate} VSS cap_cmim w={capacitance}u l={capacitance}u"
             for index, gate in enumerate((plus, minus))]
    return netlist.replace(".ends iq_downconverter", "\n".join(lines) + "\n.ends iq_downconverter", 1)


IRR_MISS = pytest.mark.xfail(strict=True, reason="listed miss vanquad:miss:irr_direct_block: the image sees about 1.2 "
                                                 "times the I/Q phase error that the RF sees")


def irr_run(folder, cells):
    code, post_code, figures = run_block(folder, cells, deck=IRR_BENCH.read_text(), script=IRR_POST)
    assert code == 0 and post_code == 0
    return figures


@pytest.fixture(scope="module")
def irr_tt(netlist, tmp_path_factory):
    folder = tmp_path_factory.mktemp("irr_tt")
    return in_parallel((irr_run, folder / "block", netlist), (irr_run, folder / "skewed", skewed(netlist, 2.6)))


@IRR_MISS
def test_direct_and_computed_irr_agree_with_a_skewed_lo(irr_tt):
    figures = irr_tt[1]
    print(f"skewed LO: direct {figures['irr_direct_db']:.2f} dB, computed {figures['irr_computed_db']:.2f} dB, "
          f"phase error {figures['phase_error_deg']:.2f} deg")
    assert abs(figures["phase_error_deg"]) > 1.0
    assert abs(figures["irr_difference_db"]) <= 1.0


@IRR_MISS
def test_direct_and_computed_irr_agree_on_the_block(irr_tt):
    figures = irr_tt[0]
    print(f"block: direct {figures['irr_direct_db']:.2f} dB, computed {figures['irr_computed_db']:.2f} dB")
    assert abs(figures["irr_difference_db"]) <= 1.0


# Design review R16: the loops hold each cell's quad current

def unbalanced(netlist, scale):
    """The block with the Q cell's bleeders drawn scale times as wide as the I cell's."""
    cell = subcircuit(netlist, CELL)
    bleeder = subcircuit(netlist, f"{CELL}_bleeder")
    wider, count = re.subn(r"^(X[AB]_\d+ .*?)w=([\d.]+)u",
                           lambda match: f"{match.group(1)}w={float(match.group(2)) * scale:.4f}u", bleeder,
                           flags=re.M)
    assert count >= 8
    wider = wider.replace(f"{CELL}_bleeder", f"{CELL}_bleeder_q")
    copy = cell.replace(f"{CELL}_bleeder", f"{CELL}_bleeder_q").replace(f" {CELL} ", f" {CELL}_q ")
    copy = copy.replace(f".ends {CELL}", f".ends {CELL}_q")
    line = "XQ " + " ".join(instance(netlist, "Q"))
    text = netlist.replace(line, line.rsplit(" ", 1)[0] + f" {CELL}_q")
    return text + "\n" + copy + "\n" + wider + "\n"


@pytest.fixture(scope="module")
def r16_tt(netlist, block_tt, tmp_path_factory):
    folder = tmp_path_factory.mktemp("r16_tt")
    return run_block(folder / "wide", unbalanced(netlist, 1.05))


@pytest.mark.xfail(strict=True, reason="listed miss vanquad:miss:r16_bleeder_unbalance: the Q cell's bleeders 5 % wide "
                                       "move the phase error by 0.29 degree")
def test_unbalanced_bleeders_move_the_phase_error_little(block_tt, r16_tt):
    balanced, wide = block_tt[0][2], r16_tt[2]
    assert r16_tt[0] == 0 and r16_tt[1] == 0
    shift = wide["phase_error_signed_deg"] - balanced["phase_error_signed_deg"]
    print(f"Q bleeders 5 % wide: phase error {balanced['phase_error_signed_deg']:.3f} -> "
          f"{wide['phase_error_signed_deg']:.3f} deg, gain error {balanced['gain_error_db']:.3f} -> "
          f"{wide['gain_error_db']:.3f} dB")
    assert abs(shift) <= 0.2
