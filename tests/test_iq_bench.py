"""I/Q down-converter bench and its post script on a stand-in block"""

import math
import os
import re
import subprocess
import sys

import pytest

from conftest import ROOT
from decks import assemble, corner, errors, run_deck

BENCH = ROOT / "benches" / "iq.sp"
POST = ROOT / "benches" / "iq_post.py"
PARAMS = corner("tt")["params"]

# Each IF pin carries half of its pair's differential tones about the common mode
PIN = ("{cm} {sign} {a_if} / 2 * cos(2 * pi * {f_if} * time + {phase} + {drift} * time)"
       " {sign} {a_lo} / 2 * cos(2 * pi * {f_lo} * time)")

STAND_IN = """
.subckt iq_downconverter RFP RFN LOP LON IFIP IFIN IFQP IFQN IBIAS VDD VSS
rrfp RFP VSS 1g
rrfn RFN VSS 1g
rlop LOP VSS 1g
rlon LON VSS 1g
rref IBIAS VSS 10k
bip IFIP VSS v = {ip}
bin IFIN VSS v = {in_}
bqp IFQP VSS v = {qp}
bqn IFQN VSS v = {qn}
isupply VDD VSS {current}
rvref vref VSS 1k
rrfcm rfcm VSS 1k
rlocm locm VSS 1k
bloip loip VSS v = v(LOP)
bloin loin VSS v = v(LON)
bloqp loqp VSS v = v(LOP)
bloqn loqn VSS v = v(LON)
vlocal local VSS 1.0
xrfrep local VSS standin_device
xlorep local VSS standin_device
xsink local VSS standin_device
xmd local VSS standin_device
xibs local VSS standin_device
xlof local VSS standin_device
xi local VSS standin_cell
xq local VSS standin_cell
.ends iq_downconverter
.subckt standin_cell SUPPLY VSS
rtail tail VSS 1k
xtail SUPPLY VSS standin_device
.ends standin_cell
.subckt standin_device SUPPLY VSS
rdrain SUPPLY drain 10k
vgate gate VSS 0.7
xm drain gate VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends standin_device
"""


def stand_in(i_amp=0.02, q_amp=0.02, i_phase=0.0, q_phase=-90.0, i_leak=1e-5, q_leak=1e-5, current=4.8e-3,
             drift_deg=0.0):
    """A block whose IF pairs carry IF and LO tones of known amplitude and phase (degrees), with the I phase
    moving by drift_deg in each IF period."""
    drift = math.radians(drift_deg) * PARAMS["if_frequency"]
    common = dict(cm=0.79, f_if=PARAMS["if_frequency"], f_lo=PARAMS["lo_frequency"])
    pins = {}
    for pair, amplitude, phase, leak, moving in (("i", i_amp, i_phase, i_leak, drift), ("q", q_amp, q_phase, q_leak, 0)):
        for sign, side in (("+", "p"), ("-", "n")):
            pins[pair + side] = PIN.format(sign=sign, a_if=amplitude, phase=math.radians(phase), a_lo=leak,
                                           drift=moving, **common)
    return STAND_IN.format(ip=pins["ip"], in_=pins["in"], qp=pins["qp"], qn=pins["qn"], current=current)


def run(tmp_path, deck=None, **changes):
    """Run the bench on a stand-in block and then the post script; return both exits and all figures."""
    code, figures, log = run_deck(tmp_path, assemble(deck or BENCH.read_text(), "tt", stand_in(**changes)))
    print(f"stand-in {changes}: exit {code}")
    result, found = post(tmp_path)
    figures.update(found)
    return code, result.returncode, figures, log + result.stderr


def post(folder, log=None):
    if log is not None:
        (folder / "run.log").write_text(log)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(POST)], capture_output=True, text=True, cwd=ROOT, env=environment)
    print(result.stdout, result.stderr)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    return result, figures


def pin_amplitude(name):
    return 2 * PARAMS[name]


def gain_for(margin_db):
    """IF amplitude for a conversion gain margin_db above 5 dB at the RF pins."""
    return pin_amplitude("rf_amplitude") * 10 ** ((5.0 + margin_db) / 20)


def test_bench_drives_the_block_as_the_specification_sets():
    text = BENCH.read_text()
    assert text.splitlines()[0].strip() and not text.startswith("*")
    assert re.search(r"^xdut rfp rfn lop lon ifip ifin ifqp ifqn ibias vdd 0 iq_downconverter$", text, re.M)
    for name in ("rf_amplitude", "lo_amplitude", "source_resistance", "if_load_resistance", "if_load_capacitance",
                 "rf_frequency", "lo_frequency", "if_frequency"):
        assert "{" + name + "}" in text or "{-" + name + "}" in text, name
    assert re.search(r"^iibias supply_bias ibias \{ibias\}$", text, re.M)
    assert re.search(r"^\.param ibias = 50u$", text, re.M)
    assert "set num_threads=1" in text
    assert not re.search(r"^\.(lib|include)", text, re.M | re.I)


