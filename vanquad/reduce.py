"""Reduced extracted netlist"""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from vanquad import spice
from vanquad.parasitics import net_of, value

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
SUMMED = ("ad", "as", "pd", "ps")
AREAS = {"ad", "as"}
TURNED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
UNITS = {"r": "ohm", "c": "f"}


class ReduceError(RuntimeError):
    """A netlist that the reducer cannot read, or nets that it cannot find."""


@dataclass
class Element:
    """One element line: a resistor, a capacitor or a subcircuit instance of the kit."""

    name: str
    nodes: list
    value: float = 0.0
    text: str = ""
    model: str = ""
    params: list = field(default_factory=list)

    @property
    def kind(self):
        return self.name[0].lower()

    def parameter(self, key, default=None):
        for name, text in self.params:
            if name.lower() == key:
                return text
        return default

    def line(self):
        if self.kind in UNITS:
            return f"{self.name} {self.nodes[0]} {self.nodes[1]} {self.text}"
        values = " ".join(f"{key}={text}" for key, text in self.params)
        return f"{self.name} {' '.join(self.nodes)} {self.model} {values}".rstrip()


@dataclass
class Netlist:
    """One flat subcircuit as Magic writes it."""

    cell: str
    ports: list
    title: str = ""
    elements: list = field(default_factory=list)

    def count(self, kind):
        if kind == "mos":
            return sum(1 for element in self.elements if element.model in MOS_MODELS)
        return sum(1 for element in self.elements if element.kind == kind)

    def nodes(self):
        return {node for element in self.elements for node in element.nodes} | set(self.ports)

    def capacitance(self):
        return sum(element.value for element in self.elements if element.kind == "c")

    def text(self):
        lines = [self.title] if self.title else []
        lines.append(f".subckt {self.cell} {' '.join(self.ports)}")
        lines += [element.line() for element in self.elements]
        lines.append(f".ends {self.cell}")
        return "\n".join(lines) + "\n"


@dataclass
class Summary:
    resistors_collapsed: int = 0
    resistors_joined: int = 0
    pieces_joined: int = 0
    capacitors_dropped: int = 0
    capacitance_dropped: float = 0.0
    fingers_merged: int = 0


