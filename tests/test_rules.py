"""Layout rules"""

import random
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from cases.rules import layouts
from conftest import DESIGN, ROOT, VARIANTS
from vanquad.primitives.guard_ring import Ring
from vanquad.rules import RuleError, check, check_cell, check_primitive
from vanquad.rules.matched import outliers
from vanquad.rules.netlist import value

CASES = Path(__file__).resolve().parent / "cases" / "rules"
SIZES = tuple(layouts.SIZES.values())
GROUP = ["M1", "M2", "M3", "M4"]
REAL = ["diff_pair", "switching_quad", "diff_pair_pmos"]


def show(violations):
    for violation in violations:
        print(f"  {violation}")
    return violations


def rules(args):
    """Run the command line from the project folder and echo what it prints."""
    command = [sys.executable, "-m", "vanquad.rules", str(DESIGN), str(VARIANTS), *map(str, args)]
    print("running", " ".join(command[1:]))
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(done.stdout)
    print(done.stderr)
    return done


def copy_views(built, names, folder):
    """Copy built cells into folder/gds and folder/netlists, which the command line can then read."""
    for name in names:
        gds, netlist = built[name]
        for source, kind in ((gds, "gds"), (netlist, "netlists")):
            (folder / kind).mkdir(parents=True, exist_ok=True)
            shutil.copy(source, folder / kind / Path(source).name)
    return folder / "gds", folder / "netlists"


# Guard-ring rule

RING_CASES = [
    ("nmos", "ptap", None, None),
    ("pmos", "ntap", None, None),
    ("nmos", "ptap", "metal2", None),
    ("nmos", "ptap", "gap", "the p+ tap around it is open"),
    ("nmos", "ptap", "none", "lies in no p+ guard ring"),
    ("nmos", "ntap", None, "lies inside NWell, where no p+ guard ring"),
    ("nmos", "ntap", "well_band", "lies in an n+ guard ring, not the p+ ring"),
    ("pmos", "ptap", None, "lies in a p+ guard ring, not the n+ ring"),
    ("nmos", "ptap", "unlabelled", "wired to no port"),
    ("nmos", "ptap", "uncontacted", "wired to no port"),
    ("nmos", "ptap", "metal2_open", "wired to no port"),
]

UNTIED = {("nmos", "ptap", "none"), ("nmos", "ntap", "well_band")}


@pytest.mark.parametrize("device, tap, flaw, expected", RING_CASES,
                         ids=[f"{device}-{tap}-{flaw}" for device, tap, flaw, _ in RING_CASES])
def test_guard_ring(tmp_path, device, tap, flaw, expected):
    print(f"{device} in a {tap} ring, flaw {flaw}")
    gds, netlist = layouts.ring_case(tmp_path, "ring", device, tap, flaw)
    violations = show(check_cell(gds, netlist, [["M1"]]))
    if expected is None:
        assert violations == []
        return

    # An nmos outside NWell with no p+ ring has no substrate tie either
    untied = (device, tap, flaw) in UNTIED
    assert [violation.rule for violation in violations] == ["guard ring"] + (["latch-up"] if untied else [])
    assert expected in violations[0].message
    assert "M1 at (" in violations[0].message


# Matched-device rule

def odd_sizes(odd, quantity):
    width, length, fingers = SIZES
    sizes = {name: SIZES for name in GROUP}
    sizes[odd] = {"ng": (width, length, fingers - 1), "W": (width + 0.01, length, fingers),
                  "L": (width, length + 0.01, fingers)}[quantity]
    return sizes


def test_matched_equal_group_passes(tmp_path):
    sizes = {name: SIZES for name in GROUP}
    gds, netlist = layouts.matched_case(tmp_path, "equal", sizes, sizes)
    result = check(gds, netlist, [GROUP])
    show(result.violations)
    print(f"{result.devices} devices, {result.groups} group")
    assert result.violations == []
    assert result.devices == 4


