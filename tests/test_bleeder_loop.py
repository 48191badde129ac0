"""Bleeder common-mode loop bench, regulation, start-up and unity-gain hand check"""

import math
import re

import pytest

from conftest import ROOT
from decks import assemble, corner, errors, header, run_deck
from test_gilbert import CAP_AREA, CAP_PERIMETER, design_cells, design_table
from vanquad import kit

import gilbert_headroom  # noqa: E402  (benches/ is on the path through test_gilbert)

BENCH = ROOT / "benches" / "bleeder_loop.sp"

# Within this of the settled operating point a start-up counts as having reached it
START_TOLERANCE_MV = 3.0


def loop_run(folder, corner_name, scale=1.0, deck=None):
    cells = design_cells(folder, scale)
    code, figures, log = run_deck(folder, assemble(deck or BENCH.read_text(), corner_name, cells))
    print(f"bleeder_loop at {corner_name}, bleeders x{scale}: exit {code}, {figures}")
    assert code == 0 and not errors(log), errors(log) or log[-2000:]
    return figures


def test_bench_structure():
    text = BENCH.read_text()
    title = text.splitlines()[0]
    assert title.strip() and title[0] not in "*.", title
    assert not re.search(r"^\s*\.(lib|include|model|subckt)\b", text, re.M | re.I)
    assert "xbleeder sa sb bias_load vdd bleeder" in text
    assert "xloop outp outn vref ib bias vdd 0 bleeder_loop" in text
    assert "vinject bias_load bias dc 0 ac 1" in text
    assert "csa sa 0 25f" in text and "csb sb 0 25f" in text
    print("bleeder_loop bench: broken between the loop's BIAS and the bleeders' BIAS, 25 fF on SA and SB")


# Regulation with the bleeders drawn 10 % wide and narrow

@pytest.mark.parametrize("corner_name", ["ss_cold", "ff_hot"])
@pytest.mark.parametrize("scale", [0.9, 1.1])
def test_common_mode_holds_with_bleeders_off_size(tmp_path, corner_name, scale):
    figures = loop_run(tmp_path, corner_name, scale)
    assert abs(figures["if_cm_error_mv"]) <= 20.0
    assert figures["phase_margin_deg"] >= 45.0


# Start-up from the replica gate held at either rail

def start_up_deck(level):
    """The loop bench with the loop closed, BIAS held at a rail through a switch that opens at 20 ns."""
    text = BENCH.read_text().split(".control")[0]
    text = text.replace("vinject bias_load bias dc 0 ac 1", "vinject bias_load bias 0")
    text += "\n".join([
        "* Hold BIAS at a rail until 20 ns",
        f"vhold hold 0 {level}",
        "vrelease release 0 pwl(0 1 20n 1 21n 0)",
        "shold bias hold release 0 hold_switch",
        ".model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12",
        ".control",
        "set num_threads=1",
        "op",
        "let held_bias = v(bias)",
        "echo held_bias = $&held_bias",
        "tran 0.5n 1.5u 0 2n",
        "let cm = (v(outp) + v(outn)) / 2",
        "meas tran final_cm avg cm from=1.4u to=1.5u",
        "meas tran final_bias avg v(bias) from=1.4u to=1.5u",
        ".endc",
        ".end",
    ])
    return text


@pytest.mark.parametrize("rail", ["vdd", "vss"])
def test_start_up_reaches_operating_point(tmp_path, rail):
    settled = loop_run(tmp_path / "settled", "tt")
    target = float(re.search(r"^\.param vref = (\S+)$", BENCH.read_text(), re.M).group(1))
    cm_settled = target + settled["if_cm_error_mv"] / 1e3
    supply = corner("tt")["vdd"] if rail == "vdd" else 0.0
    started = loop_run(tmp_path / "started", "tt", deck=start_up_deck("{vdd}" if rail == "vdd" else "0"))
    print(f"held at {rail}: BIAS {started['held_bias']:.3f} V, then CM {started['final_cm']:.4f} V and BIAS "
          f"{started['final_bias']:.4f} V against {cm_settled:.4f} V and {settled['bias_v']:.4f} V settled")
    assert abs(started["held_bias"] - supply) < 0.01
    assert abs(started["final_cm"] - cm_settled) * 1e3 <= START_TOLERANCE_MV
    assert abs(started["final_bias"] - settled["bias_v"]) * 1e3 <= START_TOLERANCE_MV


# Unity-gain frequency against gm / (2 pi C) times the rest of the loop's DC gain

