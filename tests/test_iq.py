"""Error-sequence analysis"""

import cmath
import math
import subprocess
import sys

import pytest

from conftest import ROOT
from vanquad import iq


def closed_form(ratio, phase_deg):
    """IRR in dB from (1 + 2 r cos t + r^2) / (1 - 2 r cos t + r^2), written apart from the module."""
    cosine = math.cos(math.radians(phase_deg))
    return 10 * math.log10((1 + 2 * ratio * cosine + ratio ** 2) / (1 - 2 * ratio * cosine + ratio ** 2))


def quadrature(ratio=1.0, error_deg=0.0, reference_deg=0.0):
    """Return I and Q phasors with I leading Q by 90 degrees plus the error, and I over Q equal to ratio."""
    q = cmath.rect(0.02, math.radians(reference_deg))
    return q * ratio * cmath.exp(1j * math.radians(90 + error_deg)), q


# Closed form

def test_perfect_match_is_unbounded():
    value = iq.irr_db(1.0, 0.0)
    print(f"r = 1, t = 0: {iq.format_db(value)}")
    assert value == math.inf
    assert iq.format_db(value) == "unbounded"
    balance = iq.from_phasors(*quadrature())
    assert balance.irr_db == math.inf and balance.phase_error_deg == 0 and balance.ratio == 1
    assert iq.error_sequence(1.0, 0.0) == 0


def test_one_degree_alone():
    expected = closed_form(1.0, 1.0)
    value = iq.irr_db(1.0, 1.0)
    print(f"1 degree alone: {value:.4f} dB against the closed form {expected:.4f} dB")
    assert value == pytest.approx(expected, abs=1e-9)
    assert value == pytest.approx(41.18, abs=0.01)
    balance = iq.from_phasors(*quadrature(error_deg=1.0))
    assert balance.phase_error_deg == pytest.approx(1.0, abs=1e-9)
    assert balance.irr_db == pytest.approx(expected, abs=1e-6)
    assert balance.gain_error_db == pytest.approx(0.0, abs=1e-9)


def test_gain_error_alone():
    ratio = 10 ** (0.1 / 20)
    expected = closed_form(ratio, 0.0)
    value = iq.irr_db(ratio, 0.0)
    print(f"0.1 dB alone: {value:.4f} dB against the closed form {expected:.4f} dB")
    assert value == pytest.approx(expected, abs=1e-9)
    balance = iq.from_phasors(*quadrature(ratio=ratio))
    assert balance.gain_error_db == pytest.approx(0.1, abs=1e-9)
    assert balance.phase_error_magnitude_deg == pytest.approx(0.0, abs=1e-9)
    assert balance.irr_db == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("ratio, phase", [(1.0, 1.0), (1.05, 3.0), (0.9, 20.0), (1.2, 120.0)])
def test_error_sequence_matches_irr(ratio, phase):
    weight = iq.error_sequence(ratio, phase)
    turn = ratio * cmath.exp(1j * math.radians(phase))
    assert weight == pytest.approx((1 - turn) / (1 + turn))
    assert -20 * math.log10(abs(weight)) == pytest.approx(iq.irr_db(ratio, phase), abs=1e-9)
    assert iq.irr_db(ratio, phase) == pytest.approx(closed_form(ratio, phase), abs=1e-9)


def test_swapped_phase_sign_gives_same_irr():
    plus, minus = iq.irr_db(1.02, 1.5), iq.irr_db(1.02, -1.5)
    print(f"+1.5 degrees: {plus:.4f} dB, -1.5 degrees: {minus:.4f} dB")
    assert plus == pytest.approx(minus, abs=1e-12)
    early = iq.from_phasors(*quadrature(ratio=1.02, error_deg=1.5))
    late = iq.from_phasors(*quadrature(ratio=1.02, error_deg=-1.5))
    assert early.phase_error_deg == pytest.approx(1.5) and late.phase_error_deg == pytest.approx(-1.5)
    assert early.phase_error_magnitude_deg == pytest.approx(late.phase_error_magnitude_deg)
    assert early.irr_db == pytest.approx(late.irr_db, abs=1e-9)