def read(path):
    """Read the flat subcircuit of a Magic-extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise ReduceError(f"{path}: no such netlist")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise ReduceError(f"{path}: not a text netlist") from None
    first = text.splitlines()[0].strip() if text.strip() else ""
    title = first if first.startswith("*") else ""

    # Read the one subcircuit
    netlist = None
    closed = False
    try:
        for number, line in spice.statements(text):
            where = f"{path}:{number}"
            tokens = line.split()
            head = tokens[0].lower()
            if head == ".subckt":
                if netlist is not None:
                    raise ReduceError(f"{where}: a second .subckt; the extracted netlist must be flat")
                if len(tokens) < 3:
                    raise ReduceError(f"{where}: .subckt line {line!r} names no ports")
                netlist = Netlist(tokens[1], tokens[2:], title)
            elif head == ".ends":
                if netlist is None or closed:
                    raise ReduceError(f"{where}: .ends with no open .subckt")
                closed = True
            elif head == ".end":
                continue
            else:
                if netlist is None or closed:
                    raise ReduceError(f"{where}: {line!r} lies outside the .subckt")
                netlist.elements.append(element(where, tokens))
    except ValueError as problem:
        raise ReduceError(f"{path}: {problem}") from None
    if netlist is None:
        raise ReduceError(f"{path}: holds no .subckt")
    if not closed:
        raise ReduceError(f"{path}: .subckt {netlist.cell} has no .ends")
    return netlist


def element(where, tokens):
    """Read one element line."""
    line = " ".join(tokens)
    kind = tokens[0][0].lower()
    if kind in UNITS:
        name = "capacitor" if kind == "c" else "resistor"
        if len(tokens) != 4:
            raise ReduceError(f"{where}: {name} line {line!r} needs two nodes and a value")
        try:
            amount = value(tokens[3], UNITS[kind])
        except ValueError as problem:
            raise ReduceError(f"{where}: {name} line {line!r} cannot be read ({problem})") from None
        if amount < 0 or not math.isfinite(amount):
            raise ReduceError(f"{where}: {name} line {line!r} has a value that is negative or not finite")
        return Element(tokens[0], tokens[1:3], amount, tokens[3])
    if kind == "x":
        first = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
        positional, keyed = tokens[:first], tokens[first:]
        if len(positional) < 4 or any("=" not in token for token in keyed):
            raise ReduceError(f"{where}: device line {line!r} needs nodes, a model and then key=value parameters")
        params = []
        for token in keyed:
            key, _, text = token.partition("=")
            if not key or not text:
                raise ReduceError(f"{where}: device line {line!r} has a parameter {token!r} with no name or value")
            params.append((key, text))
        device = Element(tokens[0], positional[1:-1], model=positional[-1], params=params)
        if device.model in MOS_MODELS:
            if len(device.nodes) != 4:
                raise ReduceError(f"{where}: MOS line {line!r} needs drain, gate, source and bulk")
            for key in ("w", "l", *SUMMED):
                if key in ("w", "l") and device.parameter(key) is None:
                    raise ReduceError(f"{where}: MOS line {line!r} has no {key}")
                if device.parameter(key) is not None:
                    number(where, device, key)
        return device
    raise ReduceError(f"{where}: {line!r} is no resistor, capacitor or device line")


def number(where, element, key, default=None):
    """Return a parameter of a device in SI units."""
    text = element.parameter(key, default)
    try:
        return value(text, "")
    except (ValueError, TypeError):
        raise ReduceError(f"{where}: {element.name} has {key}={text}, not a number") from None


def scaled(amount, scale, suffix):
    """Write an SI value as a SPICE number with the given suffix."""
    return f"{amount / scale:.9g}{suffix}"


def reduce(netlist, nets, joined=(), fingers=True):
    """Collapse the wiring of the named nets, join the current-source pieces of the joined nets and merge
    parallel MOS fingers; return the new netlist and a summary."""
    present = {net_of(node) for node in netlist.nodes()}
    missing = [net for net in [*nets, *joined] if net not in present]
    if missing:
        raise ReduceError(f".subckt {netlist.cell} has no net {', '.join(missing)}")
    twice = sorted(set(nets) & set(joined))
    if twice:
        raise ReduceError(f"{', '.join(twice)} is both collapsed and joined")
    named = set(nets)
    summary = Summary()

    def node_of(node):
        net = net_of(node)
        return net if net in named else node

    # Collapse the named nets
    kept = []
    for item in netlist.elements:
        nodes = [node_of(node) for node in item.nodes]
        if item.kind == "r" and nodes[0] == nodes[1] and net_of(item.nodes[0]) in named:
            summary.resistors_collapsed += 1
            continue
        if item.kind == "c" and nodes[0] == nodes[1]:
            summary.capacitors_dropped += 1
            summary.capacitance_dropped += item.value
            continue
        kept.append(Element(item.name, nodes, item.value, item.text, item.model, list(item.params)))

    # Join the pieces that only current sources reach
    for net in joined:
        kept = join(kept, net, named, summary)

    # Merge fingers that now share all four terminals
    if fingers:
        kept, summary.fingers_merged = merge(netlist, kept)
    return Netlist(netlist.cell, list(netlist.ports), netlist.title, kept), summary


def join(elements, net, named, summary):
    """Join every piece of a net that no device reaches but a MOS whose gate lies on a collapsed net.

    Such a MOS is a current source whose drain current hardly depends on the few ohms between its drain and the
    rest of the net. Pieces that a signal-driven device reaches keep their wiring.
    """
    pieces = {node for item in elements for node in item.nodes if net_of(node) == net}
    signal = set()
    for item in elements:
        if item.kind != "x":
            continue
        current_source = item.model in MOS_MODELS and net_of(item.nodes[1]) in named
        if not current_source:
            signal.update(node for node in item.nodes if node in pieces)
    together = pieces - signal
    target = net if net in together else f"{net}__joined"

    result = []
    for item in elements:
        nodes = [target if node in together else node for node in item.nodes]
        if item.kind in UNITS and nodes[0] == nodes[1] and nodes[0] == target:
            if item.kind == "r":
                summary.resistors_joined += 1
            else:
                summary.capacitors_dropped += 1
                summary.capacitance_dropped += item.value
            continue
        result.append(Element(item.name, nodes, item.value, item.text, item.model, list(item.params)))
    summary.pieces_joined += len(together)
    return result


def finger_key(where, item):
    """Return what must agree for two fingers to merge, or None for a device that stays as it is.

    The kit's model computes its own junctions when as is zero or missing, so such fingers merge only with fingers
    of the same orientation. Fingers with junctions given merge with drain and source either way round.
    """
    if item.model not in MOS_MODELS:
        return None
    multiplier = item.parameter("m")
    if multiplier is not None and number(where, item, "m") != 1:
        return None
    others = tuple(sorted((key.lower(), text) for key, text in item.params
                          if key.lower() not in {"w", "l", "m", *SUMMED}))
    present = tuple(key for key in SUMMED if item.parameter(key) is not None)
    computed = len(present) < len(SUMMED) or number(where, item, "as") <= 0
    drain, gate, source, bulk = item.nodes
    ends = (drain, source) if computed else tuple(sorted((drain, source)))
    return (ends, gate, bulk, item.model, number(where, item, "l"), number(where, item, "w"), others, present,
            computed)


def merge(netlist, elements):
    """Merge each group of parallel MOS fingers into the first of them."""
    groups = {}
    order = []
    for item in elements:
        key = finger_key(f".subckt {netlist.cell}", item)
        if key is None:
            order.append(item)
            continue
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(item)

    merged = []
    count = 0
    for entry in order:
        if isinstance(entry, Element):
            merged.append(entry)
            continue
        fingers = groups[entry]
        merged.append(combine(netlist.cell, fingers))
        count += len(fingers) - 1
    return merged, count


def combine(cell, fingers):
    """Return one device that stands for parallel fingers of one size, in the first finger's orientation.

    The fingers are repeated with m and their junctions averaged. The kit's model gives one device of ng fingers
    less drain and gate capacitance than the same fingers drawn apart (about 20 % less at 180 fingers), so w and
    ng are left as each finger has them.
    """
    first = fingers[0]
    if len(fingers) == 1:
        return first
    where = f".subckt {cell}"

    # Average the junctions on the first finger's drain and source
    totals = dict.fromkeys(SUMMED, 0.0)
    for finger in fingers:
        turned = finger.nodes[0] != first.nodes[0]
        for key in SUMMED:
            if first.parameter(key) is None:
                continue
            source = TURNED[key] if turned else key
            totals[key] += number(where, finger, source)

    params = []
    for key, text in first.params:
        lower = key.lower()
        if lower in SUMMED:
            mean = totals[lower] / len(fingers)
            params.append((key, scaled(mean, 1e-12, "p") if lower in AREAS else scaled(mean, 1e-6, "u")))
        elif lower != "m":
            params.append((key, text))
    params.append(("m", str(len(fingers))))
    return Element(first.name, list(first.nodes), model=first.model, params=params)


def describe(netlist):
    return (f"{netlist.count('r')} resistors, {netlist.count('c')} capacitors "
            f"({netlist.capacitance() * 1e15:.3f} fF), {netlist.count('mos')} MOS devices, "
            f"{len(netlist.nodes())} nodes")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m vanquad.reduce",
                                     description="Collapse the wiring of DC nets in a Magic-extracted flat netlist "
                                                 "and merge the MOS fingers that then lie in parallel.")
    parser.add_argument("netlist", help="extracted netlist, as signoff extract writes it")
    parser.add_argument("out", help="reduced netlist to write")
    parser.add_argument("--nets", nargs="+", required=True, metavar="NET",
                        help="nets whose resistors are shorted, each named as in the schematic")
    parser.add_argument("--join", nargs="+", default=[], metavar="NET",
                        help="nets whose pieces that only current sources reach are joined into one node")
    parser.add_argument("--keep-fingers", action="store_true", help="leave every MOS finger a device of its own")
    arguments = parser.parse_args(argv)

    try:
        original = read(arguments.netlist)
        print(f"reduce: {arguments.netlist}: {describe(original)}", flush=True)
        reduced, summary = reduce(original, arguments.nets, arguments.join,
                                    fingers=not arguments.keep_fingers)
    except ReduceError as problem:
        print(f"reduce: error: {problem}", file=sys.stderr)
        return 2

    # Write the reduced netlist
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(reduced.text())
    print(f"reduce: collapsed {summary.resistors_collapsed} resistors of {' '.join(arguments.nets)}, "
          f"dropped {summary.capacitors_dropped} capacitors ({summary.capacitance_dropped * 1e15:.3f} fF) within "
          f"one net, joined {summary.pieces_joined} pieces of {' '.join(arguments.join) or 'no net'} "
          f"({summary.resistors_joined} resistors), merged {summary.fingers_merged} fingers")
    print(f"reduce: {out}: {describe(reduced)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