def loop_compensation(netlist):
    """Return the capacitance in F of the one cap_cmim from Z to VSS and the typical resistance in ohm of the zero
    resistor from X to Z, from the bleeder_loop subcircuits."""
    body = re.search(r"^\.subckt bleeder_loop .*?^\.ends", netlist, re.M | re.S)
    assert body, "no bleeder_loop subcircuit"
    sizes = re.findall(r"^X\w+ Z VSS cap_cmim w=([\d.]+)u l=([\d.]+)u", body.group(0), re.M)
    assert len(sizes) == 1, f"expected one cap_cmim from Z to VSS, found {len(sizes)}"
    width, length = (float(value) for value in sizes[0])
    capacitance = (CAP_AREA * width * length + CAP_PERIMETER * 2 * (width + length)) * 1e-15
    assert re.search(r"^XRZ X Z VSS bleeder_loop_zero$", body.group(0), re.M), "no zero resistor from X to Z"
    zero = re.search(r"^\.subckt bleeder_loop_zero .*?^\.ends", netlist, re.M | re.S)
    units = re.findall(r"^XR\d+ \S+ \S+ VSS rppd w=([\d.]+)u l=([\d.]+)u", zero.group(0), re.M)
    assert units, "the zero resistor has no rppd unit"
    resistance = sum(kit.rppd_value(float(width), float(length)) for width, length in units)
    return capacitance, resistance


def unity_crossing(magnitude, low=1e5, high=1e10):
    """Frequency in Hz where a falling loop-gain magnitude crosses one, by bisection on a log scale."""
    assert magnitude(low) > 1 > magnitude(high), "the loop gain does not cross one in the searched range"
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    return math.sqrt(low * high)


def test_unity_gain_against_hand_value(tmp_path):
    figures = loop_run(tmp_path, "tt")
    devices = gilbert_headroom.parse((tmp_path / "loop_devices.txt").read_text())

    def total(prefixes, *keys):
        chosen = [values for name, values in devices if name.startswith(prefixes)]
        assert chosen, f"no device named {prefixes}"
        return sum(values[key] for values in chosen for key in keys)

    # Amplifier: both OUT-side halves of the sense pairs into X, loaded by the steer's gates and by CC behind RZ
    gm_amplifier = total(("n.xloop.xsp.xa_", "n.xloop.xsn.xa_"), "gm")
    c_compensation, r_zero = loop_compensation(design_cells(tmp_path))
    c_x = total(("n.xloop.xst.xa_", "n.xloop.xst.xb_"), "cgg")
    c_x += total(("n.xloop.xsp.xa_", "n.xloop.xsn.xa_", "n.xloop.xld.xb_"), "cdd", "cjd", "cgdol")

    # Rest of the loop: the pmos steer into the replica diode against the sink, bleeder side A, the quad's share
    # at SA, one load side
    gm_steer = total(("n.xloop.xst.xa_", "n.xloop.xst.xb_"), "gm")
    g_bias = total(("n.xloop.xrp.xa_", "n.xloop.xrp.xb_"), "gm", "gds")
    g_bias += total(("n.xloop.xst.xa_", "n.xloop.xst.xb_", "n.xloop.xsk.xa_", "n.xloop.xsk.xb_"), "gds")
    gm_bleeder = total(("n.xbleeder.xa_",), "gm")
    g_quad = total(("n.xquad.xm1_", "n.xquad.xm2_"), "gm", "gmb", "gds")
    g_out = total(("n.xpair.xa_", "n.xbleeder.xa_"), "gds")
    share = g_quad / (g_quad + g_out)
    resistance = load_resistance(tmp_path)
    rest = gm_steer / g_bias * gm_bleeder * share * resistance

    # Poles of the rest: BIAS with the bleeder and replica gates and the steer's and sink's drains, and one IF
    # output with the IF load's capacitor, the specified load capacitor, the quad's drains and a sense gate
    c_bias = total(("n.xbleeder.xa_", "n.xbleeder.xb_"), "cgg")
    c_bias += total(("n.xloop.xrp.xa_", "n.xloop.xrp.xb_"), "cgg", "cdd", "cjd")
    c_bias += total(("n.xloop.xst.xa_", "n.xloop.xst.xb_", "n.xloop.xsk.xa_", "n.xloop.xsk.xb_"), "cdd", "cjd")
    c_if = design_table()["if_load"]["capacitance"] * 1e-15 + float(corner("tt")["params"]["if_load_capacitance"])
    c_if += total(("n.xquad.xm1_", "n.xquad.xm4_"), "cdd", "cjd") + total(("n.xloop.xsp.xa_",), "cgg")

    def magnitude(frequency):
        omega = 2 * math.pi * frequency
        branch = r_zero + 1 / (1j * omega * c_compensation)
        poles = (1 + 1j * omega * c_bias / g_bias) * (1 + 1j * omega * resistance * c_if)
        return abs(gm_amplifier / (1j * omega * c_x + 1 / branch) / poles) * rest

    hand = unity_crossing(magnitude) / 1e6
    print(f"gm {gm_amplifier * 1e6:.1f} uS, C_X {c_x * 1e15:.0f} fF, CC {c_compensation * 1e15:.0f} fF behind "
          f"{r_zero:.0f} ohm, steer {gm_steer * 1e3:.3f} mS into {g_bias * 1e3:.3f} mS, bleeder side "
          f"{gm_bleeder * 1e3:.2f} mS, quad share {share:.3f}, load {resistance:.0f} ohm, rest of the loop {rest:.2f}, "
          f"BIAS {c_bias * 1e15:.0f} fF, IF output {c_if * 1e15:.0f} fF")
    print(f"unity gain: hand {hand:.1f} MHz against bench {figures['unity_gain_mhz']:.1f} MHz, "
          f"ratio {hand / figures['unity_gain_mhz']:.3f}")
    assert 0.75 <= hand / figures["unity_gain_mhz"] <= 1.25


