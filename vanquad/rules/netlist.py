"""SPICE device reader"""

import re
from dataclasses import dataclass
from pathlib import Path

from vanquad import spice
from vanquad.primitives.matched import TIES
from vanquad.rules.findings import RuleError

MODELS = {model.lower() for model in TIES}
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+(?:\.\d*)?|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*", re.IGNORECASE)


@dataclass
class Transistor:
    """One MOS line, with its sizes in um."""

    name: str
    model: str
    width: float
    length: float
    fingers: int
    where: str


def value(text):
    """Read a SPICE number with its scale suffix, in SI units."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(f"{text!r} is not a number")
    number, suffix = match.groups()
    return float(number) * SCALES.get((suffix or "").lower(), 1.0)


def read(path, cell):
    """Return the transistors of subcircuit cell, with those of its own subcircuit calls."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: netlist not found")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise RuleError(f"{path}: not a text netlist") from None

    # Collect the body of every subcircuit
    bodies = {}
    current = None
    try:
        lines = list(spice.statements(text))
    except ValueError as problem:
        raise RuleError(f"{path}: {problem}") from None
    for number, line in lines:
        tokens = re.sub(r"\s*=\s*", "=", line).split()
        head = tokens[0].lower()
        if head == ".subckt":
            if current is not None:
                raise RuleError(f"{path}:{number}: .subckt inside .subckt {current}")
            if len(tokens) < 2:
                raise RuleError(f"{path}:{number}: .subckt without a name")
            current = tokens[1].lower()
            bodies[current] = []
        elif head == ".ends":
            current = None
        elif current is not None:
            bodies[current].append((number, tokens))
    if current is not None:
        raise RuleError(f"{path}: .subckt {current} has no .ends")
    if cell.lower() not in bodies:
        raise RuleError(f"{path}: holds no .subckt {cell}")
    return list(expand(path, bodies, cell.lower(), "", []))


def expand(path, bodies, name, prefix, stack):
    """Yield the transistors of one subcircuit, naming those of a call by the call's own name."""
    if name in stack:
        raise RuleError(f"{path}: .subckt {name} calls itself")
    for number, tokens in bodies[name]:
        if not tokens[0].lower().startswith("x"):
            continue
        positional = [token for token in tokens if "=" not in token]
        target = positional[-1].lower()
        if target in MODELS:
            yield transistor(f"{path}:{number}", tokens, prefix)
        elif target in bodies and len(positional) >= 2:
            yield from expand(path, bodies, target, f"{prefix}{tokens[0][1:]}/", stack + [name])


def transistor(where, tokens, prefix):
    line = " ".join(tokens)
    positional = [token for token in tokens if "=" not in token]
    params = dict(token.split("=", 1) for token in tokens if "=" in token)
    params = {key.lower(): text for key, text in params.items()}
    if len(positional) != 6:
        raise RuleError(f"{where}: device line {line!r} needs four nodes and a model")
    missing = [key for key in ("w", "l", "ng") if key not in params]
    if missing:
        raise RuleError(f"{where}: device line {line!r} gives no {', '.join(missing)}")
    try:
        width = value(params["w"]) * 1e6
        length = value(params["l"]) * 1e6
        fingers = int(params["ng"])
    except ValueError as problem:
        raise RuleError(f"{where}: device line {line!r} cannot be read ({problem})") from None
    if fingers < 1 or width <= 0 or length <= 0:
        raise RuleError(f"{where}: device line {line!r} has a size that is not positive")
    return Transistor(prefix + tokens[0][1:], positional[-1], width, length, fingers, where)
