"""Design file reader"""

import tomllib
from pathlib import Path

from vanquad import blocks, kit, primitives
from vanquad.primitives import DesignError

# Block kinds import the primitives, never the other way round
KINDS = {**primitives.KINDS, **blocks.KINDS}


def load(path):
    """Read a design file and return its primitives and blocks by cell name."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{path}: design file not found")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as problem:
        raise DesignError(f"{path}: not valid TOML ({problem})") from None

    if "kit" not in data:
        raise DesignError(f"{path}: kit is missing; it must be {kit.KIT!r}")
    kit.pdk_root(data["kit"])
    cells = data.get("cell")
    if not isinstance(cells, dict) or not cells:
        raise DesignError(f"{path}: no [cell.NAME] tables")

    resolve(path, cells)
    primitives = {}
    for name, params in cells.items():
        if not isinstance(params, dict):
            raise DesignError(f"{path}: cell.{name} must be a table")
        kind = params.get("kind")
        if kind not in KINDS:
            raise DesignError(f"{path}: [cell.{name}] kind {kind!r} is not one of {', '.join(sorted(KINDS))}")
        primitives[name] = KINDS[kind](name, params, source=str(path))
    return primitives


def resolve(path, cells):
    """Give each block role that names another cell of the file that cell's parameters."""
    for name, params in cells.items():
        block = KINDS.get(params.get("kind")) if isinstance(params, dict) else None
        for role, spec in getattr(block, "roles", {}).items():
            other = params.get(role)
            if not isinstance(other, str):
                continue
            table = cells.get(other)
            if not isinstance(table, dict):
                raise DesignError(f"{path}: [cell.{name}] {role} names {other!r}, which is no cell of the file")
            if table.get("kind") != spec.kind.kind:
                raise DesignError(f"{path}: [cell.{name}] {role} names {other!r}, a {table.get('kind')}, "
                                  f"but the role needs a {spec.kind.kind}")
            params[role] = {key: value for key, value in table.items() if key != "kind"}
