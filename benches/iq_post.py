"""I/Q figures of the iq bench"""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import gilbert_headroom  # noqa: E402
from vanquad import iq  # noqa: E402

LOG = "run.log"
DEVICES = "iq_devices.txt"
CELLS = "cells.spice"
BLOCK = "iq_downconverter"
BIAS = ("xdut.xrfrep", "xdut.xlorep", "xdut.xsink", "xdut.xmd", "xdut.xibs")
TAILS = ("xdut.xi.xtail", "xdut.xq.xtail")

# The LO feed works in triode where the LO replica would rise above VDD, so its headroom is printed apart
FEED = ("xdut.xlof",)
LAST = ("i_amplitude", "i_phase_deg", "q_amplitude", "q_phase_deg")
BEFORE = tuple(f"{name}_before" for name in LAST)
GAINS = ("conversion_gain_db", "conversion_gain_db_before")


def figures(text):
    """Return the figures of the last IF period and the changes from the period before it."""
    last = iq.from_figures(text, LAST)
    before = iq.from_figures(text, BEFORE)
    gains = iq.read_figures(text, GAINS)
    if math.isinf(last.irr_db):
        raise iq.IQError("I and Q match exactly in the printed digits, so the IRR has no finite value")
    return {
        "phase_error_deg": last.phase_error_magnitude_deg,
        "phase_error_signed_deg": last.phase_error_deg,
        "gain_error_db": last.gain_error_db,
        "irr_db": last.irr_db,
        "rf_above_lo_selected": int(last.selects_rf_above_lo),
        "settle_phase_deg": abs(last.phase_error_deg - before.phase_error_deg),
        "settle_gain_error_db": abs(20 * math.log10(last.ratio) - 20 * math.log10(before.ratio)),
        "settle_gain_db": abs(gains["conversion_gain_db"] - gains["conversion_gain_db_before"]),
    }


def headroom(text, netlist=None):
    """Return the least Vds - 2 ID / gm of the bias network and of the two tail mirrors, with the device of each.

    A flat extracted block keeps no instance names, so its devices are sorted into the same groups by the
    nets on their terminals, read from the block's subcircuit in the run's netlist.
    """
    devices = gilbert_headroom.parse(text)
    hierarchical = any(gilbert_headroom.owner(name, BIAS + TAILS + FEED) for name, _ in devices)
    if hierarchical or netlist is None:
        bias = gilbert_headroom.headroom(devices, BIAS)
        tails = gilbert_headroom.headroom(devices, TAILS)
        feed = gilbert_headroom.headroom(devices, FEED)
        return {"bias_headroom": bias[:2], "tail_headroom": tails[:2], "lo_feed_headroom": feed[:2]}
    groups = flat_groups(netlist)
    found = {}
    for name, group in (("bias_headroom", "bias"), ("tail_headroom", "tail"), ("lo_feed_headroom", "feed")):
        chosen = [(device, values) for device, values in devices if groups.get(flat_name(device)) == group]
        if not chosen:
            raise gilbert_headroom.HeadroomError(f"no device of the {group} group in the flat block")
        found[name] = least(chosen, group)
    return found


def flat_name(device):
    """The instance name of a device of the flat block, such as x1248 for n.xdut.x1248.nsg13_lv."""
    parts = device.lower().split(".")
    return parts[2] if len(parts) > 3 and parts[1] == "xdut" else None


def flat_groups(netlist):
    """Sort the MOS devices of the flat block into the bias, tail and LO feed groups by their nets."""
    body = re.search(rf"^\.subckt\s+{BLOCK}\s.*?^\.ends", netlist, re.M | re.I | re.S)
    if not body:
        raise gilbert_headroom.HeadroomError(f"the netlist holds no .subckt {BLOCK}")
    groups = {}
    for line in body.group(0).splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x") or not any("sg13_lv" in field for field in fields):
            continue
        model = next(field for field in fields if "sg13_lv" in field).lower()
        nodes = [field.lower().split("__")[0] for field in fields[1:fields.index(next(
            field for field in fields if "sg13_lv" in field))]]
        if len(nodes) != 4:
            raise gilbert_headroom.HeadroomError(f"device line '{line.strip()}' has {len(nodes)} nodes, not 4")
        drain, gate, source, _ = nodes
        ends = {drain, source}
        sink = any(node.startswith("xsink_") for node in nodes)
        if "pmos" in model:
            group = "feed" if "locm" in ends else "bias" if ends & {"pd", "ibi", "ibq"} else None
        elif sink or ends & {"rt", "ls", "pd"}:
            group = "bias"
        elif gate in ("tg", "ibias"):
            group = "tail"
        else:
            group = None
        if group:
            groups[fields[0].lower()] = group
    return groups


def least(devices, group):
    """Return (least Vds - 2 ID / gm, device) over biased devices, leaving out dummies."""
    found = None
    for name, values in devices:
        missing = [key for key in gilbert_headroom.NEEDED if key not in values]
        if missing:
            raise gilbert_headroom.HeadroomError(f"{name} has no {', '.join(missing)}")
        if abs(values["vgs"]) < gilbert_headroom.DUMMY_VGS:
            continue
        if values["gm"] <= 0:
            raise gilbert_headroom.HeadroomError(f"{name} has gm = {values['gm']:g}, so it conducts no drain current")
        room = abs(values["vds"]) - 2 * abs(values["ids"]) / values["gm"]
        if found is None or room < found[0]:
            found = (room, name)
    if found is None:
        raise gilbert_headroom.HeadroomError(f"no biased device in the {group} group")
    return found


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: SIGNOFF_DIR is not set, so the bench's log cannot be found", file=sys.stderr)
        return 2
    log = Path(folder) / LOG
    if not log.is_file():
        print(f"error: {log} is missing", file=sys.stderr)
        return 1

    # Read the phasors of both periods and the operating point
    listing = Path(folder) / DEVICES
    if not listing.is_file():
        print(f"error: {listing} is missing, so the deck wrote no operating point", file=sys.stderr)
        return 1
    try:
        found = figures(log.read_text())
        cells = Path(folder) / CELLS
        rooms = headroom(listing.read_text(), cells.read_text() if cells.is_file() else None)
    except iq.IQError as problem:
        print(f"error: {log}: {problem}", file=sys.stderr)
        return 1
    except gilbert_headroom.HeadroomError as problem:
        print(f"error: {listing}: {problem}", file=sys.stderr)
        return 1

    # Print the balance of the last period and how far it moved from the one before
    for name, value in found.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6f}")
    for name, (room, device) in rooms.items():
        print(f"headroom: {name} least at {device}")
        print(f"{name}_mv = {room * 1e3:.2f}")
    if not found["rf_above_lo_selected"]:
        print(f"error: Q leads I, so the recombined IF would select the image "
              f"({found['phase_error_signed_deg']:.2f} degrees of phase error)", file=sys.stderr)
        return 3
    return 0


if __name__ == "__main__":
    sys.exit(main())
