"""Error-sequence analysis of I/Q outputs"""

import argparse
import cmath
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

# Figures read by the command line, in the order I amplitude, I phase, Q amplitude, Q phase
FIGURE_NAMES = ("i_amplitude", "i_phase_deg", "q_amplitude", "q_phase_deg")


class IQError(ValueError):
    """An I/Q figure is missing, not a number or out of range."""


@dataclass(frozen=True)
class Balance:
    """I/Q balance of one pair of IF phasors.

    ratio is the I-to-Q amplitude ratio and phase_error_deg the signed departure of the I-to-Q phase
    difference from +90 degrees, in (-180, 180], positive when I leads Q by more than 90 degrees.
    irr_db is math.inf for an exact match.
    """

    ratio: float
    phase_error_deg: float
    irr_db: float

    @property
    def gain_error_db(self):
        return abs(20 * math.log10(self.ratio))

    @property
    def phase_error_magnitude_deg(self):
        return abs(self.phase_error_deg)

    @property
    def selects_rf_above_lo(self):
        return selects_rf_above_lo(self.phase_error_deg)


def _finite(value, name):
    if isinstance(value, bool):
        raise IQError(f"{name} is not a number: {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise IQError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise IQError(f"{name} is not finite: {value!r}")
    return number


def _ratio(value):
    ratio = _finite(value, "I-to-Q amplitude ratio")
    if ratio <= 0:
        raise IQError(f"I-to-Q amplitude ratio must be positive, not {ratio!r}")
    return ratio


def wrap_deg(angle):
    """Return an angle in degrees folded into (-180, 180]."""
    folded = math.fmod(_finite(angle, "angle"), 360.0)
    if folded <= -180:
        folded += 360
    elif folded > 180:
        folded -= 360
    return folded


def error_sequence(ratio, phase_error_deg):
    """Return E_r = (1 - r e^(j t)) / (1 + r e^(j t)) for the ratio r and the phase error t in degrees."""
    ratio = _ratio(ratio)
    angle = wrap_deg(phase_error_deg)
    if ratio == 1 and angle == 180:
        raise IQError("I and Q are equal and opposite, so the wanted sequence is empty")
    turn = ratio * cmath.exp(1j * math.radians(angle))
    return (1 - turn) / (1 + turn)


def _sequences(ratio, phase_error_deg):
    """Return |1 + r e^(j t)|^2 and |1 - r e^(j t)|^2.

    Both are written in half angles, because 1 - 2 r cos t + r^2 cancels to round-off near a match.
    """
    half = abs(wrap_deg(phase_error_deg)) / 2
    sine = math.sin(math.radians(half))
    cosine = math.sin(math.radians(90 - half))
    return (1 - ratio) ** 2 + 4 * ratio * cosine ** 2, (1 - ratio) ** 2 + 4 * ratio * sine ** 2


def irr_db(ratio, phase_error_deg):
    """Return the image rejection 10 log10(1 / |E_r|^2) in dB.

    An exact match (ratio 1, no phase error) leaves no error sequence and returns math.inf, and I and Q
    equal and opposite (ratio 1, 180 degrees) pass only the image and return -math.inf. Print either
    through format_db, which writes them as "unbounded" and "-unbounded".
    """
    wanted, image = _sequences(_ratio(ratio), phase_error_deg)
    if image == 0:
        return math.inf
    if wanted == 0:
        return -math.inf
    return 10 * math.log10(wanted / image)


def selects_rf_above_lo(phase_error_deg):
    """Return whether the recombined sum passes RF above LO more strongly than the image."""
    wanted, image = _sequences(1.0, phase_error_deg)
    return wanted > image


def phasor(amplitude, phase_deg, name="tone"):
    """Return the complex phasor of a tone from its amplitude and its phase in degrees."""
    magnitude = _finite(amplitude, f"{name} amplitude")
    if magnitude <= 0:
        raise IQError(f"{name} amplitude must be positive, not {magnitude!r}")
    return cmath.rect(magnitude, math.radians(_finite(phase_deg, f"{name} phase")))


def _complex(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float, complex)):
        raise IQError(f"{name} phasor is not a number: {value!r}")
    value = complex(value)
    if not (math.isfinite(value.real) and math.isfinite(value.imag)):
        raise IQError(f"{name} phasor is not finite: {value!r}")
    if value == 0:
        raise IQError(f"{name} phasor is zero, so there is no {name} tone")
    return value


