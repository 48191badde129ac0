"""Deck runner for the bench tests"""

import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

from conftest import ROOT

LIMITS = ROOT / "signoff" / "iq_downconverter.limits.toml"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def corner(name):
    """Return the corner table of the locked limits file."""
    corners = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}
    if name not in corners:
        raise KeyError(f"{LIMITS} has no corner {name}")
    return corners[name]


def header(name):
    """Write the model, temperature and parameter lines that signoff puts ahead of a deck."""
    entry = corner(name)
    models = KIT / "models"
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{entry['process']}",
        f".lib {models}/cornerRES.lib res_{entry.get('res', 'typ')}",
        f".lib {models}/cornerCAP.lib cap_{entry.get('cap', 'typ')}",
        ".option seed=1",
        f".temp {entry['temp']}",
        f".param vdd={entry['vdd']}",
    ]
    lines += [f".param {key}={value}" for key, value in entry["params"].items()]
    return "\n".join(lines) + "\n"


def assemble(deck, corner_name, cells):
    title, body = deck.split("\n", 1)
    return "\n".join([title, header(corner_name), cells, body])


def run_deck(folder, text, timeout=600):
    """Run one deck in batch ngspice and return its exit code, its figures and its log, kept as run.log."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the PATH, so the deck cannot run"
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / ".spiceinit", folder / ".spiceinit")
    (folder / "run.sp").write_text(text)
    environment = dict(os.environ, PDK_ROOT=str(KIT.parents[2]), PDK="ihp-sg13g2")
    result = subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=timeout, env=environment)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    figures = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", log, re.M):
        try:
            figures[name] = float(value)
        except ValueError:
            pass
    return result.returncode, figures, log


def errors(log):
    return [line for line in log.splitlines() if re.match(r"\s*error", line, re.I)]


def netlist_devices(netlist):
    """Devices of a written netlist by name, with their nodes, model and parameters."""
    devices = {}
    for line in Path(netlist).read_text().splitlines():
        if line.startswith("X"):
            fields = line.split()
            values = dict(field.split("=") for field in fields if "=" in field)
            nodes = [field for field in fields[1:] if "=" not in field]
            devices[fields[0][1:]] = (tuple(nodes[:-1]), nodes[-1], values)
    return devices
