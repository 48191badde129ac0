"""Image rejection of the LO polyphase"""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from vanquad import iq  # noqa: E402

LOG = "run.log"
NAMES = ("iq_gain_error_db", "iq_phase_error_deg")


def image_rejection(text):
    """Return the IRR in dB that the quad gates' I/Q gain and phase error allow, from a bench log.

    The bench prints the phase error in the block's sense, the Q gates leading the I gates by
    90 degrees, which puts IFIP-IFIN 90 degrees ahead of IFQP-IFQN for RF above LO, so it is
    the IF phase error that vanquad.iq expects.
    """
    figures = iq.read_figures(text, NAMES)
    ratio = 10 ** (figures["iq_gain_error_db"] / 20)
    rejection = iq.irr_db(ratio, figures["iq_phase_error_deg"])
    if math.isinf(rejection):
        raise iq.IQError("I and Q match exactly in the printed digits, so the IRR has no finite value")
    return rejection


def main():
    # Read the bench log
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: SIGNOFF_DIR is not set, so the bench log cannot be found", file=sys.stderr)
        return 1
    log = Path(folder) / LOG
    try:
        text = log.read_text()
    except OSError as problem:
        print(f"error: {log} is missing or unreadable: {problem.strerror}", file=sys.stderr)
        return 1

    # Print the image rejection
    try:
        rejection = image_rejection(text)
    except iq.IQError as problem:
        print(f"error: {log}: {problem}", file=sys.stderr)
        return 1
    print(f"irr_db = {rejection:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
