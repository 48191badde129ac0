"""Common-mode loop offset estimate"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from vanquad import kit

BENCHES = Path(__file__).resolve().parent.parent / "benches"
if str(BENCHES) not in sys.path:
    sys.path.insert(0, str(BENCHES))
import gilbert_headroom  # noqa: E402

MISMATCH_FILE = Path("libs.tech") / "ngspice" / "models" / "sg13g2_moslv_mismatch.lib"
MODELS = {"sg13_lv_nmos": "sg13g2_lv_nmos", "sg13_lv_pmos": "sg13g2_lv_pmos"}
KEYS = ("delvto_mm", "factuo_mm", "dw_mm", "dl_mm")
PASSIVES = {"rppd", "cap_cmim"}

# Loop sides by instance and side: the sense pairs and the mirror meet at X and Y, the steer and the sink at BIAS
SENSE = (("SP", "A"), ("SP", "B"), ("SN", "A"), ("SN", "B"))
LOAD = (("LD", "A"), ("LD", "B"))
SECOND = (("ST", "A"), ("ST", "B"), ("SK", "A"), ("SK", "B"))


class OffsetError(RuntimeError):
    """A netlist, listing or mismatch file that the estimate cannot read."""


@dataclass
class Side:
    """One side of a loop pair at its operating point, with the sizes of its repeated instances."""

    model: str
    widths: list
    lengths: list
    current: float
    gm: float

    @property
    def gm_over_id(self):
        return self.gm / self.current

    def vth(self, mismatch):
        """Sigma in V of the side's threshold, the instances averaged."""
        terms = [(mismatch["delvto_mm"] / math.sqrt(w * l)) ** 2 for w, l in zip(self.widths, self.lengths)]
        return math.sqrt(sum(terms)) / len(terms)

    def beta(self, mismatch):
        """Sigma of the side's relative current factor from mobility, width and length, the instances averaged."""
        terms = [(mismatch["factuo_mm"] / math.sqrt(w * l)) ** 2 + (mismatch["dw_mm"] * 1e6 / w) ** 2
                 + (mismatch["dl_mm"] * 1e6 / l) ** 2 for w, l in zip(self.widths, self.lengths)]
        return math.sqrt(sum(terms)) / len(terms)

    def current_error(self, mismatch):
        """Sigma of the side's relative current error at a fixed gate voltage."""
        return math.hypot(self.gm_over_id * self.vth(mismatch), self.beta(mismatch))


# Readers

def mismatch_parameters(path=None):
    """Read the kit's MOS mismatch parameters by model."""
    path = Path(path) if path else kit.pdk_root() / MISMATCH_FILE
    if not path.is_file():
        raise OffsetError(f"{path}: the kit's mismatch file is missing")
    values = {name.lower(): value for name, value in
              re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", path.read_text(), re.M)}
    found = {}
    for model, prefix in MODELS.items():
        found[model] = {}
        for key in KEYS:
            text = values.get(f"{prefix}_{key}")
            if text is None:
                raise OffsetError(f"{path}: no .param {prefix}_{key}")
            try:
                found[model][key] = float(text)
            except ValueError:
                raise OffsetError(f"{path}: {prefix}_{key} = {text!r} is not a number") from None
    return found


def loop_sizes(netlist):
    """Return, for each loop child subcircuit, the model, w and l in um of each device by name."""
    children = {}
    for name, body in re.findall(r"^\.subckt\s+bleeder_loop_(\w+)\s[^\n]*\n(.*?)^\.ends", netlist, re.M | re.S | re.I):
        devices = {}
        for line in body.splitlines():
            fields = line.split()
            if not fields or not fields[0].upper().startswith("X"):
                continue
            sizes = dict(field.lower().split("=", 1) for field in fields if "=" in field)
            model = next((field for field in fields[1:] if field in MODELS), None)
            if model is None and any(field in PASSIVES for field in fields[1:]):
                continue
            if model is None or "w" not in sizes or "l" not in sizes:
                raise OffsetError(f"bleeder_loop_{name}: cannot read '{line.strip()}'")
            devices[fields[0][1:].upper()] = (model, micron(sizes["w"], line), micron(sizes["l"], line))
        children[name.lower()] = devices
    if not children:
        raise OffsetError("the netlist holds no bleeder_loop child subcircuit")
    return children


def micron(text, line):
    match = re.fullmatch(r"([\d.]+(?:e-?\d+)?)u", text)
    if not match:
        raise OffsetError(f"'{line.strip()}': size {text!r} is not in um")
    return float(match.group(1))


def loop_instances(netlist):
    """Return the loop's instance names by their child subcircuit."""
    body = re.search(r"^\.subckt\s+bleeder_loop\s[^\n]*\n(.*?)^\.ends", netlist, re.M | re.S | re.I)
    if not body:
        raise OffsetError("the netlist holds no bleeder_loop subcircuit")
    found = {}
    for line in body.group(1).splitlines():
        fields = line.split()
        if fields and fields[-1].lower().startswith("bleeder_loop_"):
            found[fields[0][1:].upper()] = fields[-1].lower()[len("bleeder_loop_"):]
    return found


def operating_point(listing, prefix="n.xloop."):
    """Return ids and gm of each loop device from an ngspice 'show' listing, by instance and device."""
    try:
        devices = gilbert_headroom.parse(listing)
    except gilbert_headroom.HeadroomError as problem:
        raise OffsetError(f"the listing cannot be read: {problem}") from None
    found = {}
    for name, values in devices:
        parts = name.lower().split(".")
        if not name.lower().startswith(prefix) or len(parts) < 4:
            continue
        missing = [key for key in ("ids", "gm") if key not in values]
        if missing:
            raise OffsetError(f"{name} has no {', '.join(missing)}")
        found[(parts[2][1:].upper(), parts[3][1:].upper())] = (abs(values["ids"]), values["gm"])
    if not found:
        raise OffsetError("the listing holds no device of the loop")
    return found


def sides(netlist, listing):
    """Build every side that the estimate needs from the netlist's sizes and the listing's bias."""
    children = loop_sizes(netlist)
    instances = loop_instances(netlist)
    bias = operating_point(listing)
    found = {}
    for instance, side in SENSE + LOAD + SECOND:
        child = instances.get(instance)
        if child not in children:
            raise OffsetError(f"the loop has no instance X{instance} with its subcircuit")
        devices = {name: size for name, size in children[child].items() if re.fullmatch(rf"{side}_\d+", name)}
        if not devices:
            raise OffsetError(f"X{instance} has no side {side}")
        missing = [name for name in devices if (instance, name) not in bias]
        if missing:
            raise OffsetError(f"the listing has no bias for X{instance}.{missing[0]}")
        current = sum(bias[(instance, name)][0] for name in devices)
        gm = sum(bias[(instance, name)][1] for name in devices)
        if current <= 0 or gm <= 0:
            raise OffsetError(f"X{instance} side {side} conducts no current")
        models = {size[0] for size in devices.values()}
        found[(instance, side)] = Side(models.pop(), [size[1] for size in devices.values()],
                                       [size[2] for size in devices.values()], current, gm)
    return found


# Estimate

def estimate(netlist, listing, mismatch, gain_x=None):
    """Return the sigma in V of the loop's input-referred common-mode offset and each part of it.

    The common mode settles where the X-side currents of both sense pairs equal the mirrored
    Y-side currents, so each sense side enters with weight one half and the mirror's current
    error enters over the sense pairs' gm / ID. The steer and the sink are referred through the
    first stage's gain at X, which is given as gain_x (V/V) when it is known.
    """
    found = sides(netlist, listing)
    sense = [found[key] for key in SENSE]
    sense_gm_over_id = sum(side.gm for side in sense) / sum(side.current for side in sense)

    parts = {}
    parts["sense_vth"] = 0.5 * math.sqrt(sum(side.vth(mismatch[side.model]) ** 2 for side in sense))
    parts["sense_beta"] = 0.5 * math.sqrt(sum((side.beta(mismatch[side.model]) / side.gm_over_id) ** 2
                                              for side in sense))
    load = [found[key] for key in LOAD]
    parts["load"] = math.sqrt(sum(side.current_error(mismatch[side.model]) ** 2 for side in load)) / sense_gm_over_id
    if gain_x:
        steer = [found[key] for key in SECOND]
        gm_steer = found[("ST", "A")].gm + found[("ST", "B")].gm
        current = math.sqrt(sum((side.current * side.current_error(mismatch[side.model])) ** 2 for side in steer))
        parts["second_stage"] = current / gm_steer / gain_x
    total = math.sqrt(sum(value ** 2 for value in parts.values()))
    return total, parts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m vanquad.loop_offset",
                                     description="Estimate the loop's input-referred offset from a bench run folder.")
    parser.add_argument("folder", help="a bleeder_loop run folder holding run.sp and loop_devices.txt")
    parser.add_argument("--mismatch", help="the kit's MOS mismatch file (default: the one under PDK_ROOT)")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        for name in ("run.sp", "loop_devices.txt"):
            if not (folder / name).is_file():
                raise OffsetError(f"{folder / name} is missing")
        netlist = (folder / "run.sp").read_text()
        if (folder / "cells.spice").is_file():
            netlist += (folder / "cells.spice").read_text()
        total, parts = estimate(netlist, (folder / "loop_devices.txt").read_text(), mismatch_parameters(args.mismatch))
    except OffsetError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    for name, value in parts.items():
        print(f"loop_offset: {name} {value * 1e3:.3f} mV")
    print(f"loop_offset_mv = {total * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