def from_phasors(i, q):
    """Return the Balance of the I and Q IF phasors (complex, on a cosine reference).

    I leading Q by 90 degrees is no phase error, and Q leading I by 90 degrees is 180 degrees.
    """
    i = _complex(i, "I")
    q = _complex(q, "Q")
    ratio = abs(i) / abs(q)
    error = wrap_deg(math.degrees(cmath.phase(i / q)) - 90)
    return Balance(ratio, error, irr_db(ratio, error))


def format_db(value):
    """Write a dB figure, with the two exact cases of irr_db as words."""
    if value == math.inf:
        return "unbounded"
    if value == -math.inf:
        return "-unbounded"
    return f"{value:.4f}"


def read_figures(text, names):
    """Return the values printed as 'name = number' for each name, failing on a missing or garbled one."""
    figures = {}
    for name in names:
        values = set(re.findall(rf"^\s*{re.escape(name)}\s*=\s*(.*?)\s*$", text, re.M | re.I))
        if not values:
            raise IQError(f"no figure {name} was printed")
        if len(values) > 1:
            raise IQError(f"{name} was printed with different values: {', '.join(sorted(values))}")
        figures[name] = _finite(values.pop(), name)
    return figures


def from_figures(text, names=FIGURE_NAMES):
    """Return the Balance of the I and Q amplitudes and phases (degrees) printed in a log."""
    figures = read_figures(text, names)
    i_amplitude, i_phase, q_amplitude, q_phase = (figures[name] for name in names)
    return from_phasors(phasor(i_amplitude, i_phase, "I"), phasor(q_amplitude, q_phase, "Q"))


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m vanquad.iq",
        description="Print the image rejection from the I and Q IF amplitudes and phases printed in a log.")
    parser.add_argument("log", help="a log holding 'name = number' lines, such as run.log")
    parser.add_argument("--names", nargs=4, default=list(FIGURE_NAMES),
                        metavar=("I_AMPLITUDE", "I_PHASE", "Q_AMPLITUDE", "Q_PHASE"),
                        help="figure names of the I and Q amplitudes and phases in degrees")
    parser.add_argument("--as", dest="label", default="irr_db", help="name under which the IRR is printed")
    parser.add_argument("--all", action="store_true",
                        help="print the gain error, the phase error as a magnitude and signed, and the ratio too")
    args = parser.parse_args(argv)

    # Read the figures
    try:
        text = Path(args.log).read_text()
    except OSError as problem:
        print(f"error: cannot read {args.log}: {problem.strerror}", file=sys.stderr)
        return 1
    try:
        balance = from_figures(text, args.names)
    except IQError as problem:
        print(f"error: {args.log}: {problem}", file=sys.stderr)
        return 1

    # Print the figures
    print(f"{args.label} = {format_db(balance.irr_db)}")
    if args.all:
        print(f"gain_error_db = {balance.gain_error_db:.4f}")
        print(f"phase_error_deg = {balance.phase_error_magnitude_deg:.4f}")
        print(f"phase_error_signed_deg = {balance.phase_error_deg:.4f}")
        print(f"iq_ratio = {balance.ratio:.6f}")
    if not balance.selects_rf_above_lo:
        print(f"iq: Q leads I, so the sum selects the image ({balance.phase_error_deg:.2f} degrees of phase error)",
              file=sys.stderr)

    # Refuse an IRR that no number can carry, so that no row is judged on it
    if math.isinf(balance.irr_db):
        match = "exactly" if balance.irr_db > 0 else "exactly in amplitude and Q leads I by 90 degrees"
        print(f"error: I and Q match {match} in the printed digits, so the IRR has no finite value; "
              "print the I and Q figures with more digits", file=sys.stderr)
        return 3
    return 0


if __name__ == "__main__":
    sys.exit(main())
