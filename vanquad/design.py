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

    primitives = {}
    for name, params in cells.items():
        if not isinstance(params, dict):
            raise DesignError(f"{path}: cell.{name} must be a table")
        kind = params.get("kind")
        if kind not in KINDS:
            raise DesignError(f"{path}: [cell.{name}] kind {kind!r} is not one of {', '.join(sorted(KINDS))}")
        primitives[name] = KINDS[kind](name, params, source=str(path))
    return primitives
