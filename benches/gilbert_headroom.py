"""Least drain headroom of the Gilbert cell"""

import os
import re
import sys
from pathlib import Path

DEVICES = "gilbert_devices.txt"
NEEDED = ("ids", "gm", "vds", "vgs")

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


def headroom(devices, instances):
    """Return (least Vds - 2 ID / gm, device, dummies left out) over the devices under the given instances."""
    counts = dict.fromkeys(instances, 0)
    least = None
    dummies = 0
    for name, values in devices:
        path = name.split(".")
        owner = path[1] if len(path) > 2 else None
        if owner not in counts:
            continue
        missing = [key for key in NEEDED if key not in values]
        if missing:
            raise HeadroomError(f"{name} has no {', '.join(missing)}")
        if abs(values["vgs"]) < DUMMY_VGS:
            dummies += 1
            continue
        if values["gm"] <= 0:
            raise HeadroomError(f"{name} has gm = {values['gm']:g}, so it conducts no drain current")
        counts[owner] += 1
        room = abs(values["vds"]) - 2 * abs(values["ids"]) / values["gm"]
        if least is None or room < least[0]:
            least = (room, name)
    empty = [owner for owner, count in counts.items() if count == 0]
    if empty:
        raise HeadroomError(f"no biased device under {', '.join(empty)}")
    return least + (dummies,)


def main(argv):
    instances = argv[1:]
    if not instances:
        print("error: name the cell instances, for example xpair xquad", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = Path(folder) / DEVICES
    if not path.is_file():
        print(f"error: {path} is missing, so the deck wrote no operating point", file=sys.stderr)
        return 1
    try:
        room, name, dummies = headroom(parse(path.read_text()), instances)
    except HeadroomError as problem:
        print(f"error: {path}: {problem}", file=sys.stderr)
        return 1
    print(f"headroom: least at {name}, with {dummies} dummies left out")
    print(f"least_headroom_mv = {room * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