@pytest.mark.parametrize("ratio", [1.03, 1.3])
def test_amplitudes_in_either_order(ratio):
    larger_i = iq.from_phasors(*quadrature(ratio=ratio, error_deg=0.7))
    larger_q = iq.from_phasors(*quadrature(ratio=1 / ratio, error_deg=0.7))
    print(f"I over Q {ratio}: {larger_i.irr_db:.4f} dB, {1 / ratio:.4f}: {larger_q.irr_db:.4f} dB")
    assert larger_i.ratio == pytest.approx(ratio) and larger_q.ratio == pytest.approx(1 / ratio)
    assert larger_i.irr_db == pytest.approx(larger_q.irr_db, abs=1e-9)
    assert larger_i.gain_error_db == pytest.approx(larger_q.gain_error_db, abs=1e-9)
    assert larger_i.gain_error_db == pytest.approx(20 * math.log10(ratio), abs=1e-9)


@pytest.mark.parametrize("reference", [0.0, 137.0, -170.0, 179.9])
def test_phase_independent_of_reference(reference):
    balance = iq.from_phasors(*quadrature(error_deg=-2.5, reference_deg=reference))
    assert balance.phase_error_deg == pytest.approx(-2.5, abs=1e-9)


# Limits of the locked rows

@pytest.mark.parametrize("error, passes", [(1.99, True), (2.01, False), (-1.99, True), (-2.01, False)])
def test_phase_error_just_past_limit(error, passes):
    balance = iq.from_phasors(*quadrature(error_deg=error))
    assert (balance.phase_error_magnitude_deg <= 2.0) == passes


@pytest.mark.parametrize("gain_db, passes", [(0.29, True), (0.31, False), (-0.29, True), (-0.31, False)])
def test_gain_error_just_past_limit(gain_db, passes):
    balance = iq.from_phasors(*quadrature(ratio=10 ** (gain_db / 20)))
    assert (balance.gain_error_db <= 0.3) == passes


@pytest.mark.parametrize("margin", [-0.01, 0.01])
def test_irr_just_past_limit(margin):
    # Phase error that gives exactly 35 dB with matched amplitudes, from the closed form
    edge = math.degrees(math.acos((10 ** 3.5 - 1) / (10 ** 3.5 + 1)))
    balance = iq.from_phasors(*quadrature(error_deg=edge + margin))
    print(f"35 dB at {edge:.4f} degrees; {edge + margin:.4f} degrees gives {balance.irr_db:.4f} dB")
    assert (balance.irr_db >= 35.0) == (margin < 0)


# Sense

def test_q_leading_i_is_180_degrees():
    i, q = quadrature()
    balance = iq.from_phasors(q, i)
    print(f"Q leading I by 90 degrees: {balance.phase_error_deg} degrees, IRR {iq.format_db(balance.irr_db)}")
    assert balance.phase_error_deg == pytest.approx(180.0)
    assert balance.irr_db == -math.inf and iq.format_db(balance.irr_db) == "-unbounded"
    assert not balance.selects_rf_above_lo
    assert balance.phase_error_magnitude_deg > 2.0


@pytest.mark.parametrize("error", [175.0, -178.0, 91.0, -95.0])
def test_image_selecting_block_fails(error):
    balance = iq.from_phasors(*quadrature(ratio=1.02, error_deg=error))
    print(f"{error} degrees: IRR {balance.irr_db:.2f} dB, selects RF above LO {balance.selects_rf_above_lo}")
    assert balance.irr_db < 0
    assert not balance.selects_rf_above_lo


@pytest.mark.parametrize("error, selects", [(89.9, True), (90.1, False), (-89.9, True), (-90.1, False)])
def test_sense_just_past_quadrature(error, selects):
    assert iq.selects_rf_above_lo(error) == selects
    assert (iq.irr_db(1.0, error) > 0) == selects


def test_equal_and_opposite_has_no_error_sequence():
    with pytest.raises(iq.IQError, match="equal and opposite"):
        iq.error_sequence(1.0, 180.0)


# Bad input

@pytest.mark.parametrize("i, q, message", [
    (0, 0.02, "I phasor is zero"),
    (0.02j, 0, "Q phasor is zero"),
    (complex(math.nan, 0), 0.02, "I phasor is not finite"),
    (0.02, complex(0, math.inf), "Q phasor is not finite"),
    ("0.02", 0.02j, "I phasor is not a number"),
    (0.02, None, "Q phasor is not a number"),
    (True, 0.02, "I phasor is not a number"),
])
def test_bad_phasors_fail(i, q, message):
    with pytest.raises(iq.IQError, match=message) as caught:
        iq.from_phasors(i, q)
    print(caught.value)


@pytest.mark.parametrize("ratio, phase, message", [
    (0.0, 1.0, "must be positive"),
    (-1.0, 1.0, "must be positive"),
    (math.nan, 1.0, "not finite"),
    (1.0, math.nan, "not finite"),
    (1.0, math.inf, "not finite"),
    ("one", 1.0, "not a number"),
    (None, 1.0, "not a number"),
])
def test_bad_ratio_or_phase_fails(ratio, phase, message):
    for function in (iq.irr_db, iq.error_sequence):
        with pytest.raises(iq.IQError, match=message) as caught:
            function(ratio, phase)
    print(caught.value)


