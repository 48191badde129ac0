"""Reduced extracted netlist"""

import subprocess
import sys

import pytest

from conftest import ROOT
from vanquad.reduce import ReduceError, read, reduce

FEMTO = 1e-15

CELL = """\
* cell, extracted by Magic
.subckt cell IN OUT BIAS VDD VSS
Rw0 VSS VSS__a1 2.5
Rw1 VSS__a1 VSS__a2 3.0
Rw2 OUT OUT__a1 12.0
Rw3 BIAS BIAS__a1 40.0
Rfloat0 net_1 0 1e15
Cw0 OUT__a1 VSS__a2 2e-15
Cw1 VSS__a1 VSS__a2 0.5e-15
Cw2 IN VSS__a1 1.5f
Cw3 BIAS__a1 OUT 0.25e-15
X0 OUT__a1 IN VSS__a1 VSS__a2 sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.13u pre_layout=0
X1 OUT__a1 IN VSS__a2 VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.13u pre_layout=0
X2 VSS__a2 IN OUT__a1 VSS sg13_lv_nmos ad=3p pd=8u as=1p ps=4u w=2u l=0.13u pre_layout=0
X3 OUT IN VSS VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.13u pre_layout=0
X4 VDD BIAS__a1 VDD VDD sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=1u l=1u pre_layout=0
X5 net_1 VDD VSS__a1 rppd l=7.445u w=2u b=0 postsim=1
X6 OUT__a1 VSS__a2 cap_cmim l=10u w=10u
.ends cell
"""


