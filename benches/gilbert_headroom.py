"""Least drain headroom of the Gilbert cell"""

import os
import re
import sys
from pathlib import Path

DEVICES = "gilbert_devices.txt"
NETLISTS = ("run.sp", "cells.spice")
NEEDED = ("ids", "gm", "vds", "vgs")
TERMINALS = ("D", "G", "S", "B")

# A gate within 50 mV of its source marks a dummy. Every working device of the cell has more, and the wiring
# of an RC-extracted tie net leaves up to 5 mV across a dummy.
DUMMY_VGS = 0.05


class HeadroomError(Exception):
    pass


def parse(text):
    """Read the PSP blocks of an ngspice 'show' listing into a list of (device, parameters)."""
    devices = []
    pieces = re.split(r"^\s*(\S+): A simulator independent device loaded with OSDI\s*$", text, flags=re.M)
    for kind, body in zip(pieces[1::2], pieces[2::2]):
        if not kind.upper().startswith("PSP"):
            continue
        columns = []
        for line in body.splitlines():
            fields = line.split()
            if not fields or fields[0] == "model":
                continue
            if fields[0] == "device":
                columns = [(name, {}) for name in fields[1:]]
                devices += columns
            elif columns:
                if len(fields) != len(columns) + 1:
                    raise HeadroomError(f"line '{line.strip()}' has {len(fields) - 1} values for {len(columns)} devices")
                for (name, values), value in zip(columns, fields[1:]):
                    try:
                        values[fields[0]] = float(value)
                    except ValueError:
                        raise HeadroomError(f"{name} has {fields[0]} = {value!r}, not a number") from None
    return devices


def owner(name, instances):
    """Return the instance path, such as xg or xg.xquad, that holds a device, or None."""
    path = name.lower().split(".")[1:]
    for instance in instances:
        parts = instance.lower().split(".")
        if path[:len(parts)] == parts and len(path) > len(parts):
            return instance
    return None


def child(name, instance):
    """Return the instance path one level below instance that holds a device, or None.

    A device of the kit sits in the listing as n.PATH.XDEVICE.MODEL, so a device drawn in the
    instance's own subcircuit, as in a flat RC-extracted cell, leaves two names below it.
    """
    below = name.lower().split(".")[1 + len(instance.split(".")):]
    return f"{instance}.{below[0]}" if len(below) > 2 else None


def headroom(devices, instances):
    """Return (least Vds - 2 ID / gm, device, dummies left out, least of each child) over the devices
    under the given instances. Each child's entry is (least, device)."""
    counts = dict.fromkeys(instances, 0)
    least = None
    children = {}
    dummies = 0
    for name, values in devices:
        instance = owner(name, instances)
        if instance is None:
            continue
        missing = [key for key in NEEDED if key not in values]
        if missing:
            raise HeadroomError(f"{name} has no {', '.join(missing)}")
        if abs(values["vgs"]) < DUMMY_VGS:
            dummies += 1
            continue
        if values["gm"] <= 0:
            raise HeadroomError(f"{name} has gm = {values['gm']:g}, so it conducts no drain current")
        counts[instance] += 1
        room = abs(values["vds"]) - 2 * abs(values["ids"]) / values["gm"]
        if least is None or room < least[0]:
            least = (room, name)
        below = child(name, instance)
        if below and (below not in children or room < children[below][0]):
            children[below] = (room, name)
    empty = [instance for instance, count in counts.items() if count == 0]
    if empty:
        raise HeadroomError(f"no biased device under {', '.join(empty)}")
    return least + (dummies, children)


def describe(name, instances, netlist):
    """Return the terminals and size of a device drawn in its instance's own subcircuit, or None.

    The devices of a flat RC-extracted cell are renumbered, so their nets name them instead.
    Each wired net is one of several pieces, NET__*, of which the NET is kept.
    """
    instance = owner(name, instances)
    if instance is None or child(name, instance) is not None or "." in instance:
        return None
    below = name.lower().split(".")[2:]
    line = re.search(rf"^{re.escape(instance)}\s.*?(\S+)\s*$", netlist, re.M | re.I)
    if not line:
        return None
    body = re.search(rf"^\.subckt\s+{re.escape(line.group(1))}\s.*?^\.ends", netlist, re.M | re.I | re.S)
    if not body:
        return None
    device = re.search(rf"^{re.escape(below[0])}\s+(.*)$", body.group(0), re.M | re.I)
    if not device:
        return None
    fields = device.group(1).split()
    nodes = [field for field in fields if "=" not in field]
    sizes = [field for field in fields if re.match(r"[wl]=", field, re.I)]
    if len(nodes) != len(TERMINALS) + 1:
        return None
    nets = [f"{terminal} {node.split('__')[0]}" for terminal, node in zip(TERMINALS, nodes)]
    return ", ".join(nets[:3] + [f"{nodes[-1]} {' '.join(sizes)}".strip()])


def main(argv):
    instances = argv[1:]
    listing = DEVICES
    if instances and instances[0].startswith("--devices="):
        listing = instances.pop(0).split("=", 1)[1]
    if not instances:
        print("error: name the cell instances, for example xg or xpair xquad", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / listing
    if not path.is_file():
        print(f"error: {path} is missing, so the deck wrote no operating point", file=sys.stderr)
        return 1
    try:
        room, name, dummies, children = headroom(parse(path.read_text()), instances)
    except HeadroomError as problem:
        print(f"error: {path}: {problem}", file=sys.stderr)
        return 1

    # Give each child's least, then the least, named by child or by its nets
    for below, (least, device) in sorted(children.items()):
        print(f"headroom: {below} least {least * 1e3:.2f} mV at {device}")
    netlist = "\n".join((folder / file).read_text() for file in NETLISTS if (folder / file).is_file())
    where = child(name, owner(name, instances))
    detail = f"under {where}" if where else describe(name, instances, netlist)
    place = f"{name} ({detail})" if detail else name
    print(f"headroom: least at {place}, with {dummies} dummies left out")
    print(f"least_headroom_mv = {room * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