@pytest.mark.parametrize("views", ["both", "layout", "netlist"])
@pytest.mark.parametrize("odd, reference", [("M1", "M2"), ("M4", "M1")])
@pytest.mark.parametrize("quantity", ["ng", "W", "L"])
def test_matched_odd_device(tmp_path, quantity, odd, reference, views):
    print(f"{odd} off in {quantity}, in the {views} view")
    equal = {name: SIZES for name in GROUP}
    odd_view = odd_sizes(odd, quantity)
    layout_sizes = odd_view if views in ("both", "layout") else equal
    netlist_sizes = odd_view if views in ("both", "netlist") else equal
    gds, netlist = layouts.matched_case(tmp_path, "odd", layout_sizes, netlist_sizes)
    violations = show(check_cell(gds, netlist, [GROUP]))

    expected = ["netlist", "layout"] if views == "both" else [views]
    assert [violation.rule for violation in violations] == ["matched"] * len(expected)
    for view, violation in zip(expected, violations):
        assert violation.message.startswith(f"group 1, {view}: {odd} has {quantity} = ")
        assert f"but {reference} has {quantity} = " in violation.message


@pytest.mark.parametrize("quantity, offset, fails", [
    ("W", 0.001, False), ("W", 0.0015, True), ("L", 0.001, False), ("L", 0.0015, True)])
def test_matched_tolerance(tmp_path, quantity, offset, fails):
    print(f"netlist {quantity} off by {offset * 1000:g} nm")
    width, length, fingers = SIZES
    sizes = {name: SIZES for name in GROUP}
    netlist_sizes = dict(sizes)
    netlist_sizes["M3"] = (width + offset, length, fingers) if quantity == "W" else (width, length + offset, fingers)
    gds, netlist = layouts.matched_case(tmp_path, "tolerance", sizes, netlist_sizes)
    violations = show(check_cell(gds, netlist, [GROUP]))
    assert len(violations) == (1 if fails else 0)


@pytest.mark.parametrize("values, odd, reference", [
    ([("A", 1.0), ("B", 2.0)], "B", "A"),
    ([("B", 2.0), ("A", 1.0)], "A", "B"),
    ([("A", 2.0), ("B", 1.0), ("C", 1.0)], "A", "B"),
    ([("B", 1.0), ("C", 1.0), ("A", 2.0)], "A", "B"),
])
def test_outliers_name_both_devices(values, odd, reference):
    found = outliers(values, 0.001)
    print(values, "->", found)
    assert [(pair[0][0], pair[1][0]) for pair in found] == [(odd, reference)]


def test_missing_group_device(tmp_path):
    sizes = {name: SIZES for name in GROUP}
    gds, netlist = layouts.matched_case(tmp_path, "missing", sizes, sizes)
    violations = show(check_cell(gds, netlist, [GROUP + ["M5"]]))
    messages = [violation.message for violation in violations]
    assert messages == ["group 1 device M5 is missing from the netlist (no XM5 line)",
                        "group 1 device M5 is missing from the layout"]


def test_unnamed_device(tmp_path):
    gds, netlist = layouts.unnamed_case(tmp_path, "unnamed")
    violations = show(check_cell(gds, netlist, [["M1", "M2"]]))
    assert len(violations) == 1
    assert "carries no name property" in violations[0].message


def test_name_twice_in_layout(tmp_path):
    gds, netlist = layouts.nested_case(tmp_path, "twice", names=(None, None))
    violations = show(check_cell(gds, netlist, [["XA/M1"]], cell="twice"))
    messages = [violation.message for violation in violations]
    assert sum(message.startswith("device M1 appears twice in the layout") for message in messages) == 1
    assert sum(message.startswith("device M2 appears twice in the layout") for message in messages) == 1
    assert "group 1 device XA/M1 is missing from the layout" in messages


def test_name_twice_in_netlist(tmp_path):
    sizes = {name: SIZES for name in GROUP}
    gds, netlist = layouts.matched_case(tmp_path, "twice", sizes, sizes)
    netlist.write_text(netlist.read_text().replace("XM2 ", "XM1 "))
    violations = show(check_cell(gds, netlist, [GROUP]))
    messages = [violation.message for violation in violations]
    assert any(message.startswith("device M1 appears twice in the netlist") for message in messages)
    assert "group 1 device M2 is missing from the netlist (no XM2 line)" in messages


def test_sub_cell_names(tmp_path):
    gds, netlist = layouts.nested_case(tmp_path, "nested")
    qualified = [["XA/M1", "XA/M2", "XB/M1", "XB/M2"]]
    assert show(check_cell(gds, netlist, qualified, cell="nested")) == []
    violations = show(check_cell(gds, netlist, [["M1", "M2"]], cell="nested"))
    assert len(violations) == 4
    assert all("is missing from the" in violation.message for violation in violations)


# Latch-up rule

