"""Gilbert cell bench, headroom script and gain hand check"""

import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from conftest import ROOT
from vanquad import design

BENCH = ROOT / "benches" / "gilbert.sp"
HEADROOM = ROOT / "benches" / "gilbert_headroom.py"
LIMITS = ROOT / "signoff" / "iq_downconverter.limits.toml"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
CELLS = ("diff_pair", "switching_quad", "bleeder", "tail_mirror", "if_load", "bleeder_loop")

sys.path.insert(0, str(ROOT / "benches"))
import gilbert_headroom  # noqa: E402

DESIGN = ROOT / "design" / "iq_downconverter.toml"

# cap_cmim of cap_typ: fF per um2 and fF per um of perimeter
CAP_AREA = 1.5
CAP_PERIMETER = 0.04


# Decks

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


def design_cells(folder, scale=1.0):
    """Write the subcircuits of the design file's cells with the project's generators; scale the bleeders' w."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    texts = []
    cells = design.load(DESIGN)
    for name in CELLS:
        cell = cells[name]
        text = cell.netlist("tests") if hasattr(cell, "netlist") else cell.subcircuit().text("tests")
        if name == "bleeder":
            text = scaled(text, scale)
        texts.append(text)
    return "\n".join(texts)


def scaled(netlist, scale):
    """Scale w of the A and B devices of a bleeder netlist, leaving its dummies alone."""
    def widen(match):
        return f"{match.group(1)}w={float(match.group(2)) * scale:.4f}u"
    text, count = re.subn(r"^(X[AB]_\d+ .*?)w=([\d.]+)u", widen, netlist, flags=re.M)
    if count == 0:
        raise ValueError("no bleeder device to scale")
    return text


def assemble(deck, corner_name, cells):
    title, body = deck.split("\n", 1)
    return "\n".join([title, header(corner_name), cells, body])


def run_deck(folder, text, timeout=600):
    """Run one deck in batch ngspice and return its exit code, its figures and its log."""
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
    figures = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", log, re.M):
        try:
            figures[name] = float(value)
        except ValueError:
            pass
    return result.returncode, figures, log


def errors(log):
    return [line for line in log.splitlines() if re.match(r"\s*error", line, re.I)]


def bench_param(name):
    match = re.search(rf"^\.param {name} = (\S+)$", BENCH.read_text(), re.M)
    assert match, f"{BENCH} has no .param {name}"
    return match.group(1)


# Bench structure

def test_bench_structure():
    text = BENCH.read_text()
    title = text.splitlines()[0]
    assert title.strip() and title[0] not in "*.", title
    assert not re.search(r"^\s*\.(lib|include|model|subckt)\b", text, re.M | re.I)
    for cell in CELLS:
        assert re.search(rf"^x\w+ .* {cell}$", text, re.M), cell
    for name in ("rf_frequency", "lo_frequency", "if_frequency", "rf_amplitude", "source_resistance",
                 "if_load_resistance", "if_load_capacitance", "vdd"):
        assert "{" + name + "}" in text or "{-" + name + "}" in text, name
    assert "csa sa 0 25f" in text and "csb sb 0 25f" in text
    assert "tran 4p $&stop $&start 4p" in text
    print("gilbert bench: title, cells by name, corner parameters and 25 fF on each common-source node")


# Measurement logic on synthetic waveforms

SYNTHETIC = """
.subckt if_load OUTP OUTN VDD VSS
bp OUTP VSS v = {cm} + {a_if} * cos(2 * pi * {f_if} * time + {phase}) + {a_lo} * cos(2 * pi * {f_lo} * time)
bn OUTN VSS v = {cm} - {a_if} * cos(2 * pi * {f_if} * time + {phase}) - {a_lo} * cos(2 * pi * {f_lo} * time)
isupply VDD VSS {current}
.ends if_load
.subckt switching_quad OUTP OUTN LOP LON SA SB VSS
ra OUTP SA 1k
rb OUTN SB 1k
.ends switching_quad
.subckt diff_pair D1 D2 G1 G2 S VSS
ra D1 S 1k
rb D2 S 1k
.ends diff_pair
.subckt tail_mirror IREF OUT VSS
rref IREF VSS 10k
rout OUT VSS 1k
.ends tail_mirror
.subckt bleeder OUTA OUTB BIAS VDD
rbias BIAS OUTA 1meg
.ends bleeder
.subckt bleeder_loop OUTP OUTN VREF IB BIAS VDD VSS
rib IB VSS 10k
rbias BIAS VSS 100k
.ends bleeder_loop
"""


def synthetic(tmp_path, deck=None, **changes):
    """Run the bench on stand-in cells whose IF outputs carry known tones."""
    params = tomllib.loads(LIMITS.read_text())["corner"][0]["params"]
    values = dict(cm=float(bench_param("vref")), a_if=0.01, a_lo=1e-4, phase=0.5, current=2e-3,
                  f_if=params["if_frequency"], f_lo=params["lo_frequency"])
    values.update(changes)
    cells = SYNTHETIC.format(**values)
    code, figures, log = run_deck(tmp_path, assemble(deck or BENCH.read_text(), "tt", cells))
    print(f"synthetic {changes}: exit {code}, {figures}")
    return code, figures, log, values


def expected_gain(a_if, rf_pin_vpd):
    return 20 * math.log10(2 * a_if / rf_pin_vpd)


def test_figures_on_known_tones(tmp_path):
    code, figures, log, values = synthetic(tmp_path)
    assert code == 0 and not errors(log), errors(log)
    rf_open = 2 * float(corner("tt")["params"]["rf_amplitude"])
    assert figures["rf_pin_vpd"] == pytest.approx(rf_open, rel=0.01)
    assert figures["lo_gate_vpd"] == pytest.approx(2 * float(bench_param("lo_gate_amplitude")), rel=0.01)
    assert figures["conversion_gain_db"] == pytest.approx(expected_gain(values["a_if"], figures["rf_pin_vpd"]), abs=0.01)
    isolation = 20 * math.log10(figures["lo_gate_vpd"] / (2 * values["a_lo"]))
    assert figures["lo_if_isolation_db"] == pytest.approx(isolation, abs=0.05)
    assert figures["supply_current_ma"] == pytest.approx(2.0, abs=1e-6)
    assert figures["if_cm_error_mv"] == pytest.approx(0.0, abs=1e-3)
    assert figures["if_phase_deg"] == pytest.approx(math.degrees(values["phase"]), abs=0.05)


@pytest.mark.parametrize("phase", [-2.0, 2.5])
def test_phase_is_signed(tmp_path, phase):
    code, figures, _, _ = synthetic(tmp_path, phase=phase)
    assert code == 0
    assert figures["if_phase_deg"] == pytest.approx(math.degrees(phase), abs=0.05)


@pytest.mark.parametrize("margin", [-0.1, 0.1])
def test_gain_just_past_limit(tmp_path, margin):
    rf_open = 2 * float(corner("tt")["params"]["rf_amplitude"]) * 0.995
    a_if = rf_open * 10 ** ((5.0 + margin) / 20) / 2
    code, figures, _, _ = synthetic(tmp_path, a_if=a_if)
    assert code == 0
    assert (figures["conversion_gain_db"] >= 5.0) == (margin > 0)
    assert figures["conversion_gain_db"] == pytest.approx(expected_gain(a_if, figures["rf_pin_vpd"]), abs=0.01)


@pytest.mark.parametrize("margin", [-0.1, 0.1])
def test_isolation_just_past_limit(tmp_path, margin):
    a_lo = 0.5 / 10 ** ((45.0 + margin) / 20) / 2
    code, figures, _, _ = synthetic(tmp_path, a_lo=a_lo)
    assert code == 0
    assert (figures["lo_if_isolation_db"] >= 45.0) == (margin > 0)


@pytest.mark.parametrize("error_mv", [-20.1, -19.9, 19.9, 20.1])
def test_common_mode_just_past_limit(tmp_path, error_mv):
    code, figures, _, _ = synthetic(tmp_path, cm=float(bench_param("vref")) + error_mv * 1e-3)
    assert code == 0
    assert figures["if_cm_error_mv"] == pytest.approx(error_mv, abs=0.01)


@pytest.mark.parametrize("current", [2.49e-3, 2.51e-3])
def test_current_just_past_limit(tmp_path, current):
    code, figures, _, _ = synthetic(tmp_path, current=current)
    assert code == 0
    assert figures["supply_current_ma"] == pytest.approx(current * 1e3, abs=1e-6)


def test_no_lo_fails(tmp_path):
    deck = BENCH.read_text().replace(".param lo_gate_amplitude = ", ".param lo_gate_amplitude = 0 * ")
    code, figures, log, _ = synthetic(tmp_path, deck=deck)
    assert code != 0
    assert "no RF or LO tone" in log
    assert "conversion_gain_db" not in figures


def test_missing_cell_fails(tmp_path):
    params = tomllib.loads(LIMITS.read_text())["corner"][0]["params"]
    cells = SYNTHETIC.split(".subckt switching_quad")[0].format(
        cm=0.79, a_if=0.01, a_lo=1e-4, phase=0, current=2e-3, f_if=params["if_frequency"], f_lo=params["lo_frequency"])
    code, figures, log = run_deck(tmp_path, assemble(BENCH.read_text(), "tt", cells))
    print(f"no quad: exit {code}, {figures}")
    assert code != 0
    assert "conversion_gain_db" not in figures
    assert re.search(r"unknown subckt|could not find", log, re.I)


# Headroom script

LISTING = """ PSP103VA: A simulator independent device loaded with OSDI
     device    {first:>18}    {second:>18}    n.xpair.xd0.nsg13_lv
      model   x:sg13g2_lv_nmos_psp  x:sg13g2_lv_nmos_psp  x:sg13g2_lv_nmos_psp
        ids               {first_ids}               {second_ids}                     0
         gm                  0.01                  0.01                     0
        vds                  {first_vds}                   {second_vds}                     0
        vgs                   0.6                   0.6                     0

 r3_cmc: A simulator independent device loaded with OSDI
     device              n.xload.xrp.nr1
      model           xload.xrp:res_rppd
        ids             ?????????
