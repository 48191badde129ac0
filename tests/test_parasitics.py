"""Per-net parasitics report"""

import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ROOT
from vanquad.parasitics import (Budget, CrossCheck, Pair, ParasiticsError, net_loads, read_budgets,
                                read_configuration, read_extraction, simulate, value)

CASES = Path(__file__).resolve().parent / "cases" / "parasitics"
FEMTO = 1e-15


def loads_of(cell):
    extraction = read_extraction(CASES / f"{cell}.spice", cell)
    loads = net_loads(extraction)
    for net, load in loads.items():
        print(f"  {cell} {net}: {load.total / FEMTO:.3f} fF, self {load.self_capacitance / FEMTO:.3f} fF")
    return extraction, loads


def command(tmp_path, cells, *extra, budgets=None, cross="fragments.D1", designs=None, pending=""):
    """Run the report on the case netlists from the project folder and echo what it prints."""
    listing = tmp_path / "pending"
    listing.write_text(pending)
    extra = ("--pending", str(listing), *extra)
    if budgets is None:
        budgets = tmp_path / "budgets.toml"
        budgets.write_text("matched_percent = 2.0\n")
    config = tmp_path / "cfg.toml"
    listed = ", ".join(f'"{cell}"' for cell in cells)
    config.write_text(f'name = "cases"\n\n[library]\ncells = [{listed}]\n')
    out = tmp_path / "parasitics.md"
    arguments = [str(config), "--out", str(out), "--netlists", str(CASES), "--budgets", str(budgets),
                 "--designs", *(designs or [str(CASES / "design.toml")]), "--cross-check", cross, *extra]
    print("running python -m vanquad.parasitics", " ".join(arguments))
    done = subprocess.run([sys.executable, "-m", "vanquad.parasitics", *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    print(done.stdout)
    print(done.stderr)
    return done, out


# Number reader

@pytest.mark.parametrize("text, expected", [("2e-15", 2e-15), ("1.5f", 1.5e-15), ("3pF", 3e-12), ("4.5fF", 4.5e-15),
                                            ("1m", 1e-3), (".5", 0.5)])
def test_value_reads_suffixes(text, expected):
    print(f"{text} -> {value(text, 'f')}")
    assert value(text, "f") == pytest.approx(expected)


@pytest.mark.parametrize("text", ["4.1.7e-15", "abc", "f", "1e-15x", ""])
def test_value_refuses_garble(text):
    print(f"refusing {text!r}")
    with pytest.raises(ValueError, match="is not a number"):
        value(text, "f")


# Fragment merging

def test_fragments_merge_into_nets():
    print("merging the pieces of fragments")
    extraction, loads = loads_of("fragments")
    assert extraction.ports == ["D1", "D2", "G1", "G2", "S", "VSS"]
    assert extraction.wiring == pytest.approx(22.7 * FEMTO)
    expected = {"D2": 2.5, "S": 2.75, "VSS": 0.5, "untied_substrate": 0.25, "G1": 0.4}
    assert {net: amount / FEMTO for net, amount in loads["D1"].split.items()} == pytest.approx(expected)
    assert loads["D1"].total == pytest.approx(6.4 * FEMTO)
    assert loads["D1"].self_capacitance == pytest.approx(3.0 * FEMTO)
    totals = {"D2": 6.4, "G1": 2.4, "G2": 2.4, "S": 5.75, "VSS": 11.8}
    assert {net: loads[net].total / FEMTO for net in totals} == pytest.approx(totals)
    assert all(loads[net].self_capacitance == 0 for net in totals)


def test_device_lines_are_left_out_of_the_copy():
    extraction, _ = loads_of("fragments")
    print(f"{len(extraction.lines)} lines kept for the cross-check")
    assert not [line for line in extraction.lines if line.lower().startswith("x")]
    assert "Cw7 D1__label4xn2 G1__label1xt0 0.4e-15" in extraction.lines


# Internal nets of a block

def test_internal_net_is_found_and_summed_with_its_pieces():
    extraction = read_extraction(CASES / "block.spice", "block")
    loads = net_loads(extraction, ["SA", "SB", "xloop_x"])
    for net in ("SA", "SB", "xloop_x"):
        print(f"  block {net}: {loads[net].total / FEMTO:.3f} fF, self {loads[net].self_capacitance / FEMTO:.3f} fF")
    assert loads["SA"].internal and not loads["IFP"].internal
    expected = {"tail": 4.0, "VSS": 3.0, "SB": 1.0, "xloop_x": 0.5, "IFP": 1.5}
    assert {net: amount / FEMTO for net, amount in loads["SA"].split.items()} == pytest.approx(expected)
    assert loads["SA"].total == pytest.approx(10.0 * FEMTO)
    assert loads["SA"].self_capacitance == pytest.approx(2.0 * FEMTO)
    assert loads["SB"].total == pytest.approx(9.79 * FEMTO)
    assert loads["xloop_x"].total == pytest.approx(1.0 * FEMTO)
    assert loads["IFP"].split["SA"] == pytest.approx(1.5 * FEMTO)


def test_internal_net_is_named_as_asked():
    extraction = read_extraction(CASES / "block.spice", "block")
    upper, lower = net_loads(extraction, ["SA"]), net_loads(extraction, ["sa"])
    print(f"SA {upper['SA'].total / FEMTO:.3f} fF, sa {lower['sa'].total / FEMTO:.3f} fF")
    assert upper["SA"].total == lower["sa"].total
    assert "sa" not in upper and "SA" not in lower


@pytest.mark.parametrize("first, second, limit, met", [("SA", "SB", 2.0, False), ("SB", "SA", 2.0, False),
                                                       ("SA", "SB", 2.2, True), ("SB", "SA", 2.2, True)])
def test_internal_pair_in_both_orders(first, second, limit, met):
    loads = net_loads(read_extraction(CASES / "block.spice", "block"), [first, second])
    pair = Pair("block", first, second, loads[first].total, loads[second].total, limit)
    print(f"{first} {pair.first_value / FEMTO:.2f} fF, {second} {pair.second_value / FEMTO:.2f} fF, "
          f"{pair.percent:.3f} % against {limit} %")
    assert pair.percent == pytest.approx(2.1)
    assert pair.met == met


def test_missing_internal_net_fails():
    extraction = read_extraction(CASES / "block.spice", "block")
    message = "block has no port or internal net SC, xloop_y, which a budget"
    with pytest.raises(ParasiticsError, match=message) as caught:
        net_loads(extraction, ["SA", "SC", "xloop_y"])
    print(f"  {caught.value}")


def test_port_is_not_found_in_another_case():
    extraction = read_extraction(CASES / "block.spice", "block")
    with pytest.raises(ParasiticsError, match="has no port or internal net vss"):
        net_loads(extraction, ["vss"])


def test_nets_that_differ_only_in_case_fail(tmp_path):
    path = tmp_path / "cased.spice"
    path.write_text(".subckt cased A VSS\nCw0 sa VSS 1.0e-15\nCw1 Sa A 1.0e-15\n.ends cased\n")
    print("reading nets sa and Sa")
    with pytest.raises(ParasiticsError, match="has the nets Sa, sa, which differ only in case, so SA is ambiguous"):
        net_loads(read_extraction(path, "cased"), ["SA"])


# Budgets

def test_budget_just_under_passes_and_just_over_fails():
    _, loads = loads_of("pair_budget")
    under = Budget("pair_budget", "D1", loads["D1"].total, 15.0)
    over = Budget("pair_budget", "D2", loads["D2"].total, 15.0)
    print(f"D1 {under.value / FEMTO:.3f} fF met {under.met}, D2 {over.value / FEMTO:.3f} fF met {over.met}")
    assert under.met
    assert not over.met


# Matched pairs

@pytest.mark.parametrize("cell, first, second, met", [
    ("pair_over_first", "D1", "D2", False),
    ("pair_over_last", "D1", "D2", False),
    ("pair_over_first", "G1", "G2", True),
    ("pair_over_last", "G1", "G2", True),
])
def test_pair_limit_in_both_orders(cell, first, second, met):
    _, loads = loads_of(cell)
    pair = Pair(cell, first, second, loads[first].total, loads[second].total, 2.0)
    print(f"{cell} {first} {pair.first_value / FEMTO:.2f} fF, {second} {pair.second_value / FEMTO:.2f} fF, "
          f"{pair.percent:.3f} %")
    assert pair.percent == pytest.approx(2.1 if not met else 1.9)
    assert pair.met == met


# Unreadable inputs

@pytest.mark.parametrize("cell, message", [
    ("missing", "extracted netlist not found"),
    ("garbled_value", r"garbled_value.spice:12: capacitor line 'Cw1 D1__label4xn1 VSS 4.1.7e-15' cannot be read"),
    ("garbled_line", r"garbled_line.spice:6: capacitor line 'Cw1 D2__label5xt0 4.0e-15' needs two nodes and a value"),
    ("garbled_element", r"garbled_element.spice:6: cannot read 'Lw0 D2__label5xt0 D2 1.0e-9'"),
    ("no_capacitors", "port net D1 of no_capacitors has devices but no wiring capacitor"),
])
def test_unreadable_netlist_fails(cell, message):
    print(f"reading {cell}")
    with pytest.raises(ParasiticsError, match=message) as caught:
        net_loads(read_extraction(CASES / f"{cell}.spice", cell))
    print(f"  {caught.value}")


def test_wrong_subcircuit_fails():
    print("reading fragments as pair_budget")
    with pytest.raises(ParasiticsError, match="expected .subckt pair_budget"):
        read_extraction(CASES / "fragments.spice", "pair_budget")


@pytest.mark.parametrize("text, message", [
    (None, "budget file not found"),
    ("[pair_budget]\nD1 = 15.0\n", "matched_percent must be a positive number"),
    ("matched_percent = 2.0\n[pair_budget]\nD1 = \"wide\"\n", r"\[pair_budget\] D1 must be a positive number"),
    ("matched_percent = 2.0\n[pair_budget\n", "not valid TOML"),
])
def test_bad_budgets_fail(tmp_path, text, message):
    path = tmp_path / "budgets.toml"
    if text is not None:
        path.write_text(text)
    print(f"budgets {text!r}")
    with pytest.raises(ParasiticsError, match=message):
        read_budgets(path)


# AC cross-check

def test_cross_check_agrees_with_known_capacitors(tmp_path):
    extraction, loads = loads_of("fragments")
    simulated = simulate(extraction, "D1", folder=tmp_path)
    check = CrossCheck("fragments", "D1", loads["D1"].total, simulated)
    print(f"summed {check.summed / FEMTO:.3f} fF, simulated {simulated / FEMTO:.3f} fF, {check.percent:.3f} %")
    assert simulated == pytest.approx(6.4 * FEMTO, rel=0.01)
    assert check.met


@pytest.mark.parametrize("summed, met", [(6.4 * 1.049, True), (6.4 * 1.051, False), (6.4 * 0.951, True),
                                         (6.4 * 0.949, False), (6.4 + 3.0, False)])
def test_cross_check_catches_missummed_value(summed, met):
    check = CrossCheck("fragments", "D1", summed * FEMTO, 6.4 * FEMTO)
    print(f"summed {summed:.3f} fF against 6.400 fF, {check.percent:.2f} %, met {check.met}")
    assert check.met == met


def test_cross_check_refuses_unknown_port(tmp_path):
    extraction, _ = loads_of("fragments")
    with pytest.raises(ParasiticsError, match="has no port OUTP"):
        simulate(extraction, "OUTP", folder=tmp_path)


# Command line

def test_command_passes_within_budgets(tmp_path):
    budgets = tmp_path / "budgets.toml"
    budgets.write_text("matched_percent = 2.0\n\n[fragments]\nD1 = 6.5\nD2 = 6.5\n")
    done, out = command(tmp_path, ["fragments"], budgets=budgets)
    assert done.returncode == 0
    text = out.read_text()
    assert text.startswith("Made by `python -m vanquad.parasitics ")
    assert " at commit " in text.splitlines()[0]
    assert "| D1 | 6.40 | 3.00 | 6.50 | met |" in text
    assert "| fragments D1 | 6.40 | 6.40 | 0.00 | 5.00 | agrees |" in text
    assert "parasitics: PASS" in done.stdout


def test_command_reports_every_miss(tmp_path):
    done, out = command(tmp_path, ["pair_budget", "pair_over_first", "pair_over_last", "fragments"],
                        budgets=CASES / "budgets.toml")
    assert done.returncode == 1
    text = out.read_text()
    assert "| D1 | 14.99 | 0.00 | 15.00 | met |" in text
    assert "| D2 | 15.01 | 0.00 | 15.00 | **missed** |" in text
    assert "| D1 / D2 | 10.00 | 9.79 | 2.10 | 2.00 | **past** |" in text
    assert "| D1 / D2 | 9.79 | 10.00 | 2.10 | 2.00 | **past** |" in text
    assert "| G1 / G2 | 9.81 | 10.00 | 1.90 | 2.00 | within |" in text
    assert "3 items missed:" in text
    assert "parasitics: FAIL" in done.stdout


def test_command_fails_on_a_floating_net(tmp_path):
    done, out = command(tmp_path, ["floating"], cross="floating.D1")
    assert done.returncode == 1
    assert "| floating D1 | 6.00 | 5.50 | 9.09 | 5.00 | **differs** |" in out.read_text()


def test_command_judges_a_block_with_internal_nets(tmp_path):
    budgets = tmp_path / "budgets.toml"
    budgets.write_text("matched_percent = 2.0\n\n[block]\nSA = 10.01\nSB = 9.78\n")
    done, out = command(tmp_path, ["block"], budgets=budgets, cross="block.RFP",
                        designs=[str(CASES / "block.toml")])
    assert done.returncode == 1
    text = out.read_text()
    assert "| SA (internal) | 10.00 | 2.00 | 10.01 | met |" in text
    assert "| SB (internal) | 9.79 | 0.00 | 9.78 | **missed** |" in text
    assert "| SA / SB | 10.00 | 9.79 | 2.10 | 2.00 | **past** |" in text
    for pair in ("| IFP / IFN | 2.50 | 2.50 | 0.00 |", "| LOP / LON | 2.00 | 2.00 | 0.00 |",
                 "| RFP / RFN | 2.00 | 2.00 | 0.00 |"):
        assert pair in text
    assert "| block RFP | 2.00 | 2.00 | 0.00 | 5.00 | agrees |" in text
    assert "2 items missed:" in text


def test_command_refuses_a_budget_on_a_missing_internal_net(tmp_path):
    budgets = tmp_path / "budgets.toml"
    budgets.write_text("matched_percent = 2.0\n\n[block]\nSC = 10.0\n")
    done, out = command(tmp_path, ["block"], budgets=budgets, cross="block.RFP",
                        designs=[str(CASES / "block.toml")])
    assert done.returncode == 2
    assert "block.spice: block has no port or internal net SC, which a budget or matched pair names" in done.stderr
    assert not out.exists()


@pytest.mark.parametrize("cells, designs, budgets, message", [
    (["fragments", "missing"], None, None, "missing.spice: extracted netlist not found"),
    (["fragments", "garbled_value"], None, None, "cannot be read"),
    (["fragments", "bare_pair"], None, None, "bare_pair has no wiring capacitor on D1, D2, G2"),
    (["fragments", "nowhere"], None, None, "no design file holds cell nowhere"),
    (["fragments"], ["tests/cases/parasitics/absent.toml"], None, "absent.toml: design file not found"),
    (["fragments"], None, CASES / "budgets.toml", "gives budgets for pair_budget"),
    (["pair_over_first"], None, None, "the cross-check cell fragments is not in"),
])
def test_command_refuses_unreadable_inputs(tmp_path, cells, designs, budgets, message):
    done, out = command(tmp_path, cells, designs=designs, budgets=budgets)
    assert done.returncode == 2
    assert message in done.stderr
    assert "no report written" in done.stdout
    assert not out.exists()


def test_pending_row_holds_a_miss_open(tmp_path):
    pending = ("iq_downconverter:spec:*   not built\n"
               "vanquad:miss:wiring:pair_budget:D2   over budget, three attempts recorded\n"
               "vanquad:miss:wiring:pair_over_first:D1/D2   past 2 %\n"
               "vanquad:miss:wiring:pair_over_last:D1/D2   past 2 %\n")
    done, out = command(tmp_path, ["pair_budget", "pair_over_first", "pair_over_last", "fragments"],
                        budgets=CASES / "budgets.toml", pending=pending)
    assert done.returncode == 0
    assert "parasitics: OPEN" in done.stdout
    assert "(open in the pending list: over budget, three attempts recorded)" in out.read_text()


def test_miss_left_out_of_pending_still_fails(tmp_path):
    pending = "vanquad:miss:wiring:pair_budget:D2   over budget\n"
    done, out = command(tmp_path, ["pair_budget", "pair_over_first", "pair_over_last", "fragments"],
                        budgets=CASES / "budgets.toml", pending=pending)
    assert done.returncode == 1
    assert "parasitics: FAIL" in done.stdout


def test_pending_row_with_no_miss_fails(tmp_path):
    pending = "vanquad:miss:wiring:fragments:D1   no longer missed\n"
    done, out = command(tmp_path, ["fragments"], pending=pending)
    assert done.returncode == 1
    assert "pending row vanquad:miss:wiring:fragments:D1 names no miss" in done.stdout


@pytest.mark.parametrize("pending", ["vanquad:miss:wiring:fragments   no net\n",
                                     "vanquad:miss:wiring:fragments:D1\n"])
def test_garbled_pending_row_fails(tmp_path, pending):
    done, out = command(tmp_path, ["fragments"], pending=pending)
    assert done.returncode == 2
    assert "a wiring row must be" in done.stderr


def test_missing_pending_list_fails(tmp_path):
    listing = tmp_path / "absent"
    done, out = command(tmp_path, ["fragments"], "--pending", str(listing))
    assert done.returncode == 2
    assert "pending list not found" in done.stderr


def test_cell_without_layout_is_left_out_by_name(tmp_path, capsys):
    config = tmp_path / "cfg.toml"
    config.write_text('name = "cases"\n\n[library]\ncells = ["fragments"]\n\n'
                      '[[cell]]\nname = "block"\nlayout = ""\n\n[[cell]]\nname = "extra"\n')
    name, cells = read_configuration(config)
    assert (name, cells) == ("cases", ["fragments", "extra"])
    assert "block: no layout yet" in capsys.readouterr().out
