"""Computed IRR of the irr_direct bench"""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from vanquad import iq  # noqa: E402

LOG = "run.log"


def figures(text):
    """Return the I/Q balance of the RF run and the direct IRR printed in the bench's log."""
    balance = iq.from_figures(text)
    direct = iq.read_figures(text, ["irr_direct_db"])["irr_direct_db"]
    return balance, direct


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: SIGNOFF_DIR is not set, so the bench's log cannot be found", file=sys.stderr)
        return 2
    log = Path(folder) / LOG
    if not log.is_file():
        print(f"error: {log} is missing", file=sys.stderr)
        return 1

    # Read the RF run's phasors and the direct figure
    try:
        balance, direct = figures(log.read_text())
    except iq.IQError as problem:
        print(f"error: {log}: {problem}", file=sys.stderr)
        return 1

    # Print the computed figures beside the direct one
    print(f"irr_computed_db = {iq.format_db(balance.irr_db)}")
    print(f"gain_error_db = {balance.gain_error_db:.4f}")
    print(f"phase_error_deg = {balance.phase_error_deg:.4f}")
    print(f"rf_above_lo_selected = {int(balance.selects_rf_above_lo)}")
    if math.isinf(balance.irr_db):
        print("error: I and Q match exactly in the printed digits, so the computed IRR has no finite value",
              file=sys.stderr)
        return 3
    print(f"irr_difference_db = {direct - balance.irr_db:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