def write(tmp_path, text, name="cell.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def reduced(tmp_path, text, nets, fingers=True):
    netlist = read(write(tmp_path, text))
    result, summary = reduce(netlist, nets, fingers=fingers)
    print(f"reduced on {' '.join(nets)}: {summary}")
    for item in result.elements:
        print(f"  {item.line()}")
    return netlist, result, summary


def by_name(netlist):
    return {item.name: item for item in netlist.elements}


def mos(name, drain, source, w="2u", l="0.13u", model="sg13_lv_nmos", gate="G", bulk="VSS",
        junctions="ad=1p pd=4u as=2p ps=6u"):
    return f"{name} {drain} {gate} {source} {bulk} {model} {junctions} w={w} l={l} pre_layout=0\n"


def cell_of(*lines):
    return ".subckt cell D G S VSS\n" + "".join(lines) + ".ends cell\n"


# Resistors and capacitors

def test_named_net_resistors_collapse_and_signal_resistors_stay(tmp_path):
    _, result, summary = reduced(tmp_path, CELL, ["VSS"], fingers=False)
    elements = by_name(result)
    assert summary.resistors_collapsed == 2
    assert "Rw0" not in elements and "Rw1" not in elements
    assert elements["Rw2"].nodes == ["OUT", "OUT__a1"] and elements["Rw2"].text == "12.0"
    assert elements["Rw3"].nodes == ["BIAS", "BIAS__a1"]
    assert elements["Rfloat0"].nodes == ["net_1", "0"]
    assert elements["X0"].nodes == ["OUT__a1", "IN", "VSS", "VSS"]
    assert elements["X5"].nodes == ["net_1", "VDD", "VSS"]
    assert not [node for node in result.nodes() if node.startswith("VSS__")]


def test_capacitor_within_one_net_is_dropped_and_the_rest_kept(tmp_path):
    original, result, summary = reduced(tmp_path, CELL, ["VSS", "BIAS"], fingers=False)
    elements = by_name(result)
    print(f"capacitance {original.capacitance() / FEMTO:.3f} fF in, {result.capacitance() / FEMTO:.3f} fF out")
    assert "Cw1" not in elements
    assert summary.capacitors_dropped == 1
    assert summary.capacitance_dropped == pytest.approx(0.5 * FEMTO)
    assert elements["Cw0"].nodes == ["OUT__a1", "VSS"]
    assert elements["Cw2"].nodes == ["IN", "VSS"]
    assert elements["Cw3"].nodes == ["BIAS", "OUT"]
    assert original.capacitance() == pytest.approx(4.25 * FEMTO)
    assert result.capacitance() == pytest.approx(3.75 * FEMTO)


def test_total_capacitance_is_kept_when_no_capacitor_lies_within_a_net(tmp_path):
    original, result, summary = reduced(tmp_path, CELL, ["OUT", "BIAS"])
    assert summary.capacitors_dropped == 0
    assert result.count("c") == original.count("c") == 4
    assert result.capacitance() == pytest.approx(original.capacitance())


def test_kit_capacitor_on_a_collapsed_net_is_kept(tmp_path):
    _, result, _ = reduced(tmp_path, CELL, ["OUT", "VSS"])
    assert by_name(result)["X6"].nodes == ["OUT", "VSS"]


# MOS fingers

def test_fingers_on_one_set_of_nodes_merge_with_sums(tmp_path):
    _, result, summary = reduced(tmp_path, CELL, ["VSS", "OUT"])
    elements = by_name(result)
    assert summary.fingers_merged == 3
    assert result.count("mos") == 2
    merged = elements["X0"]
    assert merged.nodes == ["OUT", "IN", "VSS", "VSS"]
    assert merged.parameter("w") == "2u" and merged.parameter("l") == "0.13u" and merged.parameter("m") == "4"
    assert merged.parameter("ng") is None and merged.parameter("pre_layout") == "0"

    # X2 lies the other way round, so its drain junction counts on the merged device's source
    assert merged.parameter("ad") == "1p" and merged.parameter("pd") == "4u"
    assert merged.parameter("as") == "2.25p" and merged.parameter("ps") == "6.5u"


def test_fingers_stay_apart_while_a_terminal_is_still_a_piece(tmp_path):
    _, result, summary = reduced(tmp_path, CELL, ["VSS"])
    elements = by_name(result)
    print(f"{summary.fingers_merged} merged")
    assert summary.fingers_merged == 2
    assert elements["X0"].nodes == ["OUT__a1", "IN", "VSS", "VSS"] and elements["X0"].parameter("m") == "3"
    assert elements["X3"].nodes == ["OUT", "IN", "VSS", "VSS"] and elements["X3"].parameter("m") is None


def test_keep_fingers_leaves_every_device(tmp_path):
    original, result, summary = reduced(tmp_path, CELL, ["VSS", "OUT"], fingers=False)
    assert summary.fingers_merged == 0
    assert result.count("mos") == original.count("mos") == 5


@pytest.mark.parametrize("first, second", [("2u", "2.5u"), ("2.5u", "2u")])
def test_unequal_widths_stay_apart_in_both_orders(tmp_path, first, second):
    text = cell_of(mos("X0", "D", "S", w=first), mos("X1", "D", "S", w=second))
    _, result, summary = reduced(tmp_path, text, ["VSS"])
    assert summary.fingers_merged == 0
    assert [item.parameter("w") for item in result.elements] == [first, second]


@pytest.mark.parametrize("change", [{"l": "0.26u"}, {"model": "sg13_lv_pmos"}, {"gate": "D"}, {"bulk": "S"},
                                    {"drain": "G"}, {"junctions": "ad=1p pd=4u as=2p ps=6u ng=2"}])
def test_fingers_that_differ_in_one_respect_stay_apart(tmp_path, change):
    fields = {"drain": "D", "source": "S", **change}
    text = cell_of(mos("X0", "D", "S"), mos("X1", **fields))
    _, result, summary = reduced(tmp_path, text, ["VSS"])
    assert summary.fingers_merged == 0 and result.count("mos") == 2


def test_widths_in_other_units_still_merge(tmp_path):
    text = cell_of(mos("X0", "D", "S", w="2u"), mos("X1", "D", "S", w="2e-6"))
    _, result, summary = reduced(tmp_path, text, ["VSS"])
    assert summary.fingers_merged == 1
    assert result.elements[0].parameter("w") == "2u" and result.elements[0].parameter("m") == "2"


def test_fingers_whose_junctions_the_model_computes_keep_their_orientation(tmp_path):
    zero = "ad=1p pd=4u as=0p ps=0u"
    text = cell_of(mos("X0", "D", "S", junctions=zero), mos("X1", "S", "D", junctions=zero),
                   mos("X2", "D", "S", junctions=zero))
    _, result, summary = reduced(tmp_path, text, ["VSS"])
    elements = by_name(result)
    assert summary.fingers_merged == 1
    assert elements["X0"].parameter("as") == "0p" and elements["X0"].parameter("ad") == "1p"
    assert elements["X0"].parameter("m") == "2" and elements["X1"].parameter("m") is None


def test_multiplied_device_is_left_alone(tmp_path):
    text = cell_of(mos("X0", "D", "S"), mos("X1", "D", "S").replace(" pre_layout=0", " m=2 pre_layout=0"))
    _, result, summary = reduced(tmp_path, text, ["VSS"])
    assert summary.fingers_merged == 0 and by_name(result)["X1"].parameter("m") == "2"


# Current-source pieces

MIRROR = """\
* mirror, extracted by Magic
.subckt mirror INP INN OUTP OUTN BIAS VSS
Rw0 tail__a1 tail__a2 4.0
Rw1 tail__a2 tail__a3 6.0
Rw2 tail__a3 tail__a4 8.0
Rw3 tail__a1 tail__a4 9.0
Rw4 BIAS BIAS__a1 30.0
Cw0 tail__a1 VSS 1f
Cw1 tail__a2 tail__a1 0.5f
Cw2 tail__a4 OUTP 0.25f
X0 tail__a1 BIAS VSS VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=1u pre_layout=0
X1 tail__a2 BIAS__a1 VSS VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=1u pre_layout=0
X2 OUTP INP tail__a3 VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0
X3 OUTN INN tail__a4 VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0
.ends mirror
"""


def joined(tmp_path, nets, join, fingers=True):
    netlist = read(write(tmp_path, MIRROR, "mirror.spice"))
    result, summary = reduce(netlist, nets, join, fingers=fingers)
    print(f"collapsed {' '.join(nets)}, joined {' '.join(join)}: {summary}")
    for item in result.elements:
        print(f"  {item.line()}")
    return netlist, result, summary


def test_pieces_that_only_current_sources_reach_are_joined(tmp_path):
    _, result, summary = joined(tmp_path, ["VSS", "BIAS"], ["tail"])
    elements = by_name(result)
    assert summary.pieces_joined == 2 and summary.resistors_joined == 1
    assert "Rw0" not in elements
    assert elements["Rw1"].nodes == ["tail__joined", "tail__a3"]
    assert elements["Rw3"].nodes == ["tail__joined", "tail__a4"]
    assert elements["Rw2"].nodes == ["tail__a3", "tail__a4"]
    assert elements["Cw0"].nodes == ["tail__joined", "VSS"]

    # The two mirror devices now lie in parallel and merge, while the pair's sources keep their pieces
    assert elements["X0"].nodes == ["tail__joined", "BIAS", "VSS", "VSS"] and elements["X0"].parameter("m") == "2"
    assert elements["X2"].nodes[2] == "tail__a3" and elements["X3"].nodes[2] == "tail__a4"


def test_capacitor_between_joined_pieces_is_dropped(tmp_path):
    original, result, summary = joined(tmp_path, ["VSS", "BIAS"], ["tail"])
    assert "Cw1" not in by_name(result)
    assert summary.capacitance_dropped == pytest.approx(0.5 * FEMTO)
    assert result.capacitance() == pytest.approx(original.capacitance() - 0.5 * FEMTO)


def test_device_with_its_gate_on_an_uncollapsed_net_is_no_current_source(tmp_path):
    _, result, summary = joined(tmp_path, ["VSS"], ["tail"])
    elements = by_name(result)
    assert summary.pieces_joined == 0 and summary.resistors_joined == 0
    assert elements["X1"].nodes[0] == "tail__a2" and elements["Rw0"].nodes == ["tail__a1", "tail__a2"]


def test_joined_net_must_exist_and_not_be_collapsed(tmp_path):
    netlist = read(write(tmp_path, MIRROR, "mirror.spice"))
    with pytest.raises(ReduceError, match="has no net TAIL"):
        reduce(netlist, ["VSS"], ["TAIL"])
    with pytest.raises(ReduceError, match="tail is both collapsed and joined"):
        reduce(netlist, ["VSS", "tail"], ["tail"])


# Garbled input

@pytest.mark.parametrize("line, message", [
    ("Rw9 VSS 2.5", "resistor line 'Rw9 VSS 2.5' needs two nodes and a value"),
    ("Cw9 VSS OUT 1.2.3f", "capacitor line 'Cw9 VSS OUT 1.2.3f' cannot be read"),
    ("Rw9 VSS OUT -3", "negative or not finite"),
    ("X9 OUT IN sg13_lv_nmos w=2u l=0.13u", "MOS line .* needs drain, gate, source and bulk"),
    ("X9 OUT IN VSS VSS sg13_lv_nmos w=2u", "has no l"),
    ("X9 OUT IN VSS VSS sg13_lv_nmos w=wide l=0.13u", "has w=wide, not a number"),
    ("X9 OUT IN VSS VSS sg13_lv_nmos ad=big w=2u l=0.13u", "has ad=big, not a number"),
    ("X9 OUT IN VSS VSS sg13_lv_nmos w=2u l=0.13u extra", "needs nodes, a model and then key=value parameters"),
    ("L9 OUT VSS 1n", "is no resistor, capacitor or device line"),
])
def test_garbled_line_fails_with_its_place(tmp_path, line, message):
    text = CELL.replace(".ends cell", f"{line}\n.ends cell")
    with pytest.raises(ReduceError, match=message) as caught:
        read(write(tmp_path, text))
    print(f"  {caught.value}")
    assert f"cell.spice:{CELL.splitlines().index('.ends cell') + 1}:" in str(caught.value)


@pytest.mark.parametrize("text, message", [
    (CELL.replace(".ends cell\n", ""), "has no .ends"),
    ("* empty\n", "holds no .subckt"),
    (CELL + ".subckt other A\n.ends other\n", "a second .subckt"),
    (CELL + "Rw9 A B 1\n", "lies outside the .subckt"),
    ("+ Rw9 A B 1\n" + CELL, "continues no statement"),
])
def test_broken_structure_fails(tmp_path, text, message):
    with pytest.raises(ReduceError, match=message) as caught:
        read(write(tmp_path, text))
    print(f"  {caught.value}")


def test_missing_file_fails(tmp_path):
    with pytest.raises(ReduceError, match="no such netlist"):
        read(tmp_path / "absent.spice")


def test_unknown_net_fails(tmp_path):
    netlist = read(write(tmp_path, CELL))
    with pytest.raises(ReduceError, match="has no net vss, TAIL") as caught:
        reduce(netlist, ["VSS", "vss", "TAIL"])
    print(f"  {caught.value}")


def test_continued_lines_are_joined(tmp_path):
    text = CELL.replace("X4 VDD BIAS__a1 VDD VDD sg13_lv_pmos ad=1p pd=4u",
                        "X4 VDD BIAS__a1 VDD VDD sg13_lv_pmos\n+ ad=1p pd=4u")
    netlist = read(write(tmp_path, text))
    assert by_name(netlist)["X4"].parameter("pd") == "4u"


# Command

def run(*arguments):
    print("running python -m vanquad.reduce", " ".join(str(argument) for argument in arguments))
    done = subprocess.run([sys.executable, "-m", "vanquad.reduce", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    print(done.stdout)
    print(done.stderr)
    return done


def test_command_writes_a_netlist_that_reads_back(tmp_path):
    out = tmp_path / "reduced" / "cell.spice"
    done = run(write(tmp_path, CELL), out, "--nets", "VSS", "OUT")
    assert done.returncode == 0
    assert "collapsed 3 resistors of VSS OUT" in done.stdout and "merged 3 fingers" in done.stdout
    text = out.read_text()
    assert text.startswith("* cell, extracted by Magic\n.subckt cell IN OUT BIAS VDD VSS\n")
    again = read(out)
    assert again.count("r") == 2 and again.count("mos") == 2
    assert again.capacitance() == pytest.approx(3.75 * FEMTO)


def test_command_joins_current_source_pieces(tmp_path):
    out = tmp_path / "mirror.reduced.spice"
    done = run(write(tmp_path, MIRROR, "mirror.spice"), out, "--nets", "VSS", "BIAS", "--join", "tail")
    assert done.returncode == 0
    assert "joined 2 pieces of tail (1 resistors), merged 1 fingers" in done.stdout
    assert read(out).count("mos") == 3


def test_command_fails_on_a_missing_file(tmp_path):
    out = tmp_path / "out.spice"
    done = run(tmp_path / "absent.spice", out, "--nets", "VSS")
    assert done.returncode == 2
    assert "reduce: error:" in done.stderr and "no such netlist" in done.stderr
    assert not out.exists()


def test_command_fails_on_an_unknown_net(tmp_path):
    out = tmp_path / "out.spice"
    done = run(write(tmp_path, CELL), out, "--nets", "VSS", "xtail_n2")
    assert done.returncode == 2 and "has no net xtail_n2" in done.stderr
    assert not out.exists()
