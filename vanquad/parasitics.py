"""Per-net wiring parasitics"""

import argparse
import json
import math
import os
import re
import shlex
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from vanquad import design, spice
from vanquad.kit import KitError
from vanquad.primitives import DesignError

DESIGNS = ["design/iq_downconverter.toml", "design/variants.toml"]
BUDGETS = "design/wiring_budgets.toml"
CROSS_CHECK = "diff_pair.D1"
PENDING = "signoff/pending"
MISS = "vanquad:miss:wiring"
FREQUENCY = 1e6
CROSS_PERCENT = 5.0
FEMTO = 1e-15

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+(?:\.\d*)?|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)
UNITS = {"c": "f", "r": "ohm"}


class ParasiticsError(RuntimeError):
    """An input that the report cannot read, or a simulation that did not run."""


@dataclass
class Extraction:
    """The flat subcircuit of one extracted cell."""

    path: Path
    cell: str
    ports: list
    capacitors: list = field(default_factory=list)
    device_nets: set = field(default_factory=set)
    nets: set = field(default_factory=set)
    lines: list = field(default_factory=list)

    @property
    def wiring(self):
        return sum(capacitor[3] for capacitor in self.capacitors)


@dataclass
class NetLoad:
    """Wiring capacitance of one net, in farads."""

    net: str
    split: dict = field(default_factory=dict)
    self_capacitance: float = 0.0
    internal: bool = False

    @property
    def total(self):
        return sum(self.split.values())


@dataclass
class Pair:
    cell: str
    first: str
    second: str
    first_value: float
    second_value: float
    limit: float

    @property
    def percent(self):
        return abs(self.first_value - self.second_value) / max(self.first_value, self.second_value) * 100

    @property
    def met(self):
        return self.percent <= self.limit


@dataclass
class Budget:
    cell: str
    net: str
    value: float
    limit: float

    @property
    def met(self):
        return self.value <= self.limit * FEMTO


@dataclass
class CrossCheck:
    cell: str
    net: str
    summed: float
    simulated: float
    frequency: float = FREQUENCY
    limit: float = CROSS_PERCENT

    @property
    def percent(self):
        return abs(self.summed - self.simulated) / self.simulated * 100

    @property
    def met(self):
        return self.percent <= self.limit


def net_of(node):
    """The net that an extracted node is a piece of."""
    return node.split("__", 1)[0]


def value(text, unit):
    """Read a SPICE number with its scale suffix and an optional unit, in SI units."""
    match = NUMBER.fullmatch(text)
    if not match and text.lower().endswith(unit):
        match = NUMBER.fullmatch(text[:-len(unit)])
    if not match:
        raise ValueError(f"{text!r} is not a number")
    number, suffix = match.groups()
    return float(number) * SCALES.get((suffix or "").lower(), 1.0)


def statements(path, text):
    try:
        yield from spice.statements(text)
    except ValueError as problem:
        raise ParasiticsError(f"{path}: {problem}") from None


def read_extraction(path, cell):
    """Read the capacitors, device nets and ports of one extracted cell."""
    path = Path(path)
    if not path.is_file():
        raise ParasiticsError(f"{path}: extracted netlist not found; run signoff with pex first")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise ParasiticsError(f"{path}: not a text netlist") from None

    # Read the one flat subcircuit
    extraction = None
    closed = False
    for number, line in statements(path, text):
        where = f"{path}:{number}"
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt":
            if extraction is not None:
                raise ParasiticsError(f"{where}: a second .subckt; the extracted netlist must be flat")
            if len(tokens) < 3 or tokens[1] != cell:
                raise ParasiticsError(f"{where}: expected .subckt {cell} with its ports, found {line!r}")
            ports = tokens[2:]
            if len(set(ports)) != len(ports):
                raise ParasiticsError(f"{where}: .subckt {cell} names a port twice")
            extraction = Extraction(path, cell, ports)
        elif head == ".ends":
            closed = extraction is not None
        elif head != ".end":
            if extraction is None or closed:
                raise ParasiticsError(f"{where}: {line!r} lies outside .subckt {cell}")
            element(extraction, where, tokens)
    if extraction is None:
        raise ParasiticsError(f"{path}: holds no .subckt {cell}")
    if not closed:
        raise ParasiticsError(f"{path}: .subckt {cell} has no .ends")
    return extraction