@pytest.mark.parametrize("amplitude, message", [(0.0, "must be positive"), (-0.01, "must be positive"),
                                                (math.nan, "not finite"), ("x", "not a number")])
def test_bad_amplitude_fails(amplitude, message):
    with pytest.raises(iq.IQError, match=message):
        iq.phasor(amplitude, 0.0, "I")


# Printed figures

LOG = """Circuit: irr
i_amplitude = 2.000000e-02
i_phase_deg = 3.100000e+01
q_amplitude = {q_amplitude}
q_phase_deg = -6.000000e+01
"""


def run_main(tmp_path, text, *options):
    log = tmp_path / "run.log"
    log.write_text(text)
    result = subprocess.run([sys.executable, "-m", "vanquad.iq", str(log), *options], capture_output=True,
                            text=True, cwd=ROOT)
    print(result.returncode, result.stdout, result.stderr)
    return result


def test_figures_from_log():
    balance = iq.from_figures(LOG.format(q_amplitude="2.000000e-02"))
    assert balance.phase_error_deg == pytest.approx(1.0)
    assert balance.irr_db == pytest.approx(closed_form(1.0, 1.0))


def test_command_prints_irr(tmp_path):
    result = run_main(tmp_path, LOG.format(q_amplitude="2.000000e-02"), "--all")
    assert result.returncode == 0
    assert f"irr_db = {closed_form(1.0, 1.0):.4f}" in result.stdout.splitlines()
    assert "phase_error_deg = 1.0000" in result.stdout.splitlines()
    assert "phase_error_signed_deg = 1.0000" in result.stdout.splitlines()
    renamed = run_main(tmp_path, LOG.format(q_amplitude="2.000000e-02").replace("i_", "if_i_"),
                       "--names", "if_i_amplitude", "if_i_phase_deg", "q_amplitude", "q_phase_deg",
                       "--as", "irr_computed_db")
    assert renamed.returncode == 0 and renamed.stdout.startswith("irr_computed_db = 41.18")


def test_command_reports_exact_match_plainly(tmp_path):
    result = run_main(tmp_path, LOG.format(q_amplitude="2.000000e-02").replace("3.100000e+01", "3.000000e+01"))
    assert result.returncode == 3
    assert result.stdout.strip() == "irr_db = unbounded"
    assert "no finite value" in result.stderr


def test_command_reports_image_selection(tmp_path):
    text = LOG.format(q_amplitude="2.000000e-02").replace("-6.000000e+01", "1.200000e+02")
    result = run_main(tmp_path, text)
    assert result.returncode == 0
    assert float(result.stdout.split("=")[1]) < 0
    assert "selects the image" in result.stderr
    exact = run_main(tmp_path, text.replace("1.200000e+02", "1.210000e+02"))
    assert exact.returncode == 3 and exact.stdout.strip() == "irr_db = -unbounded"
    assert "Q leads I by 90 degrees" in exact.stderr


@pytest.mark.parametrize("q_amplitude, message", [
    ("nan", "q_amplitude is not finite"),
    ("0.0", "Q amplitude must be positive"),
    ("-2e-2", "Q amplitude must be positive"),
    ("2.0e-02x", "q_amplitude is not a number"),
    ("", "q_amplitude is not a number"),
])
def test_command_garbled_figure_fails(tmp_path, q_amplitude, message):
    result = run_main(tmp_path, LOG.format(q_amplitude=q_amplitude))
    assert result.returncode == 1 and message in result.stderr
    assert "irr_db" not in result.stdout


def test_command_missing_figure_fails(tmp_path):
    result = run_main(tmp_path, LOG.format(q_amplitude="0.02").replace("q_phase_deg", "q_phase"))
    assert result.returncode == 1 and "no figure q_phase_deg was printed" in result.stderr
    assert "irr_db" not in result.stdout


def test_command_twice_printed_figure_fails(tmp_path):
    result = run_main(tmp_path, LOG.format(q_amplitude="0.02") + "q_amplitude = 0.03\n")
    assert result.returncode == 1 and "printed with different values" in result.stderr


def test_command_missing_log_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "vanquad.iq", str(tmp_path / "absent.log")],
                            capture_output=True, text=True, cwd=ROOT)
    print(result.stderr)
    assert result.returncode == 1 and "cannot read" in result.stderr