def load_resistance(folder):
    """Return the DC resistance of one if_load side at tt."""
    deck = "\n".join([
        "if_load resistance", header("tt"), design_cells(folder),
        "vdd vdd 0 0", "vn outn 0 0", "itest 0 outp 1u", "xload outp outn vdd 0 if_load",
        ".control", "set num_threads=1", "op", "let r = v(outp) / 1u", "echo load_ohm = $&r", ".endc", ".end"])
    code, figures, log = run_deck(folder / "load", deck)
    assert code == 0 and "load_ohm" in figures, log[-2000:]
    return figures["load_ohm"]


# Measurement logic on a known two-pole loop

SYNTHETIC = """
.subckt if_load OUTP OUTN VDD VSS
rp OUTP VDD 1meg
rn OUTN VDD 1meg
.ends if_load
.subckt switching_quad OUTP OUTN LOP LON SA SB VSS
ep OUTP 0 SA 0 1
en OUTN 0 SB 0 1
.ends switching_quad
.subckt diff_pair D1 D2 G1 G2 S VSS
vs S VSS 0.3
.ends diff_pair
.subckt tail_mirror IREF B OUT VSS
rref IREF VSS 10k
rgate B VSS 10k
rout OUT VSS 1k
.ends tail_mirror
.subckt bleeder OUTA OUTB BIAS VDD
ea OUTA 0 BIAS 0 -1
eb OUTB 0 BIAS 0 -1
.ends bleeder
.subckt bleeder_loop OUTP OUTN VREF IB BIAS VDD VSS
rib IB VSS 10k
e1 n1 0 OUTP 0 {gain}
r1 n1 n2 1k
c1 n2 0 {first}
e2 n3 0 n2 0 1
r2 n3 BIAS 1k
c2 BIAS 0 {second}
.ends bleeder_loop
"""


def two_pole(gain, first_hz, second_hz):
    """Return the unity-gain frequency in Hz and the phase margin of gain / ((1 + s / p1) (1 + s / p2))."""
    p1, p2 = 2 * math.pi * first_hz, 2 * math.pi * second_hz
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - gain ** 2
    omega = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return omega / (2 * math.pi), 180 - math.degrees(math.atan(omega / p1) + math.atan(omega / p2))


def second_pole_for(margin, gain=100.0, first_hz=1e6):
    low, high = 1e6, 1e11
    for _ in range(200):
        middle = math.sqrt(low * high)
        if two_pole(gain, first_hz, middle)[1] < margin:
            low = middle
        else:
            high = middle
    return high


def synthetic(tmp_path, gain, first_hz, second_hz):
    cells = SYNTHETIC.format(gain=gain, first=1 / (2 * math.pi * 1e3 * first_hz),
                             second=1 / (2 * math.pi * 1e3 * second_hz))
    code, figures, log = run_deck(tmp_path, assemble(BENCH.read_text(), "tt", cells))
    print(f"two-pole loop {gain}, {first_hz:.3g} Hz, {second_hz:.3g} Hz: exit {code}, {figures}")
    return code, figures, log


def test_known_two_pole_loop(tmp_path):
    code, figures, log = synthetic(tmp_path, 100.0, 1e6, 300e6)
    assert code == 0 and not errors(log), errors(log)
    unity, margin = two_pole(100.0, 1e6, 300e6)
    print(f"expected {unity / 1e6:.2f} MHz and {margin:.2f} degrees")
    assert figures["dc_gain_db"] == pytest.approx(40.0, abs=0.01)
    assert figures["unity_gain_mhz"] == pytest.approx(unity / 1e6, rel=0.01)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.3)


@pytest.mark.parametrize("margin", [44.5, 45.5])
def test_phase_margin_just_past_limit(tmp_path, margin):
    second = second_pole_for(margin)
    code, figures, _ = synthetic(tmp_path, 100.0, 1e6, second)
    assert code == 0
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.3)
    assert (figures["phase_margin_deg"] >= 45.0) == (margin > 45.0)


# A loop of the wrong sign latches, so the bench's transient operating point fails before the sign check
@pytest.mark.parametrize("gain, message", [
    (-100.0, "operating point could not be simulated"),
    (0.5, "sign of negative feedback"),
])
def test_wrong_sign_or_open_loop_fails(tmp_path, gain, message):
    code, figures, log = synthetic(tmp_path, gain, 1e6, 300e6)
    assert code != 0
    assert message in log
    assert "phase_margin_deg" not in figures


def test_missing_cell_fails(tmp_path):
    cells = SYNTHETIC.split(".subckt bleeder_loop")[0]
    code, figures, log = run_deck(tmp_path, assemble(BENCH.read_text(), "tt", cells))
    print(f"no bleeder_loop: exit {code}, {figures}")
    assert code != 0
    assert "phase_margin_deg" not in figures
    assert re.search(r"unknown subckt|could not find", log, re.I)