def test_figures_on_known_tones(tmp_path):
    code, post_code, figures, log = run(tmp_path, i_amp=0.03, q_amp=0.03, i_phase=10.0, q_phase=-80.5)
    assert code == 0 and post_code == 0, errors(log)
    # The 8 ps grid's linear interpolation reads a 5.6 or 5.7 GHz tone about 0.8 % low
    assert figures["rf_pin_vpd"] == pytest.approx(pin_amplitude("rf_amplitude"), rel=0.01)
    assert figures["lo_pin_vpd"] == pytest.approx(pin_amplitude("lo_amplitude"), rel=0.01)
    assert figures["conversion_gain_db"] == pytest.approx(20 * math.log10(0.03 / figures["rf_pin_vpd"]), abs=0.01)
    assert figures["i_phase_deg"] == pytest.approx(10.0, abs=0.05)
    assert figures["phase_error_signed_deg"] == pytest.approx(0.5, abs=0.02)
    assert figures["phase_error_deg"] == pytest.approx(0.5, abs=0.02)
    assert figures["gain_error_db"] == pytest.approx(0.0, abs=1e-3)
    # The LO at the pins and the leak share the interpolation loss, which cancels in their ratio
    assert figures["lo_if_isolation_db"] == pytest.approx(20 * math.log10(pin_amplitude("lo_amplitude") / 1e-5),
                                                          abs=0.05)
    assert figures["core_current_ma"] == pytest.approx(4.8, abs=1e-6)
    assert figures["settle_phase_deg"] == pytest.approx(0.0, abs=0.005)
    assert figures["settle_gain_db"] == pytest.approx(0.0, abs=0.005)
    for name in ("vref_v", "rf_cm_v", "lo_cm_v", "tail_v", "i_gate_vpd", "q_gate_vpd", "irr_db"):
        assert name in figures, name
    assert figures["bias_headroom_mv"] == pytest.approx(figures["tail_headroom_mv"], abs=1e-6)


@pytest.mark.parametrize("i_amp, q_amp", [(0.02, 0.021), (0.021, 0.02)])
def test_lower_channel_gives_the_gain_in_either_order(tmp_path, i_amp, q_amp):
    code, post_code, figures, _ = run(tmp_path, i_amp=i_amp, q_amp=q_amp)
    assert code == 0 and post_code == 0
    assert figures["conversion_gain_db"] == pytest.approx(20 * math.log10(0.02 / figures["rf_pin_vpd"]), abs=0.01)
    assert figures["gain_error_db"] == pytest.approx(20 * math.log10(1.05), abs=0.01)


@pytest.mark.parametrize("i_leak, q_leak", [(1e-5, 2e-5), (2e-5, 1e-5)])
def test_worse_pair_gives_the_isolation_in_either_order(tmp_path, i_leak, q_leak):
    code, post_code, figures, _ = run(tmp_path, i_leak=i_leak, q_leak=q_leak)
    assert code == 0 and post_code == 0
    worse = 20 * math.log10(pin_amplitude("lo_amplitude") / 2e-5)
    assert figures["lo_if_isolation_db"] == pytest.approx(worse, abs=0.05)
    assert min(figures["lo_if_isolation_i_db"], figures["lo_if_isolation_q_db"]) == pytest.approx(worse, abs=0.05)


@pytest.mark.parametrize("margin", [-0.1, 0.1])
def test_gain_just_past_limit(tmp_path, margin):
    amplitude = gain_for(margin)
    code, post_code, figures, _ = run(tmp_path, i_amp=amplitude, q_amp=amplitude * 1.001)
    assert code == 0 and post_code == 0
    assert (figures["conversion_gain_db"] >= 5.0) == (margin > 0)


@pytest.mark.parametrize("phase, passes", [(1.95, True), (2.05, False), (-1.95, True), (-2.05, False)])
def test_phase_error_just_past_limit(tmp_path, phase, passes):
    code, post_code, figures, _ = run(tmp_path, q_phase=-90.0 - phase)
    assert code == 0 and post_code == 0
    assert figures["phase_error_signed_deg"] == pytest.approx(phase, abs=0.02)
    assert (figures["phase_error_deg"] <= 2.0) == passes


@pytest.mark.parametrize("error_db, passes", [(0.29, True), (0.31, False), (-0.29, True), (-0.31, False)])
def test_gain_error_just_past_limit(tmp_path, error_db, passes):
    code, post_code, figures, _ = run(tmp_path, i_amp=0.02 * 10 ** (error_db / 20), q_amp=0.02, q_phase=-90.3)
    assert code == 0 and post_code == 0
    assert (figures["gain_error_db"] <= 0.3) == passes


@pytest.mark.parametrize("margin", [-0.2, 0.2])
def test_image_rejection_just_past_limit(tmp_path, margin):
    # A phase error alone, solved for IRR = 35 dB + margin with equal amplitudes: tan(t / 2) = 10^(-IRR / 20)
    phase = math.degrees(2 * math.atan(10 ** (-(35.0 + margin) / 20)))
    code, post_code, figures, _ = run(tmp_path, q_phase=-90.0 - phase)
    assert code == 0 and post_code == 0
    assert figures["irr_db"] == pytest.approx(35.0 + margin, abs=0.05)
    assert (figures["irr_db"] >= 35.0) == (margin > 0)


@pytest.mark.parametrize("margin", [-0.1, 0.1])
def test_isolation_just_past_limit(tmp_path, margin):
    leak = pin_amplitude("lo_amplitude") / 10 ** ((45.0 + margin) / 20)
    code, post_code, figures, _ = run(tmp_path, i_leak=leak, q_leak=leak / 2)
    assert code == 0 and post_code == 0
    assert (figures["lo_if_isolation_db"] >= 45.0) == (margin > 0)


@pytest.mark.parametrize("current", [4.99e-3, 5.01e-3])
def test_core_current_just_past_limit(tmp_path, current):
    code, post_code, figures, _ = run(tmp_path, current=current)
    assert code == 0 and post_code == 0
    assert figures["core_current_ma"] == pytest.approx(current * 1e3, abs=1e-6)


def test_settling_is_the_change_between_the_last_two_periods(tmp_path):
    code, post_code, figures, _ = run(tmp_path, drift_deg=0.2)
    assert code == 0 and post_code == 0
    assert figures["settle_phase_deg"] == pytest.approx(0.2, abs=0.01)


def test_q_leading_i_fails_the_sense(tmp_path):
    code, post_code, figures, log = run(tmp_path, q_phase=90.0)
    assert code == 0
    assert post_code == 3
    assert figures["phase_error_deg"] == pytest.approx(180.0, abs=0.05)
    assert "Q leads I" in log


def test_no_lo_fails(tmp_path):
    deck = BENCH.read_text().replace("sin(0 {lo_amplitude}", "sin(0 {0 * lo_amplitude}").replace(
        "sin(0 {-lo_amplitude}", "sin(0 {0 * lo_amplitude}")
    code, _, figures, log = run(tmp_path, deck=deck)
    assert code != 0
    assert "no RF or LO tone" in log
    assert "conversion_gain_db" not in figures


def test_no_if_tone_fails(tmp_path):
    code, _, figures, log = run(tmp_path, q_amp=0.0)
    assert code != 0
    assert "no IF tone" in log
    assert "conversion_gain_db" not in figures


def test_missing_block_fails(tmp_path):
    code, figures, log = run_deck(tmp_path, assemble(BENCH.read_text(), "tt", ""))
    assert code != 0
    assert "conversion_gain_db" not in figures


def test_post_fails_without_the_operating_point(tmp_path):
    code, post_code, figures, log = run(tmp_path)
    assert code == 0 and post_code == 0
    listing = tmp_path / "iq_devices.txt"
    text = listing.read_text()
    listing.write_text(text.replace("xdut.xsink", "xdut.xgone"))
    result, _ = post(tmp_path)
    assert result.returncode != 0 and "no biased device under xdut.xsink" in result.stderr
    listing.unlink()
    result, _ = post(tmp_path)
    assert result.returncode != 0 and "iq_devices.txt is missing" in result.stderr


def test_post_fails_on_missing_or_garbled_log(tmp_path):
    result, figures = post(tmp_path)
    assert result.returncode != 0 and not figures
    run_deck(tmp_path, assemble(BENCH.read_text(), "tt", stand_in()))
    good = "\n".join(f"{name} = 1.0" for name in ("i_amplitude", "q_amplitude", "conversion_gain_db",
                                                   "conversion_gain_db_before", "i_amplitude_before",
                                                   "q_amplitude_before"))
    phases = "i_phase_deg = 0\nq_phase_deg = -89\ni_phase_deg_before = 0\nq_phase_deg_before = -89\n"
    result, figures = post(tmp_path, good + "\n" + phases)
    assert result.returncode == 0 and figures["phase_error_deg"] == pytest.approx(1.0)
    result, figures = post(tmp_path, good + "\n" + phases.replace("-89\ni_phase", "abc\ni_phase"))
    assert result.returncode != 0 and not figures
    result, figures = post(tmp_path, good + "\n" + phases.replace("q_phase_deg_before = -89\n", ""))
    assert result.returncode != 0 and not figures
    result, figures = post(tmp_path, good + "\n" + phases + "q_phase_deg = -88\n")
    assert result.returncode != 0 and not figures