def element(extraction, where, tokens):
    """Record one element line of the subcircuit."""
    line = " ".join(tokens)
    kind = tokens[0][0].lower()
    if kind in UNITS:
        name = "capacitor" if kind == "c" else "resistor"
        if len(tokens) != 4:
            raise ParasiticsError(f"{where}: {name} line {line!r} needs two nodes and a value")
        try:
            amount = value(tokens[3], UNITS[kind])
        except ValueError as problem:
            raise ParasiticsError(f"{where}: {name} line {line!r} cannot be read ({problem})") from None
        if amount < 0 or not math.isfinite(amount):
            raise ParasiticsError(f"{where}: {name} line {line!r} has a value that is negative or not finite")
        if kind == "c":
            extraction.capacitors.append((tokens[0], tokens[1], tokens[2], amount))
        extraction.nets.update(net_of(node) for node in tokens[1:3])
    elif kind == "x":
        positional = [token for token in tokens if "=" not in token]
        if len(positional) < 4:
            raise ParasiticsError(f"{where}: device line {line!r} needs nodes and a model")
        nets = {net_of(node) for node in positional[1:-1]}
        extraction.device_nets.update(nets)
        extraction.nets.update(nets)
        return
    else:
        raise ParasiticsError(f"{where}: cannot read {line!r}; only C, R and X lines are expected")
    extraction.lines.append(line)


def find_net(extraction, net):
    """The extracted name of a port or internal net.

    SPICE node names are case-insensitive, and Magic writes the internal nets of a block in
    lower case (SA becomes sa), so a net that is not found as written is looked up without case.
    """
    if net in extraction.ports or net in extraction.nets:
        return net
    found = sorted(name for name in extraction.nets - set(extraction.ports) if name.lower() == net.lower())
    if len(found) > 1:
        raise ParasiticsError(f"{extraction.path}: {extraction.cell} has the nets {', '.join(found)}, "
                              f"which differ only in case, so {net} is ambiguous")
    if not found:
        return None
    return found[0]


def net_loads(extraction, internal=()):
    """Wiring capacitance of each port net and of the internal nets named, split by the net on the
    other side.

    An internal net is reported under the name given, such as SA for a block's own net or
    xloop_x for a net inside its child XLOOP, and the pieces of each net are merged.
    """
    names = {port: port for port in extraction.ports}
    missing = []
    for net in internal:
        found = find_net(extraction, net)
        if found is None:
            missing.append(net)
        elif found not in extraction.ports:
            names[found] = net
    if missing:
        raise ParasiticsError(f"{extraction.path}: {extraction.cell} has no port or internal net "
                              f"{', '.join(missing)}, which a budget or matched pair names")
    loads = {net: NetLoad(net, internal=net not in extraction.ports) for net in names.values()}
    for _, first, second, amount in extraction.capacitors:
        first_net, second_net = (names.get(net_of(node), net_of(node)) for node in (first, second))
        if first_net == second_net:
            if first_net in loads:
                loads[first_net].self_capacitance += amount
            continue
        for own, other in ((first_net, second_net), (second_net, first_net)):
            if own in loads:
                loads[own].split[other] = loads[own].split.get(other, 0.0) + amount

    # Refuse a port that carries devices but no wiring
    for port in extraction.ports:
        if port in extraction.device_nets and loads[port].total <= 0:
            raise ParasiticsError(f"{extraction.path}: port net {port} of {extraction.cell} has devices "
                                  "but no wiring capacitor to any other net")
    return loads


def read_budgets(path):
    """Return the matched-pair limit in % and the net budgets in fF by cell."""
    path = Path(path)
    data = read_toml(path, "budget file")

    percent = data.pop("matched_percent", None)
    if not is_number(percent) or percent <= 0:
        raise ParasiticsError(f"{path}: matched_percent must be a positive number, not {percent!r}")
    budgets = {}
    for cell, nets in data.items():
        if not isinstance(nets, dict):
            raise ParasiticsError(f"{path}: {cell} must be a table of net budgets in fF")
        for net, limit in nets.items():
            if not is_number(limit) or limit <= 0:
                raise ParasiticsError(f"{path}: [{cell}] {net} must be a positive number of fF, not {limit!r}")
        budgets[cell] = {net: float(limit) for net, limit in nets.items()}
    return float(percent), budgets


def read_toml(path, what):
    if not path.is_file():
        raise ParasiticsError(f"{path}: {what} not found")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as problem:
        raise ParasiticsError(f"{path}: not valid TOML ({problem})") from None