LATCHUP_CASES = [
    (20.0, None, None),
    (20.05, None, "(20.025, 0.500) um"),
    (5.0, "tap_in_well", "(3.000, 0.500) um"),
    (5.0, "blocked", "(3.000, 0.500) um"),
    (5.0, "no_tap", "(3.000, 0.500) um"),
    (30.0, "activ_in_well", None),
]


@pytest.mark.parametrize("right, flaw, expected", LATCHUP_CASES,
                         ids=[f"{right}-{flaw}" for right, flaw, _ in LATCHUP_CASES])
def test_latchup(tmp_path, right, flaw, expected):
    print(f"n+ Activ reaching {right} um past the tap, flaw {flaw}")
    gds, netlist = layouts.latchup_case(tmp_path, "latchup", right, flaw=flaw)
    violations = show(check_cell(gds, netlist, []))
    if expected is None:
        assert violations == []
        return
    assert len(violations) == 1
    assert violations[0].rule == "latch-up"
    assert f"N+Activ at {expected} lies over 20 um from every substrate tie (LU.b)" in violations[0].message


def test_latchup_judges_each_part(tmp_path):
    """The Activ's near end is 1 um from the tap, which the kit deck's reading of LU.b would pass whole."""
    gds, netlist = layouts.latchup_case(tmp_path, "latchup", 25.0)
    violations = show(check_cell(gds, netlist, []))
    assert len(violations) == 1
    assert "in a part 5.00 um wide and 1.00 um high" in violations[0].message


@pytest.mark.parametrize("left, right, place", [
    (19.0, 21.0, "(20.500, 0.500) um"),
    (21.0, 19.0, "(-21.500, 0.500) um"),
])
def test_latchup_names_the_far_side(tmp_path, left, right, place):
    gds, netlist = layouts.latchup_case(tmp_path, "latchup", right, left=left)
    violations = show(check_cell(gds, netlist, []))
    assert [place in violation.message for violation in violations] == [True]


@pytest.mark.parametrize("rung", [True, False])
def test_tail_mirror_needs_its_rung(primitives, tmp_path, monkeypatch, rung):
    """Without the tap between its rows, the middle of every cascode lies over 20 um from a tie."""
    primitive = primitives["tail_mirror"]
    cascodes = len(primitive.rows()[1].slots)
    if not rung:
        monkeypatch.setattr(Ring, "rung", lambda self, cell, bottom, top: None)
    gds, netlist = primitive.write(tmp_path / "gds", tmp_path / "netlists", "tests")
    violations = show(check_cell(gds, netlist, primitive.groups(), "tail_mirror"))
    assert [violation.rule for violation in violations] == ([] if rung else ["latch-up"] * cascodes)


# Unreadable inputs

def test_missing_layout(tmp_path):
    _, netlist = layouts.ring_case(tmp_path, "ring")
    with pytest.raises(RuleError, match="layout not found"):
        check_cell(tmp_path / "absent.gds", netlist, [["M1"]])


def test_garbled_layout(tmp_path):
    _, netlist = layouts.ring_case(tmp_path, "ring")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(random.Random(1).randbytes(4096))
    with pytest.raises(RuleError, match="not a readable GDS file"):
        check_cell(garbled, netlist, [["M1"]])


def test_missing_netlist(tmp_path):
    gds, _ = layouts.ring_case(tmp_path, "ring")
    with pytest.raises(RuleError, match="netlist not found"):
        check_cell(gds, tmp_path / "absent.spice", [["M1"]])


def test_garbled_netlist(tmp_path):
    sizes = {"M1": SIZES, "M2": SIZES}
    gds, _ = layouts.matched_case(tmp_path, "garbled", sizes, sizes)
    with pytest.raises(RuleError, match=r"garbled\.spice:6: .*ng=two") as raised:
        check_cell(gds, CASES / "garbled.spice", [["M1", "M2"]])
    print(raised.value)


@pytest.mark.parametrize("line, problem", [
    ("XM1 D G S VSS sg13_lv_nmos w=2u l=0.13u", "gives no ng"),
    ("XM1 D G VSS sg13_lv_nmos w=2u l=0.13u ng=2", "needs four nodes"),
    ("XM1 D G S VSS sg13_lv_nmos w=abc l=0.13u ng=2", "cannot be read"),
    ("XM1 D G S VSS sg13_lv_nmos w=2u l=0.13u ng=0", "not positive"),
])
def test_unreadable_device_line(tmp_path, line, problem):
    gds, _ = layouts.ring_case(tmp_path, "ring")
    netlist = tmp_path / "bad.spice"
    netlist.write_text(f".subckt ring VSS\n{line}\n.ends ring\n")
    with pytest.raises(RuleError, match=problem) as raised:
        check_cell(gds, netlist, [["M1"]])
    print(raised.value)


def test_netlist_without_the_cell(tmp_path):
    gds, netlist = layouts.ring_case(tmp_path, "ring")
    netlist.write_text(netlist.read_text().replace("ring", "other"))
    with pytest.raises(RuleError, match="holds no .subckt ring"):
        check_cell(gds, netlist, [["M1"]])


def test_malformed_groups(tmp_path):
    gds, netlist = layouts.ring_case(tmp_path, "ring")
    with pytest.raises(RuleError, match="groups must be lists of device names"):
        check_cell(gds, netlist, ["M1"])


def test_spice_values():
    assert value("3u") == pytest.approx(3e-6)
    assert value("0.13U") == pytest.approx(0.13e-6)
    assert value("6e-6") == pytest.approx(6e-6)
    assert value("1meg") == pytest.approx(1e6)
    with pytest.raises(ValueError):
        value("u3")


# Real cells

@pytest.mark.parametrize("name", REAL)
def test_real_cells_pass(primitives, built, name):
    gds, netlist = built[name]
    result = check_primitive(primitives[name], Path(gds).parent, Path(netlist).parent)
    show(result.violations)
    print(f"{name}: {result.devices} devices, {result.groups} group")
    assert result.violations == []
    assert result.devices == len(primitives[name].row().slots)
    assert result.groups == 1


def test_command_passes_real_cells(built, tmp_path):
    gds, netlists = copy_views(built, REAL, tmp_path)
    done = rules(["--gds", gds, "--netlists", netlists] + [f"--cell={name}" for name in REAL])
    assert done.returncode == 0
    assert "rules: PASS: 3 cells, 0 violations, 0 errors" in done.stdout
    for name in REAL:
        assert f"rules: {name}: " in done.stdout


def test_command_catches_deleted_ring(built, tmp_path):
    gds, netlists = copy_views(built, ["diff_pair"], tmp_path)
    layouts.without_ring(gds / "diff_pair.gds", gds)
    done = rules(["--gds", gds, "--netlists", netlists, "--cell", "diff_pair"])
    assert done.returncode == 1
    lines = [line for line in done.stdout.splitlines() if "guard ring" in line]
    assert len(lines) == 10
    assert "diff_pair: guard ring: nmos A_1 at (" in done.stdout


def test_command_catches_one_finger_switch(built, tmp_path):
    gds, netlists = copy_views(built, ["switching_quad"], tmp_path)
    layouts.one_finger(gds / "switching_quad.gds", netlists / "switching_quad.spice", gds, netlists, "M1_1")
    done = rules(["--gds", gds, "--netlists", netlists, "--cell", "switching_quad"])
    assert done.returncode == 1
    assert "switching_quad: matched: group 1, layout: M1_1 has ng = 1 but M2_1 has ng = 2" in done.stdout
    assert "switching_quad: matched: group 1, netlist: M1_1 has ng = 1 but M2_1 has ng = 2" in done.stdout


def garble_netlist(path):
    path.write_text(path.read_text().replace("ng=2", "ng=two", 1))


@pytest.mark.parametrize("fault, message", [
    ("missing layout", "layout not found"),
    ("garbled layout", "not a readable GDS file"),
    ("missing netlist", "netlist not found"),
    ("garbled netlist", "cannot be read"),
])
def test_command_fails_on_unreadable_input(built, tmp_path, fault, message):
    gds, netlists = copy_views(built, ["switching_quad"], tmp_path)
    target = (gds / "switching_quad.gds") if "layout" in fault else (netlists / "switching_quad.spice")
    if fault.startswith("missing"):
        target.unlink()
    elif fault == "garbled layout":
        target.write_bytes(random.Random(2).randbytes(4096))
    else:
        garble_netlist(target)
    done = rules(["--gds", gds, "--netlists", netlists, "--cell", "switching_quad"])
    assert done.returncode == 2
    assert message in done.stderr
    assert "rules: FAIL: 1 cell, 0 violations, 1 error" in done.stdout


def test_command_fails_on_unknown_cell(built, tmp_path):
    gds, netlists = copy_views(built, ["switching_quad"], tmp_path)
    done = rules(["--gds", gds, "--netlists", netlists, "--cell", "nocell"])
    assert done.returncode == 2
    assert "no design file holds cell nocell" in done.stderr
