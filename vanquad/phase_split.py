"""I/Q phase spread split"""

import argparse
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
from pathlib import Path

from vanquad import iq, kit

CORNERS = ("tt", "ss_cold", "ff_hot")
COMMON_MODES = ("i_cm_error_mv", "q_cm_error_mv")
CELL_FIGURES = ("if_phase_deg", "if_cm_error_mv")


class SplitError(RuntimeError):
    """A run folder or log that the split cannot read, or too few samples to fit."""


# Block samples

def read_sample(text):
    """Return the signed I/Q phase error in degrees and the I and Q cells' common-mode errors in mV of one log."""
    try:
        balance = iq.from_figures(text)
        modes = iq.read_figures(text, COMMON_MODES)
    except iq.IQError as problem:
        raise SplitError(str(problem)) from None
    return balance.phase_error_deg, modes["i_cm_error_mv"], modes["q_cm_error_mv"]


def corner_samples(folder, corner):
    """Read every mismatch sample of a corner from an iq run folder, in sample order."""
    found = []
    for path in Path(folder).glob(f"{corner}_sample_*/run.log"):
        number = int(path.parent.name.rsplit("_", 1)[1])
        try:
            found.append((number, read_sample(path.read_text())))
        except SplitError as problem:
            raise SplitError(f"{path}: {problem}") from None
    if not found:
        raise SplitError(f"{folder} holds no sample of {corner}")
    return [sample for _, sample in sorted(found)]


def fit(xs, ys):
    """Least-squares line through the points; return slope, intercept and the residual sigma."""
    if len(xs) != len(ys) or len(xs) < 3:
        raise SplitError(f"a fit needs at least three points, not {len(xs)}")
    mean_x, mean_y = statistics.fmean(xs), statistics.fmean(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread <= 0:
        raise SplitError("the points share one abscissa, so no slope can be fitted")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    intercept = mean_y - slope * mean_x
    residuals = [y - (intercept + slope * x) for x, y in zip(xs, ys)]
    return slope, intercept, math.sqrt(sum(value ** 2 for value in residuals) / (len(xs) - 2))


def split(samples):
    """Split the signed phase error spread of one corner into the share that follows the cells'
    common-mode difference and the rest."""
    errors = [sample[0] for sample in samples]
    difference = [sample[1] - sample[2] for sample in samples]
    slope, intercept, rest = fit(difference, errors)
    return {
        "samples": len(samples),
        "mean_deg": statistics.fmean(errors),
        "sigma_deg": statistics.stdev(errors),
        "cm_difference_sigma_mv": statistics.stdev(difference),
        "slope_deg_per_mv": slope,
        "loop_sigma_deg": abs(slope) * statistics.stdev(difference),
        "rest_sigma_deg": rest,
    }


# Gilbert cell, common mode moved by VREF

def rerun(folder, target, offset_mv):
    """Run a gilbert bench folder again with VREF moved by offset_mv; return its IF phase and its common mode
    in mV against the unmoved VREF."""
    folder, target = Path(folder), Path(target)
    deck = folder / "run.sp"
    if not deck.is_file():
        raise SplitError(f"{deck} is missing")
    target.mkdir(parents=True, exist_ok=True)
    for item in folder.iterdir():
        if item.is_file() and item.suffix in (".sp", ".spice", ".inc") or item.name == ".spiceinit":
            shutil.copy(item, target / item.name)
    if not (target / ".spiceinit").is_file():
        shutil.copy(kit.pdk_root() / "libs.tech" / "ngspice" / ".spiceinit", target / ".spiceinit")
    text = deck.read_text()
    match = re.search(r"^\.param vref = (\S+)$", text, re.M)
    if not match:
        raise SplitError(f"{deck} has no '.param vref = ' line")
    moved = float(match.group(1)) + offset_mv / 1e3
    (target / "run.sp").write_text(text[:match.start()] + f".param vref = {moved:.6f}" + text[match.end():])
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise SplitError("ngspice is not on the PATH")
    result = subprocess.run([ngspice, "-b", "run.sp"], cwd=target, capture_output=True, text=True, timeout=1800,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    log = result.stdout + result.stderr
    (target / "run.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error", log, re.M | re.I):
        raise SplitError(f"{target}: the run failed (exit {result.returncode})")
    try:
        values = iq.read_figures(log, CELL_FIGURES)
    except iq.IQError as problem:
        raise SplitError(f"{target}: {problem}") from None
    # The bench measures the common mode against its own VREF, so give it against the unmoved one
    return values["if_phase_deg"], values["if_cm_error_mv"] + offset_mv


def cell_slope(points):
    """Slope in degrees per mV of the IF phase against the common-mode error, from (phase, error) points."""
    phases = [point[0] for point in points]
    errors = [point[1] for point in points]
    if len(points) < 2 or max(errors) - min(errors) <= 0:
        raise SplitError("the common-mode error did not move, so no slope can be taken")
    if len(points) == 2:
        return (phases[1] - phases[0]) / (errors[1] - errors[0])
    return fit(errors, phases)[0]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m vanquad.phase_split",
                                     description="Split the block's I/Q phase spread by the loops' common-mode error.")
    parser.add_argument("--iq", help="an iq run folder with CORNER_sample_N/run.log")
    parser.add_argument("--gilbert", help="a gilbert run folder with CORNER/run.sp, rerun with VREF moved")
    parser.add_argument("--offset-mv", type=float, default=5.0)
    parser.add_argument("--work", default="build/phase_split")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    args = parser.parse_args(argv)
    if not args.iq and not args.gilbert:
        parser.error("give --iq, --gilbert or both")

    try:
        for corner in args.corners:
            if args.gilbert:
                points = [rerun(Path(args.gilbert) / corner, Path(args.work) / f"{corner}_{sign}", sign * args.offset_mv)
                          for sign in (-1, 1)]
                slope = cell_slope(points)
                print(f"phase_split: gilbert {corner}: IF phase {points[0][0]:.3f} and {points[1][0]:.3f} deg with "
                      f"the common mode {points[0][1]:.2f} and {points[1][1]:.2f} mV from the bench's VREF")
                print(f"gilbert_{corner}_slope_deg_per_mv = {slope:.4f}")
            if args.iq:
                found = split(corner_samples(args.iq, corner))
                for name, value in found.items():
                    print(f"iq_{corner}_{name} = {value:.4f}" if isinstance(value, float) else
                          f"iq_{corner}_{name} = {value}")
    except SplitError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