def is_number(item):
    return isinstance(item, (int, float)) and not isinstance(item, bool) and math.isfinite(item)


def read_configuration(path):
    """Return the run name and the cells of a signoff configuration."""
    path = Path(path)
    data = read_toml(path, "configuration")

    name = data.get("name", path.stem)
    variables = data.get("vars", {})
    if not isinstance(name, str) or not isinstance(variables, dict):
        raise ParasiticsError(f"{path}: name must be text and [vars] a table")
    for key, replacement in variables.items():
        name = name.replace("${" + key + "}", str(replacement)).replace("$" + key, str(replacement))
    if not name or "$" in name:
        raise ParasiticsError(f"{path}: the run name {name!r} cannot be resolved")

    # Collect the library's cells and any [[cell]] added to them
    library = data.get("library", {})
    cells = library.get("cells", []) if isinstance(library, dict) else None
    extras = data.get("cell", [])
    if not isinstance(cells, list) or not isinstance(extras, list):
        raise ParasiticsError(f"{path}: [library] cells must be a list of cell names")
    cells = list(cells)
    for extra in extras:
        named = extra.get("name") if isinstance(extra, dict) else None

        # A cell listed with an empty layout has no extraction to report yet
        if isinstance(extra, dict) and extra.get("layout") == "":
            if named in cells:
                cells.remove(named)
            print(f"parasitics: {named}: no layout yet, so no wiring to report")
            continue
        if named not in cells:
            cells.append(named)
    if not cells or not all(isinstance(cell, str) and cell for cell in cells):
        raise ParasiticsError(f"{path}: [library] cells must list the cells by name")
    return name, cells


def load_designs(paths):
    """Return every primitive of the design files by cell name."""
    primitives = {}
    for path in paths:
        try:
            loaded = design.load(path)
        except (DesignError, KitError) as problem:
            raise ParasiticsError(str(problem)) from None
        for name, primitive in loaded.items():
            if name in primitives:
                raise ParasiticsError(f"cell {name} is in both {primitives[name].source} and {path}")
            primitives[name] = primitive
    return primitives


