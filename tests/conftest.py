"""Shared fixtures"""

from pathlib import Path

import klayout.db as db
import pytest

from vanquad import design

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "iq_downconverter.toml"
VARIANTS = ROOT / "design" / "variants.toml"


@pytest.fixture(scope="session")
def primitives():
    cells = design.load(DESIGN)
    cells.update(design.load(VARIANTS))
    return cells


@pytest.fixture(scope="session")
def built(primitives, tmp_path_factory):
    """Every cell drawn once, as GDS and netlist, with its drawn row kept."""
    folder = tmp_path_factory.mktemp("views")
    views = {}
    for name, primitive in primitives.items():
        gds, netlist = primitive.write(folder / "gds", folder / "netlists", "tests")
        views[name] = (gds, netlist)
    return views


def read_gds(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout
