"""Direct image rejection bench against the error-sequence analysis"""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import ROOT
from decks import assemble, errors, run_deck
from test_gilbert import COMMON, bench_param, design_cells
from vanquad import iq

BENCH = ROOT / "benches" / "irr_direct.sp"
POST = ROOT / "benches" / "irr_direct_post.py"
CELL_LINES = ["xi rfgp rfgn loip loin ifip ifin iref tg vref ibi vdd 0 gilbert",
              "xq rfgp rfgn loqp loqn ifqp ifqn iref tg vref ibq vdd 0 gilbert"]
Q_PHASES = ".param q_lop_amplitude = {lo_gate_amplitude}\n.param q_lon_amplitude = {-lo_gate_amplitude}\n"
AGREEMENT_DB = 1.0


def closed_form(ratio, phase_deg):
    """IRR in dB from (1 + 2 r cos t + r^2) / (1 - 2 r cos t + r^2), written apart from the module."""
    cosine = math.cos(math.radians(phase_deg))
    return 10 * math.log10((1 + 2 * ratio * cosine + ratio ** 2) / (1 - 2 * ratio * cosine + ratio ** 2))


def bench_phase_error():
    match = re.search(r"^\.param lo_phase_error = (\S+)$", BENCH.read_text(), re.M)
    assert match, f"{BENCH} has no .param lo_phase_error"
    return float(match.group(1))


def variant(phase_error=None, q_scale=1.0, swapped=False):
    """Return the deck with another LO phase error, the Q LO scaled, or the Q cell's LO phases exchanged."""
    text = BENCH.read_text()
    assert Q_PHASES in text, f"{BENCH} does not set the Q phases as {Q_PHASES!r}"
    if phase_error is not None:
        text = re.sub(r"^\.param lo_phase_error = \S+$", f".param lo_phase_error = {phase_error}", text, flags=re.M)
    plus, minus = f"{{{q_scale} * lo_gate_amplitude}}", f"{{{-q_scale} * lo_gate_amplitude}}"
    if swapped:
        plus, minus = minus, plus
    return text.replace(Q_PHASES, f".param q_lop_amplitude = {plus}\n.param q_lon_amplitude = {minus}\n")


def post(folder, log=None):
    """Run the post script on a folder, after writing the log into it when one is given."""
    if log is not None:
        (folder / "run.log").write_text(log)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(POST)], capture_output=True, text=True, cwd=ROOT, env=environment)
    print(result.stdout, result.stderr)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)
               if re.fullmatch(r"[-+.\deE]+", value)}
    return result, figures


def run_bench(folder, deck, cells):
    code, figures, log = run_deck(folder, assemble(deck, "tt", cells))
    result, computed = post(folder, log)
    figures.update(computed)
    print(f"{folder.name}: exit {code}, post exit {result.returncode}, {figures}")
    return code, result.returncode, figures, log


def agrees(figures):
    """Return whether the direct and computed IRR agree within AGREEMENT_DB."""
    for name in ("irr_direct_db", "irr_computed_db"):
        if name not in figures or not math.isfinite(figures[name]):
            raise AssertionError(f"no finite {name} among the figures {figures}")
    return abs(figures["irr_direct_db"] - figures["irr_computed_db"]) <= AGREEMENT_DB


# Bench structure

def test_bench_structure():
    text = BENCH.read_text()
    title = text.splitlines()[0]
    assert title.strip() and title[0] not in "*.", title
    assert not re.search(r"^\s*\.(lib|include|model|subckt)\b", text, re.M | re.I)
    assert re.findall(r"^x\w+ .* gilbert$", text, re.M) == CELL_LINES
    for name in ("rf_frequency", "lo_frequency", "if_frequency", "rf_amplitude", "source_resistance",
                 "if_load_resistance", "if_load_capacitance", "vdd"):
        assert "{" + name + "}" in text or "{-" + name + "}" in text, name
    assert "tran 4p $&stop $&start 4p" in text and "option klu" in text and "option rshunt=1e12" in text
    print("irr_direct bench: title, the two gilbert cells, corner parameters, KLU and rshunt")


@pytest.mark.parametrize("name", ["ib", "vref", "ibias", "tail_ratio", "pair_fingers", "tail_target",
                                  "source_target", "quad_current", "lo_gate_amplitude"])
def test_bias_and_drive_match_gilbert_bench(name):
    match = re.search(rf"^\.param {name} = (\S+)$", BENCH.read_text(), re.M)
    assert match, f"{BENCH} has no .param {name}"
    assert match.group(1) == bench_param(name), f"{name} differs from {COMMON.name}"


def test_delay_line_is_a_quarter_if_period():
    text = BENCH.read_text()
    assert ".param line_delay = {0.25 / if_frequency}" in text
    assert re.search(r"^tqline qline 0 qdelayed 0 z0=50 td=\{line_delay\}$", text, re.M)
    assert re.search(r"^rqline qdelayed 0 50$", text, re.M)
    assert "bsum ifsum 0 v = v(ifip) - v(ifin) - v(qdelayed)" in text


# Measurement logic on an ideal multiplier

STAND_IN = """
.subckt gilbert RFP RFN LOP LON IFP IFN IBIAS TG VREF IB VDD VSS
bp IFP VSS v = v(VREF) + {gain} * v(RFP, RFN) * v(LOP, LON)
bn IFN VSS v = v(VREF) - {gain} * v(RFP, RFN) * v(LOP, LON)
rref IBIAS VSS 10k
rtg TG VSS 10k
rib IB VSS 10k
rdd VDD VSS 10k
.ends gilbert
"""


def synthetic(tmp_path, gain=2.0, **changes):
    return run_bench(tmp_path, variant(**changes), STAND_IN.format(gain=gain))


@pytest.mark.parametrize("phase_error, q_scale", [(3.0, 1.0), (-2.0, 1.0), (1.0, 1.05), (1.0, 1 / 1.05)])
def test_known_balance(tmp_path, phase_error, q_scale):
    code, post_code, figures, log = synthetic(tmp_path, phase_error=phase_error, q_scale=q_scale)
    assert code == 0 and post_code == 0 and not errors(log), errors(log)
    expected = closed_form(1 / q_scale, phase_error)
    print(f"error {phase_error} degrees, Q over I {q_scale:.4f}: closed form {expected:.3f} dB")
    assert figures["phase_error_deg"] == pytest.approx(phase_error, abs=0.01)
    assert figures["gain_error_db"] == pytest.approx(abs(20 * math.log10(q_scale)), abs=0.002)
    assert figures["irr_computed_db"] == pytest.approx(expected, abs=0.05)
    assert figures["irr_direct_db"] == pytest.approx(expected, abs=0.05)
    assert figures["irr_difference_db"] == pytest.approx(figures["irr_direct_db"] - figures["irr_computed_db"],
                                                         abs=1e-3)
    assert figures["rf_above_lo_selected"] == 1


def test_swapped_q_phases_select_the_image(tmp_path):
    code, post_code, figures, _ = synthetic(tmp_path, swapped=True)
    assert code == 0 and post_code == 0
    error = bench_phase_error()
    assert figures["phase_error_deg"] == pytest.approx(error - 180, abs=0.01)
    assert figures["rf_above_lo_selected"] == 0
    assert figures["irr_direct_db"] == pytest.approx(-closed_form(1.0, error), abs=0.05)
    assert figures["irr_computed_db"] < 0


def test_no_if_tone_fails(tmp_path):
    code, post_code, figures, log = synthetic(tmp_path, gain=0.0)
    assert code != 0 and "no IF tone" in log
    assert post_code != 0 and "irr_direct_db" not in figures and "irr_computed_db" not in figures


def test_missing_cell_fails(tmp_path):
    code, post_code, figures, log = run_bench(tmp_path, BENCH.read_text(), "")
    assert code != 0 and re.search(r"unknown subckt|could not find", log, re.I)
    assert post_code != 0 and "irr_computed_db" not in figures


# Post script

LOG = """i_amplitude = 2.00000e-02
i_phase_deg = 8.97000e+01
q_amplitude = 2.00000e-02
q_phase_deg = -3.30000e+00
irr_direct_db = 3.05000e+01
"""


def test_post_prints_signed_figures(tmp_path):
    result, figures = post(tmp_path, LOG)
    assert result.returncode == 0
    assert figures["phase_error_deg"] == pytest.approx(3.0, abs=1e-4)
    assert figures["irr_computed_db"] == pytest.approx(closed_form(1.0, 3.0), abs=1e-4)
    assert figures["irr_difference_db"] == pytest.approx(30.5 - closed_form(1.0, 3.0), abs=1e-4)
    result, figures = post(tmp_path, LOG.replace("-3.30000e+00", "2.70000e+00"))
    assert result.returncode == 0 and figures["phase_error_deg"] == pytest.approx(-3.0, abs=1e-4)


def test_post_reports_exact_match_plainly(tmp_path):
    result, _ = post(tmp_path, LOG.replace("-3.30000e+00", "-3.00000e-01"))
    assert result.returncode == 3
    assert "irr_computed_db = unbounded" in result.stdout and "no finite value" in result.stderr
    assert "irr_difference_db" not in result.stdout


@pytest.mark.parametrize("old, new, message", [
    ("irr_direct_db = 3.05000e+01\n", "", "no figure irr_direct_db"),
    ("q_phase_deg", "q_phase", "no figure q_phase_deg"),
    ("2.00000e-02\ni_phase", "nan\ni_phase", "i_amplitude is not finite"),
    ("q_amplitude = 2.00000e-02", "q_amplitude = 0", "Q amplitude must be positive"),
    ("q_amplitude = 2.00000e-02", "q_amplitude = -2e-2", "Q amplitude must be positive"),
    ("3.05000e+01", "3.05x", "irr_direct_db is not a number"),
])
def test_post_garbled_log_fails(tmp_path, old, new, message):
    result, figures = post(tmp_path, LOG.replace(old, new))
    assert result.returncode == 1 and message in result.stderr
    assert "irr_computed_db" not in figures


def test_post_without_log_or_folder_fails(tmp_path):
    result, _ = post(tmp_path)
    assert result.returncode == 1 and "is missing" in result.stderr
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(POST)], capture_output=True, text=True, cwd=ROOT, env=environment)
    assert result.returncode == 2 and "SIGNOFF_DIR is not set" in result.stderr


@pytest.mark.parametrize("direct, computed, passes", [
    (31.99, 31.0, True), (32.01, 31.0, False), (30.01, 31.0, True), (29.99, 31.0, False)])
def test_agreement_just_past_limit(direct, computed, passes):
    assert agrees({"irr_direct_db": direct, "irr_computed_db": computed}) == passes


@pytest.mark.parametrize("figures", [{"irr_direct_db": 30.0}, {"irr_direct_db": 30.0, "irr_computed_db": math.inf}])
def test_agreement_without_figures_fails(figures):
    with pytest.raises(AssertionError, match="no finite irr_computed_db"):
        agrees(figures)


# The two cells at tt on the schematic

@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    """Run the bench and its sense-swapped variant at once, one thread each."""
    folder = tmp_path_factory.mktemp("irr_direct")
    cells = design_cells(folder, names=("gilbert",))
    runs = {"bench": variant(), "swapped": variant(swapped=True)}
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        futures = {name: pool.submit(run_bench, folder / name, deck, cells) for name, deck in runs.items()}
        return {name: future.result() for name, future in futures.items()}


def test_direct_and_computed_agree(schematic):
    code, post_code, figures, log = schematic["bench"]
    assert code == 0 and post_code == 0 and not errors(log), errors(log) or log[-2000:]
    print(f"tt: direct {figures['irr_direct_db']:.2f} dB, computed {figures['irr_computed_db']:.2f} dB, "
          f"gain error {figures['gain_error_db']:.3f} dB, phase error {figures['phase_error_deg']:+.3f} degrees")
    assert agrees(figures)
    assert figures["phase_error_deg"] == pytest.approx(bench_phase_error(), abs=0.5)
    assert figures["rf_above_lo_selected"] == 1
    assert figures["irr_direct_db"] > 0


def test_swapped_q_phases_fail_the_sense(schematic):
    code, post_code, figures, log = schematic["swapped"]
    assert code == 0 and post_code == 0 and not errors(log), errors(log) or log[-2000:]
    print(f"tt, Q phases swapped: phase error {figures['phase_error_deg']:+.2f} degrees, "
          f"direct {figures['irr_direct_db']:.2f} dB, computed {figures['irr_computed_db']:.2f} dB")
    assert abs(figures["phase_error_deg"]) > 170
    assert figures["rf_above_lo_selected"] == 0
    assert figures["irr_direct_db"] < 0 and figures["irr_computed_db"] < 0
    assert not iq.selects_rf_above_lo(figures["phase_error_deg"])
