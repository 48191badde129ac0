"""SG13G2 kit access"""

import math
import os
import sys
import tempfile
from pathlib import Path

import klayout.db as db

KIT = "ihp-sg13g2"
LIBRARY = "SG13_dev"
DBU = 0.001
GRID = 0.005

# GDS property on every device instance, holding its name in the netlist
DEVICE_PROPERTY = 1


class KitError(RuntimeError):
    pass


# GDS layer and datatype of every layer the generators draw
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "MIM": (36, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopMetal1.pin": (126, 2),
    "TopMetal1.text": (126, 25),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
    "TopMetal2.pin": (134, 2),
    "TopMetal2.text": (134, 25),
    "Vmim": (129, 0),
}

# Rule values from the kit's DRC deck, in um
RULES = {
    "cont_size": 0.16,
    "cont_space": 0.18,
    "cont_activ_enclosure": 0.07,
    "via_size": 0.19,
    "via_space": 0.22,
    "topvia1_size": 0.42,
    "topvia1_metal5_enclosure": 0.10,
    "topvia1_topmetal1_enclosure": 0.42,
    "topmetal1_width": 1.64,
    "topvia2_size": 0.90,
    "topvia2_space": 1.06,
    "topvia2_enclosure": 0.50,
    "topmetal2_width": 2.00,
    "topmetal2_space": 2.00,
    "cmim_least_side": 1.14,
    "cmim_least_area": 1.30,
    "cmim_most_area": 5625.0,
    "psd_activ_enclosure": 0.03,
    "nwell_ntap_enclosure": 0.24,
}

# rppd sheet resistance of res_typ in cornerRES.lib in ohms, and the end resistance times width
# (rzspec) and width offset of resistors_mod.lib
SHEET_RESISTANCE = 260.0
END_RESISTANCE = 35.0
WIDTH_OFFSET = 0.006

# rppd_minW and rppd_minL, and rppd_maxW and rppd_maxL, of the PCell in um
RESISTOR_MINIMUM = 0.5
RESISTOR_MAXIMUM = 1000.0

# cap_cmim of cap_typ in cornerCAP.lib and capacitors_mod.lib: CJ in fF per um2 and CJSW in fF per um
CAP_AREA = 1.5
CAP_PERIMETER = 0.04

# Longest cap_cmim side in um, the square that MIM.g allows one device
CAP_MAXIMUM = math.sqrt(RULES["cmim_most_area"])

_library = None


def pdk_root(name=KIT):
    """Return the kit folder, checking PDK_ROOT and the kit name."""
    if name != KIT:
        raise KitError(f"kit {name!r} is not supported; vanquad draws for {KIT} only")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError(f"PDK_ROOT is not set; point it at the folder that holds {KIT}")
    kit = Path(root) / KIT
    if not (kit / "libs.tech" / "klayout").is_dir():
        raise KitError(f"{kit} holds no libs.tech/klayout; PDK_ROOT does not point at an installed {KIT}")
    return kit


def library(name=KIT):
    """Load the SG13_dev PCell library once and return it."""
    global _library
    kit = pdk_root(name)
    if _library is not None:
        return _library

    python = kit / "libs.tech" / "klayout" / "python"
    for path in (python / "pycell4klayout-api" / "source" / "python", python):
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))

    # Import registers the library with KLayout as a side effect. The kit's loader writes
    # and deletes fixed file names in the temporary folder, so give it a folder of its own
    # to avoid a race between two builds that start together.
    shared = tempfile.tempdir
    with tempfile.TemporaryDirectory(prefix="vanquad-pcells-") as private:
        tempfile.tempdir = private
        try:
            import sg13g2_pycell_lib  # noqa: F401
        finally:
            tempfile.tempdir = shared

    _library = db.Library.library_by_name(LIBRARY)
    if _library is None:
        raise KitError(f"the kit's PCell library {LIBRARY} did not register")
    return _library


def new_layout(name=KIT):
    library(name)
    layout = db.Layout()
    layout.dbu = DBU
    layout.technology_name = "sg13g2"
    return layout


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def um(value):
    """Convert um to database units, insisting on the manufacturing grid."""
    units = round(value / DBU)
    step = round(GRID / DBU)
    if abs(units * DBU - value) > 1e-6 or units % step:
        raise ValueError(f"{value} um is off the {GRID} um grid")
    return units


def snap(value):
    """Round um down to the manufacturing grid, in database units."""
    step = round(GRID / DBU)
    return int(round(value / DBU)) // step * step


def pcell(layout, name, params):
    cell = layout.create_cell(name, LIBRARY, params)
    if cell is None:
        raise KitError(f"the PCell {name} of {LIBRARY} could not be created with {params}")
    return cell


def rppd_length(resistance, width):
    """Length in um, on the grid, of an rppd of a typical resistance in ohms at a width in um."""
    length = (resistance - 2 * END_RESISTANCE / width) * (width + WIDTH_OFFSET) / SHEET_RESISTANCE
    return round(round(length / GRID) * GRID, 3)


def rppd_value(width, length):
    """Typical resistance in ohms of an rppd."""
    return 2 * END_RESISTANCE / width + SHEET_RESISTANCE * length / (width + WIDTH_OFFSET)


def cap_side(capacitance):
    """Side in um, on the grid, of a square cap_cmim of a typical capacitance in fF."""
    perimeter = 4 * CAP_PERIMETER
    side = (math.sqrt(perimeter ** 2 + 4 * CAP_AREA * capacitance) - perimeter) / (2 * CAP_AREA)
    return round(round(side / GRID) * GRID, 3)


def cap_value(width, length):
    """Typical capacitance in fF of a cap_cmim."""
    return CAP_AREA * width * length + 2 * CAP_PERIMETER * (width + length)
