"""Project layout rules"""

from dataclasses import dataclass
from pathlib import Path

from vanquad.rules import guard_ring, latchup, matched, netlist
from vanquad.rules.devices import devices, read_layout
from vanquad.rules.findings import RuleError, Violation

__all__ = ["Result", "RuleError", "Violation", "check", "check_cell", "check_primitive"]


@dataclass
class Result:
    cell: str
    devices: int
    groups: int
    violations: list


def check(gds_path, netlist_path, groups, cell=None):
    """Run the three rules on one cell and return its result; unreadable input raises RuleError."""
    if not isinstance(groups, (list, tuple)) or not all(
            isinstance(group, (list, tuple)) and all(isinstance(name, str) for name in group) for group in groups):
        raise RuleError(f"groups must be lists of device names, not {groups!r}")
    layout, top = read_layout(gds_path, cell)
    transistors = netlist.read(netlist_path, top.name)
    found = devices(layout, top)
    violations = guard_ring.check(top.name, layout, top, found)
    violations += matched.check(top.name, found, transistors, groups)
    violations += latchup.check(top.name, layout, top)
    return Result(top.name, len(found), len(groups), violations)


def check_cell(gds_path, netlist_path, groups, cell=None):
    """Violations of the three rules in one cell."""
    return check(gds_path, netlist_path, groups, cell).violations


def check_primitive(primitive, gds_folder, netlist_folder):
    gds = Path(gds_folder) / f"{primitive.name}.gds"
    spice = Path(netlist_folder) / f"{primitive.name}.spice"
    return check(gds, spice, primitive.groups(), primitive.name)