"""


def listing(first=("n.xpair.xa_1.nsg13_lv", 1e-3, 0.30), second=("n.xquad.xm1_1.nsg13_l", 5e-4, 0.15)):
    return LISTING.format(first=first[0], first_ids=first[1], first_vds=first[2],
                          second=second[0], second_ids=second[1], second_vds=second[2])


@pytest.mark.parametrize("order", ["pair first", "quad first"])
def test_headroom_picks_least_in_either_order(order):
    pair, quad = ("n.xpair.xa_1.nsg13_lv", 1e-3, 0.30), ("n.xquad.xm1_1.nsg13_l", 5e-4, 0.15)
    text = listing(pair, quad) if order == "pair first" else listing(quad, pair)
    room, name, dummies = gilbert_headroom.headroom(gilbert_headroom.parse(text), ["xpair", "xquad"])
    print(f"{order}: {room * 1e3:.1f} mV at {name}, {dummies} dummy left out")
    assert dummies == 1
    assert name == "n.xquad.xm1_1.nsg13_l"
    assert room == pytest.approx(0.15 - 2 * 5e-4 / 0.01)


@pytest.mark.parametrize("vds, passes", [(0.249, False), (0.251, True)])
def test_headroom_just_past_limit(vds, passes):
    text = listing(second=("n.xquad.xm1_1.nsg13_l", 1e-3, vds))
    room, _, _ = gilbert_headroom.headroom(gilbert_headroom.parse(text), ["xpair", "xquad"])
    print(f"vds {vds}: {room * 1e3:.2f} mV")
    assert (room >= 0.050) == passes


def test_headroom_skips_dummies_and_resistors():
    devices = gilbert_headroom.parse(listing())
    names = [name for name, _ in devices]
    assert "n.xpair.xd0.nsg13_lv" in names and not any("nr1" in name for name in names)
    _, name, dummies = gilbert_headroom.headroom(devices, ["xpair", "xquad"])
    assert name != "n.xpair.xd0.nsg13_lv" and dummies == 1


@pytest.mark.parametrize("text, instances, message", [
    ("", ["xpair"], "no biased device under xpair"),
    (listing(), ["xpair", "xtail"], "no biased device under xtail"),
    (listing().replace("0.01 ", "0.0x ", 1), ["xpair"], "not a number"),
    (listing().replace("        vgs                   0.6                   0.6                     0\n", ""),
     ["xpair"], "has no vgs"),
    (listing().replace("0.6                     0", "0.6", 1), ["xpair"], "2 values for 3 devices"),
])
def test_headroom_garbled_input_fails(text, instances, message):
    with pytest.raises(gilbert_headroom.HeadroomError, match=message) as caught:
        gilbert_headroom.headroom(gilbert_headroom.parse(text), instances)
    print(caught.value)


def test_headroom_script_output_and_missing_file(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    command = [sys.executable, str(HEADROOM), "xpair", "xquad"]
    result = subprocess.run(command, capture_output=True, text=True, env=environment)
    print(result.stdout, result.stderr)
    assert result.returncode != 0 and "is missing" in result.stderr
    (tmp_path / gilbert_headroom.DEVICES).write_text(listing())
    result = subprocess.run(command, capture_output=True, text=True, env=environment)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert re.search(r"^least_headroom_mv = 50\.00$", result.stdout, re.M)


# Gain hand check of the cell at tt

def load_impedance(folder, frequency):
    """Return the impedance of one if_load side at a frequency, with the other side grounded."""
    deck = "\n".join([
        "if_load impedance", header("tt"), design_cells(folder),
        "vdd vdd 0 0", "vn outn 0 0", "iac 0 outp dc 0 ac 1", "xload outp outn vdd 0 if_load",
        ".control", "set num_threads=1", f"ac lin 1 {frequency} {frequency}",
        "let z = mag(v(outp))", "echo impedance = $&z", ".endc", ".end"])
    code, figures, log = run_deck(Path(folder) / "load", deck)
    assert code == 0 and "impedance" in figures, log[-2000:]
    return figures["impedance"]


def switching_factor(amplitude, slope):
    """Fundamental of tanh(v / (2 slope)) under a cosine of the given peak, over that of a square wave."""
    steps = 4000
    total = 0.0
    for step in range(steps):
        angle = math.pi * (step + 0.5) / steps
        total += math.tanh(amplitude * math.cos(angle) / (2 * slope)) * math.cos(angle)
    return total * (math.pi / steps) / 2


def division(devices, omega):
    """Return g_q / |g_q + g_ds + j w C| at SA, with the 25 fF of routing, and its parts."""
    def side(prefix):
        chosen = [values for name, values in devices.items() if name.startswith(prefix)]
        assert chosen, f"no device named {prefix}*"
        return chosen
    pair, bleeders = side("n.xpair.xa_"), side("n.xbleeder.xa_")
    quad = side("n.xquad.xm1_") + side("n.xquad.xm2_")
    g_quad = sum(device["gm"] + device["gmb"] + device["gds"] for device in quad)
    g_out = sum(device["gds"] for device in pair + bleeders)
    c_node = 25e-15 + sum(device["cdd"] + device["cjd"] + device["cgdol"] for device in pair + bleeders)
    c_node += sum(device["css"] + device["cjs"] + device["cgsol"] for device in quad)
    return g_quad / abs(complex(g_quad + g_out, omega * c_node)), g_quad, g_out, c_node


# Listed miss vanquad:miss:gain_hand_check: the LO's loss of RF current at the common-source
# node is left out of the hand value, which reads 27 % high. Strict, so that a pass is noticed.
@pytest.mark.xfail(strict=True, reason="listed miss vanquad:miss:gain_hand_check in signoff/pending")
def test_gain_against_hand_value(tmp_path):
    cells = design_cells(tmp_path)
    code, figures, log = run_deck(tmp_path, assemble(BENCH.read_text(), "tt", cells))
    assert code == 0 and not errors(log), errors(log) or log[-2000:]
    print(f"bench at tt on the schematic: {figures}")
    devices = dict(gilbert_headroom.parse((tmp_path / gilbert_headroom.DEVICES).read_text()))
    pair = [values for name, values in devices.items() if name.startswith("n.xpair.xa_")]
    quad = [values for name, values in devices.items() if name.startswith(("n.xquad.xm1_", "n.xquad.xm2_"))]
    entry = corner("tt")["params"]
    omega = 2 * math.pi * entry["rf_frequency"]

    # Pair transconductance and the current division at SA at the LO crossing
    gm = sum(device["gm"] for device in pair)
    crossing, g_quad, g_out, c_node = division(devices, omega)

    # IF load of one side, the specification's load included
    z_cell = load_impedance(tmp_path, entry["if_frequency"])
    omega_if = 2 * math.pi * entry["if_frequency"]
    z_side = 1 / abs(1 / z_cell + 2 / entry["if_load_resistance"] + 1j * omega_if * entry["if_load_capacitance"])

    # Switching at the measured gate amplitude, with the crossing's ID / gm as the tanh slope
    slope = sum(abs(device["ids"]) for device in quad) / sum(device["gm"] for device in quad)
    switching = switching_factor(figures["lo_gate_vpd"], slope)

    # AC coupling of the RF pin to the pair's gates, the drain overlap multiplied by the gain to SA
    sizes = re.search(r"^xcouple_p rfp rfgp cap_cmim w=([\d.]+)u l=([\d.]+)u$", BENCH.read_text(), re.M)
    assert sizes, "no coupling capacitor xcouple_p in the bench"
    width, length = float(sizes.group(1)), float(sizes.group(2))
    coupling_cap = (CAP_AREA * width * length + CAP_PERIMETER * 2 * (width + length)) * 1e-15
    miller = 1 + gm / abs(complex(g_quad + g_out, omega * c_node))
    gate_cap = sum(device["cgg"] + device["cgsol"] + miller * device["cgdol"] for device in pair)
    coupling = coupling_cap / (coupling_cap + gate_cap)

    bench = 10 ** (figures["conversion_gain_db"] / 20)
    hand = 2 / math.pi * gm * z_side * crossing * switching * coupling
    print(f"gm {gm * 1e3:.2f} mS, |Z| {z_side:.0f} ohm, g_q {g_quad * 1e3:.2f} mS, g_ds {g_out * 1e3:.2f} mS, "
          f"C {c_node * 1e15:.1f} fF, division {crossing:.3f}, switching {switching:.3f} at "
          f"{figures['lo_gate_vpd']:.3f} V, coupling {coupling:.3f}")
    print(f"hand {hand:.3f} ({20 * math.log10(hand):.2f} dB) against bench {bench:.3f} "
          f"({figures['conversion_gain_db']:.2f} dB), ratio {hand / bench:.3f}")
    assert 0.75 <= hand / bench <= 1.25