def commit():
    """The short commit of the working tree, marked -dirty when it has changes."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        status = subprocess.run(["git", "status", "--porcelain"], capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as problem:
        raise ParasiticsError(f"git cannot name the commit ({problem})") from None
    return head.stdout.strip() + ("-dirty" if status.stdout.strip() else "")


def signoff_run(folder):
    """Describe the signoff run whose extraction is read."""
    report = Path(folder).parent / "report.json"
    if not report.is_file():
        return f"`{folder}`"
    try:
        data = json.loads(report.read_text())
        return f"`{folder}`, from signoff {data['version']} run `{data['name']}` with verdict {data['verdict']}"
    except (ValueError, KeyError, TypeError) as problem:
        raise ParasiticsError(f"{report}: cannot be read ({problem})") from None


def simulate(extraction, net, frequency=FREQUENCY, folder=None):
    """Capacitance seen by an AC source on one port, every other port grounded, devices removed."""
    if net not in extraction.ports:
        raise ParasiticsError(f"{extraction.cell} has no port {net} to drive")
    nodes = ["drive" if port == net else "0" for port in extraction.ports]
    deck = [f"* parasitics cross-check, {extraction.cell} {net} at {frequency:g} Hz",
            f".subckt {extraction.cell} {' '.join(extraction.ports)}",
            *extraction.lines,
            ".ends",
            f"Xcell {' '.join(nodes)} {extraction.cell}",
            "Vdrive drive 0 dc 0 ac 1",
            # Shunt every node by 1e15 ohm so that a floating net cannot make the matrix singular
            ".option rshunt=1e15",
            ".control",
            "set num_threads=1",
            f"ac lin 1 {frequency:g} {frequency:g}",
            f"let capacitance = imag(-i(vdrive)) / (2 * pi * {frequency:g})",
            "print capacitance",
            ".endc",
            ".end"]

    # Run ngspice in batch on one thread
    with tempfile.TemporaryDirectory(dir=folder) as work:
        work = Path(work)
        (work / "cross_check.cir").write_text("\n".join(deck) + "\n")
        (work / ".spiceinit").write_text("set num_threads=1\n")
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        try:
            done = subprocess.run(["ngspice", "-b", "cross_check.cir"], cwd=work, env=environment,
                                  capture_output=True, text=True, timeout=120)
        except (OSError, subprocess.TimeoutExpired) as problem:
            raise ParasiticsError(f"ngspice did not run ({problem})") from None
    output = done.stdout + done.stderr
    found = re.search(r"^capacitance\s*=\s*(\S+)", output, re.MULTILINE)
    if done.returncode != 0 or not found or re.search(r"^error", output, re.MULTILINE | re.IGNORECASE):
        tail = "\n".join(output.strip().splitlines()[-8:])
        raise ParasiticsError(f"ngspice gave no capacitance for {extraction.cell} {net} "
                              f"(exit {done.returncode}):\n{tail}")
    simulated = float(found.group(1))
    if not simulated > 0:
        raise ParasiticsError(f"ngspice gave {simulated:g} F for {extraction.cell} {net}, which is not positive")
    return simulated


def femto(amount):
    return f"{amount / FEMTO:.2f}"


def verdict(met, good, bad):
    return good if met else f"**{bad}**"


def cell_section(cell, primitive, extraction, loads, budgets, pairs):
    lines = [f"## {cell}", "",
             f"Kind `{primitive.kind}` from `{primitive.source}`, read from `{extraction.path}`, which holds "
             f"{len(extraction.capacitors)} wiring capacitors of {femto(extraction.wiring)} fF in all.", "",
             "| Net | Total fF | Self fF | Budget fF | Result |",
             "|---|---|---|---|---|"]
    limits = {budget.net: budget for budget in budgets}
    for net, load in loads.items():
        budget = limits.get(net)
        limit = f"{budget.limit:.2f}" if budget else ""
        result = verdict(budget.met, "met", "missed") if budget else ""
        title = f"{net} (internal)" if load.internal else net
        lines.append(f"| {title} | {femto(load.total)} | {femto(load.self_capacitance)} | {limit} | {result} |")

    # List the split of each net to the other nets
    others = list(loads)
    others += sorted({other for load in loads.values() for other in load.split} - set(others))
    lines += ["", "Split to each other net, in fF:", "",
              "| Net | " + " | ".join(others) + " |",
              "|---|" + "---|" * len(others)]
    for net, load in loads.items():
        cells = [femto(load.split[other]) if other in load.split else "" for other in others]
        lines.append(f"| {net} | " + " | ".join(cells) + " |")

    # List the matched pairs
    lines.append("")
    if not pairs:
        lines += ["The cell declares no matched nets.", ""]
        return lines
    lines += ["| Pair | First fF | Second fF | Difference % | Limit % | Result |",
              "|---|---|---|---|---|---|"]
    for pair in pairs:
        lines.append(f"| {pair.first} / {pair.second} | {femto(pair.first_value)} | {femto(pair.second_value)} "
                     f"| {pair.percent:.2f} | {pair.limit:.2f} | {verdict(pair.met, 'within', 'past')} |")
    lines.append("")
    return lines


def report(command, revision, source, sections, cross, misses, stale=()):
    lines = [f"Made by `{command}` at commit {revision}, reading {source}.", "",
             "# Wiring parasitics", "",
             "Each net's total is the sum of every extracted wiring capacitor with one terminal on a piece of "
             "the net and the other on a different net. A capacitor between two pieces of the same net carries "
             "no signal current, so it is left out of the total and shown apart as self. Every port net is "
             "listed, and an internal net where a budget or matched pair names it. A matched pair's "
             "difference is given in % of the larger side.", ""]
    for section in sections:
        lines += section
    lines += ["## Cross-check", ""]
    if isinstance(cross, CrossCheck):
        lines += [f"An AC source of 1 V at {cross.frequency / 1e6:g} MHz drives {cross.net} of the extracted "
                  f"{cross.cell} with its devices removed and every other port grounded, and the capacitance is "
                  "taken from the imaginary part of the source current.", "",
                  "| Net | Summed fF | Simulated fF | Difference % | Limit % | Result |",
                  "|---|---|---|---|---|---|",
                  f"| {cross.cell} {cross.net} | {femto(cross.summed)} | {femto(cross.simulated)} "
                  f"| {cross.percent:.2f} | {cross.limit:.2f} | {verdict(cross.met, 'agrees', 'differs')} |", ""]
    else:
        lines += [f"The cross-check could not run: {cross}", ""]
    lines += ["## Result", ""]
    if misses or stale:
        lines += [f"{len(misses)} item{'s' if len(misses) != 1 else ''} missed:", ""]
        for text, reason in misses:
            lines.append(f"- {text}" + (f" (open in the pending list: {reason})" if reason else ""))
        lines += [f"- {text}" for text in stale]
    else:
        lines.append("Every budget is met, every matched pair is within its limit and the cross-check agrees.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m vanquad.parasitics",
                                     description="Report the wiring capacitance of every port net of the extracted "
                                                 "cells, and of the internal nets that a budget or matched pair names.")
    parser.add_argument("config", help="signoff configuration whose run left the extracted netlists")
    parser.add_argument("--out", required=True, help="Markdown report to write")
    parser.add_argument("--designs", nargs="+", default=DESIGNS, metavar="design")
    parser.add_argument("--budgets", default=BUDGETS)
    parser.add_argument("--netlists", help="folder of extracted netlists, instead of build/signoff/NAME/netlists")
    parser.add_argument("--cross-check", default=CROSS_CHECK, metavar="CELL.NET", help="net for the AC cross-check")
    parser.add_argument("--pending", default=PENDING,
                        help="pending list whose vanquad:miss:wiring rows hold the misses that are still open")
    arguments = parser.parse_args(argv if argv is not None else sys.argv[1:])
    command = shlex.join(["python", "-m", "vanquad.parasitics", *(argv if argv is not None else sys.argv[1:])])

    try:
        inputs = read_inputs(arguments)
    except ParasiticsError as problem:
        print(f"parasitics: error: {problem}", file=sys.stderr)
        print("parasitics: ERROR: no report written")
        return 2
    revision, source, cells = inputs
    try:
        pending = read_pending(arguments.pending)
    except ParasiticsError as problem:
        print(f"parasitics: error: {problem}", file=sys.stderr)
        print("parasitics: ERROR: no report written")
        return 2

    # Judge budgets and pairs
    sections, misses = [], []
    for cell, primitive, extraction, loads, budgets, pairs in cells:
        for budget in budgets:
            print(f"parasitics: {cell}: {budget.net} {femto(budget.value)} fF against {budget.limit:.2f} fF, "
                  f"{'met' if budget.met else 'missed'}")
            if not budget.met:
                misses.append((miss_key(cell, budget.net),
                               f"{cell} {budget.net}: {femto(budget.value)} fF, over its budget of {budget.limit:.2f} fF"))
        for pair in pairs:
            print(f"parasitics: {cell}: {pair.first} {femto(pair.first_value)} fF, {pair.second} "
                  f"{femto(pair.second_value)} fF, {pair.percent:.2f} %, {'within' if pair.met else 'past'} "
                  f"{pair.limit:g} %")
            if not pair.met:
                misses.append((miss_key(cell, f"{pair.first}/{pair.second}"),
                               f"{cell} {pair.first} / {pair.second}: {pair.percent:.2f} % apart, past {pair.limit:g} %"))
        sections.append(cell_section(cell, primitive, extraction, loads, budgets, pairs))

    # Cross-check one net by simulation
    failed = False
    target_cell, target_net = arguments.cross_check.split(".")
    extraction, loads = next((extraction, loads) for cell, _, extraction, loads, _, _ in cells if cell == target_cell)
    try:
        print(f"parasitics: simulating {target_cell} {target_net} at {FREQUENCY / 1e6:g} MHz", flush=True)
        cross = CrossCheck(target_cell, target_net, loads[target_net].total, simulate(extraction, target_net))
    except ParasiticsError as problem:
        print(f"parasitics: error: {problem}", file=sys.stderr)
        cross, failed = problem, True
    else:
        print(f"parasitics: {target_cell} {target_net}: summed {femto(cross.summed)} fF, simulated "
              f"{femto(cross.simulated)} fF, {cross.percent:.2f} % apart, "
              f"{'agrees' if cross.met else 'differs'} within {cross.limit:g} %")
        if not cross.met:
            misses.append((None, f"cross-check {target_cell} {target_net}: summed {femto(cross.summed)} fF against "
                                 f"{femto(cross.simulated)} fF simulated, {cross.percent:.2f} % apart, "
                                 f"past {cross.limit:g} %"))

    # Hold each miss against the pending list, and each wiring row of the list against the misses
    keys = {key for key, _ in misses}
    judged = [(text, pending.get(key)) for key, text in misses]
    stale = [f"pending row {key} names no miss; remove it" for key in pending if key not in keys]
    for text in stale:
        print(f"parasitics: {text}")
    failing = [text for text, reason in judged if reason is None] + stale
    opened = [text for text, reason in judged if reason is not None]

    # Write the report
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(report(command, revision, source, sections, cross, judged, stale))
    print(f"parasitics: wrote {out}")
    if failed:
        print("parasitics: ERROR: the cross-check did not run")
        return 2
    verdict = "FAIL" if failing else "OPEN" if opened else "PASS"
    print(f"parasitics: {verdict}: {len(cells)} cells, {len(failing)} missed, {len(opened)} open in {arguments.pending}")
    return 1 if failing else 0


def miss_key(cell, item):
    return f"{MISS}:{cell}:{item}"


def read_pending(path):
    """Wiring rows of the pending list, by key, with their reasons."""
    path = Path(path)
    if not path.is_file():
        raise ParasiticsError(f"{path}: pending list not found")
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split(None, 1)
        if not fields or not fields[0].startswith(MISS + ":"):
            continue
        key = fields[0]
        parts = key[len(MISS) + 1:].split(":")
        if len(parts) != 2 or not all(parts) or len(fields) < 2:
            raise ParasiticsError(f"{path}:{number}: a wiring row must be {MISS}:CELL:NET or "
                                  f"{MISS}:CELL:FIRST/SECOND followed by its reason")
        rows[key] = fields[1].strip()
    return rows


def read_inputs(arguments):
    """Read every input, or raise with each problem found."""
    if arguments.cross_check.count(".") != 1 or not all(arguments.cross_check.split(".")):
        raise ParasiticsError(f"--cross-check {arguments.cross_check!r} must be CELL.NET")
    name, cell_names = read_configuration(arguments.config)
    folder = Path(arguments.netlists) if arguments.netlists else Path("build/signoff") / name / "netlists"
    source = signoff_run(folder)
    primitives = load_designs(arguments.designs)
    percent, budgets = read_budgets(arguments.budgets)
    revision = commit()

    problems = []
    unheld = [cell for cell in cell_names if cell not in primitives]
    if unheld:
        problems.append(f"no design file holds cell {', '.join(unheld)}")
    unlisted = [cell for cell in budgets if cell not in cell_names]
    if unlisted:
        problems.append(f"{arguments.budgets} gives budgets for {', '.join(unlisted)}, "
                        f"which {arguments.config} does not list")

    # Read each extracted cell
    cells = []
    for cell in cell_names:
        if cell not in primitives:
            continue
        print(f"parasitics: reading {folder / (cell + '.spice')}", flush=True)
        primitive = primitives[cell]
        wanted = list(budgets.get(cell, {})) + [net for pair in primitive.matched_nets for net in pair]
        try:
            extraction = read_extraction(folder / f"{cell}.spice", cell)
            loads = net_loads(extraction, [net for net in dict.fromkeys(wanted) if net not in extraction.ports])
        except ParasiticsError as problem:
            problems.append(str(problem))
            continue
        empty = [net for net in wanted if loads[net].total <= 0]
        if empty:
            problems.append(f"{extraction.path}: {cell} has no wiring capacitor on {', '.join(empty)}, "
                            "which a budget or matched pair names")
            continue
        cell_budgets = [Budget(cell, net, loads[net].total, limit) for net, limit in budgets.get(cell, {}).items()]
        pairs = [Pair(cell, first, second, loads[first].total, loads[second].total, percent)
                 for first, second in primitive.matched_nets]
        print(f"parasitics: {cell}: {len(extraction.ports)} ports, {len(extraction.capacitors)} capacitors, "
              f"{femto(extraction.wiring)} fF in all")
        cells.append((cell, primitive, extraction, loads, cell_budgets, pairs))

    cross_cell, cross_net = arguments.cross_check.split(".")
    if cross_cell not in cell_names:
        problems.append(f"the cross-check cell {cross_cell} is not in {arguments.config}")
    for cell, _, extraction, _, _, _ in cells:
        if cell == cross_cell and cross_net not in extraction.ports:
            problems.append(f"{extraction.path}: the cross-check net {cross_net} is not a port of {cell}")
    if problems:
        raise ParasiticsError("\n".join(problems))
    return revision, source, cells


if __name__ == "__main__":
    sys.exit(main())
