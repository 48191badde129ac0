"""Common-mode loop search"""

import argparse
import copy
import csv
import math
import os
import random
import re
import shutil
import statistics
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from vanquad import design, kit

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT / "benches") not in sys.path:
    sys.path.insert(0, str(ROOT / "benches"))
import gilbert_headroom  # noqa: E402

DESIGN = ROOT / "design" / "iq_downconverter.toml"
LIMITS = ROOT / "signoff" / "iq_downconverter.limits.toml"
BENCH = ROOT / "benches" / "bleeder_loop.sp"
CELLS = ("if_load", "switching_quad", "diff_pair", "tail_mirror", "bleeder", "bleeder_loop")
LOOP_PREFIX = "n.xloop."
CORNERS = ("tt", "ss_cold", "ff_hot")
SCALED_CORNERS = ("ss_cold", "ff_hot")
SCALES = (0.9, 1.1)
FIGURES = ("if_cm_error_mv", "phase_margin_deg", "dc_gain_db", "unity_gain_mhz")
DUMMY_VGS = 0.05

# Limits the loop is held to
CM_LIMIT_MV = 20.0
MARGIN_LIMIT_DEG = 45.0
HEADROOM_LIMIT_MV = 50.0
OFFSET_LIMIT_MV = 3.0
UNITY_LIMIT_MHZ = 25.0

# Search space: each entry is the list of values a trial draws from
SPACE = {
    "sense_w": [4.0, 6.0, 8.0, 12.0],
    "sense_l": [0.25, 0.5, 1.0],
    "sense_instances": [4],
    "load_w": [4.0, 8.0, 16.0],
    "load_l": [1.0, 2.0],
    "steer_w": [16.0, 32.0, 48.0],
    "steer_l": [0.5, 1.0],
    "sink_w": [8.0, 12.0, 16.0, 24.0],
    "replica_w": [0.6],
    "replica_l": [0.13, 0.25, 0.5],
    "tail_w": [4.0],
    "tail_l": [1.0],
    "cap": [28.0, 32.0, 36.0, 40.0, 44.0, 48.0],
    "ib_ua": [6.0],
    "zero_ohm": [600.0, 1000.0, 1500.0, 2000.0],
}
ROLES = ("sense", "load", "steer", "sink", "replica", "tail")


class SearchError(RuntimeError):
    """A trial that cannot be built or run, or a run that printed no figure."""


# Trials

def draw(count, seed):
    """Return count trials drawn from SPACE with a fixed seed, the design's own sizes first."""
    generator = random.Random(seed)
    trials = [landed()]
    while len(trials) < count:
        trials.append({key: generator.choice(values) for key, values in SPACE.items()})
    return trials


def landed():
    """The sizes of design/iq_downconverter.toml as a trial."""
    loop = tomllib.loads(DESIGN.read_text())["cell"]["bleeder_loop"]
    trial = {}
    for role in ROLES:
        trial[f"{role}_w"] = loop[role]["w"]
        trial[f"{role}_l"] = loop[role]["l"]
    trial["sense_instances"] = loop["sense"]["instances"]
    trial["cap"] = round(math.sqrt(loop["cap_w"] * loop["cap_l"]), 3)
    trial["zero_ohm"] = loop["zero"]["resistance"] * loop["zero"]["units"]
    trial["ib_ua"] = float(re.search(r"^\.param ib = (\S+)u$", BENCH.read_text(), re.M).group(1))
    return trial


def loop_params(trial, base):
    """Return the bleeder_loop table of a trial, each role's fingers kept within the kit's 10 um."""
    loop = copy.deepcopy(base)
    # Keep the design's aspect ratio, with the area of a square of side cap
    aspect = math.sqrt(base["cap_l"] / base["cap_w"])
    loop["cap_w"] = round(trial["cap"] / aspect, 3)
    loop["cap_l"] = round(trial["cap"] * aspect, 3)
    loop["zero"].update(units=1, resistance=trial["zero_ohm"])
    for role in ROLES:
        instances = trial["sense_instances"] if role == "sense" else loop[role]["instances"]
        width = trial[f"{role}_w"]
        length = trial["tail_l"] if role == "sink" else trial.get(f"{role}_l", loop[role]["l"])
        fingers = max(1, math.ceil(width / instances / 10.0))
        loop[role].update(w=width, l=length, instances=instances, fingers=fingers)
    return loop


def cells_text(trial, scale=1.0):
    """Write the subcircuits of the bench's cells with the trial's loop, the bleeders' w scaled."""
    kit.pdk_root()
    cells = tomllib.loads(DESIGN.read_text())["cell"]
    cells["bleeder_loop"] = {"kind": "bleeder_loop", **loop_params(trial, cells["bleeder_loop"])}
    design.resolve(DESIGN, cells)
    texts = []
    for name in CELLS:
        primitive = design.KINDS[cells[name]["kind"]](name, cells[name], source=str(DESIGN))
        text = primitive.netlist("python -m vanquad.loop_search")
        texts.append(scaled(text, scale) if name == "bleeder" else text)
    return "\n".join(texts)


def scaled(netlist, scale):
    """Scale w of the A and B devices of a bleeder netlist, leaving its dummies alone."""
    def widen(match):
        return f"{match.group(1)}w={float(match.group(2)) * scale:.4f}u"
    text, count = re.subn(r"^(X[AB]_\d+ .*?)w=([\d.]+)u", widen, netlist, flags=re.M)
    if count == 0:
        raise SearchError("no bleeder device to scale")
    return text


# Decks

def corner_table(name):
    corners = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}
    if name not in corners:
        raise SearchError(f"{LIMITS} has no corner {name}")
    return corners[name]


def header(name, sample=0):
    """Model, temperature and parameter lines as signoff writes them; sample 0 is the nominal run."""
    entry = corner_table(name)
    models = kit.pdk_root() / "libs.tech" / "ngspice" / "models"
    suffix = "_mismatch" if sample else ""
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{entry['process']}{suffix}",
        f".lib {models}/cornerRES.lib res_{entry.get('res', 'typ')}{suffix}",
        f".lib {models}/cornerCAP.lib cap_{entry.get('cap', 'typ')}{suffix}",
        f".option seed={max(sample, 1)}",
        f".temp {entry['temp']}",
        f".param vdd={entry['vdd']}",
    ]
    lines += [f".param {key}={value}" for key, value in entry["params"].items()]
    return "\n".join(lines)


def deck(trial, corner_name, sample=0, scale=1.0):
    title, body = BENCH.read_text().split("\n", 1)
    body, count = re.subn(r"^\.param ib = \S+$", f".param ib = {trial['ib_ua']}u", body, flags=re.M)
    if count != 1:
        raise SearchError(f"{BENCH} has no .param ib line")
    return "\n".join([title, header(corner_name, sample), cells_text(trial, scale), body])


def run(folder, text, timeout=300):
    """Run one deck in batch ngspice on one thread and return its figures and the loop's least headroom."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.pdk_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "run.sp").write_text(text)
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise SearchError("ngspice is not on the PATH")
    result = subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=timeout, env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    return figures(log, folder / "loop_devices.txt", result.returncode)


def figures(log, listing, code=0):
    """Read the bench's figures from its log and the loop's least headroom from its device listing."""
    if code != 0 or re.search(r"^\s*error", log, re.M | re.I):
        raise SearchError(f"the run failed (exit {code})")
    values = {}
    for name, text in re.findall(r"^(\w+)\s*=\s*(\S+)", log, re.M):
        try:
            values[name] = float(text)
        except ValueError:
            raise SearchError(f"{name} = {text!r} is not a number") from None
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise SearchError(f"the run printed no {', '.join(missing)}")
    if not Path(listing).is_file():
        raise SearchError(f"{listing} is missing, so the run wrote no operating point")
    values["loop_headroom_mv"], values["loop_headroom_at"] = headroom(Path(listing).read_text())
    return values


def headroom(text):
    """Return the least Vds - 2 ID / gm in mV over the loop's working devices and the device that sets it."""
    try:
        devices = gilbert_headroom.parse(text)
    except gilbert_headroom.HeadroomError as problem:
        raise SearchError(f"the listing cannot be read: {problem}") from None
    least = None
    for name, values in devices:
        if not name.lower().startswith(LOOP_PREFIX) or abs(values.get("vgs", 0.0)) < DUMMY_VGS:
            continue
        if values.get("gm", 0.0) <= 0:
            raise SearchError(f"{name} conducts no drain current")
        room = abs(values["vds"]) - 2 * abs(values["ids"]) / values["gm"]
        if least is None or room < least[0]:
            least = (room, name)
    if least is None:
        raise SearchError("the listing holds no device of the loop")
    return least[0] * 1e3, least[1]


# Judging

def judge(trial, results, samples):
    """Collect a trial's figures into one row, with the worst of each and the sigma of the CM error."""
    row = dict(trial)
    failed = [key for key in expected(samples) if not isinstance(results.get(key), dict)]
    row["failed_runs"] = len(failed)
    for corner_name in CORNERS:
        nominal = results.get((corner_name, 0, 1.0))
        if isinstance(nominal, dict):
            row[f"cm_{corner_name}"] = nominal["if_cm_error_mv"]
            row[f"pm_{corner_name}"] = nominal["phase_margin_deg"]
            row[f"gain_{corner_name}"] = nominal["dc_gain_db"]
            row[f"unity_{corner_name}"] = nominal["unity_gain_mhz"]
            row[f"headroom_{corner_name}"] = nominal["loop_headroom_mv"]
            row[f"headroom_at_{corner_name}"] = nominal["loop_headroom_at"]
        drawn = [results.get((corner_name, sample, 1.0)) for sample in range(1, samples + 1)]
        errors = [value["if_cm_error_mv"] for value in drawn if isinstance(value, dict)]
        margins = [value["phase_margin_deg"] for value in drawn if isinstance(value, dict)]
        if len(errors) >= 2:
            row[f"sigma_{corner_name}"] = statistics.stdev(errors)
            row[f"mean_{corner_name}"] = statistics.fmean(errors)
            row[f"worst_cm_{corner_name}"] = max(errors, key=abs)
            row[f"least_pm_samples_{corner_name}"] = min(margins)
    for corner_name in SCALED_CORNERS:
        for scale in SCALES:
            value = results.get((corner_name, 0, scale))
            if isinstance(value, dict):
                row[f"cm_{corner_name}_x{scale}"] = value["if_cm_error_mv"]
                row[f"pm_{corner_name}_x{scale}"] = value["phase_margin_deg"]
    row["passes"], row["score"] = verdict(row, samples)
    return row


def verdict(row, samples):
    """Return whether a row meets every limit, and a score that is the least normalised margin."""
    if row["failed_runs"]:
        return False, -math.inf
    margins = []
    for corner_name in CORNERS:
        margins.append((CM_LIMIT_MV - abs(row[f"cm_{corner_name}"])) / CM_LIMIT_MV)
        margins.append((row[f"pm_{corner_name}"] - MARGIN_LIMIT_DEG) / MARGIN_LIMIT_DEG)
        margins.append((row[f"headroom_{corner_name}"] - HEADROOM_LIMIT_MV) / HEADROOM_LIMIT_MV)
        margins.append((row[f"unity_{corner_name}"] - UNITY_LIMIT_MHZ) / UNITY_LIMIT_MHZ)
        if samples >= 2:
            margins.append((OFFSET_LIMIT_MV - row[f"sigma_{corner_name}"]) / OFFSET_LIMIT_MV)
            margins.append((row[f"least_pm_samples_{corner_name}"] - MARGIN_LIMIT_DEG) / MARGIN_LIMIT_DEG)
    for corner_name in SCALED_CORNERS:
        for scale in SCALES:
            margins.append((CM_LIMIT_MV - abs(row[f"cm_{corner_name}_x{scale}"])) / CM_LIMIT_MV)
            margins.append((row[f"pm_{corner_name}_x{scale}"] - MARGIN_LIMIT_DEG) / MARGIN_LIMIT_DEG)
    score = min(margins)
    return score >= 0, score


# Search

def expected(samples):
    """Every run of a trial: nominal, bleeders off size, and mismatch samples, as (corner, sample, scale)."""
    runs = [(corner_name, 0, 1.0) for corner_name in CORNERS]
    runs += [(corner_name, 0, scale) for corner_name in SCALED_CORNERS for scale in SCALES]
    runs += [(corner_name, sample, 1.0) for corner_name in CORNERS for sample in range(1, samples + 1)]
    return runs


def evaluate(trial, index, folder, samples, jobs):
    """Run one trial's nominal, off-size and mismatch decks and return its row."""
    runs = expected(samples)

    def one(key):
        corner_name, sample, scale = key
        where = Path(folder) / f"trial_{index}" / f"{corner_name}_s{sample}_x{scale}"
        try:
            return key, run(where, deck(trial, corner_name, sample, scale))
        except (SearchError, subprocess.TimeoutExpired) as problem:
            return key, problem

    with ThreadPoolExecutor(jobs) as pool:
        results = dict(pool.map(one, runs))
    return judge(trial, results, samples)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m vanquad.loop_search",
                                     description="Size the common-mode loop against its offset, margin and headroom.")
    parser.add_argument("--trials", type=int, default=40, help="trials, the design's own sizes first")
    parser.add_argument("--samples", type=int, default=12, help="mismatch samples at each corner")
    parser.add_argument("--seed", type=int, default=2026, help="seed of the trial draw")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--work", default="build/loop_search")
    parser.add_argument("--out", default="runs/loop_search.csv")
    parser.add_argument("--trial", action="append", default=[],
                        help="a trial given as KEY=VALUE,... in place of the draw; may be repeated")
    args = parser.parse_args(argv)
    if args.trials < 1 or args.samples < 0 or args.jobs < 1:
        parser.error("--trials and --jobs must be at least 1 and --samples at least 0")

    trials = [parse_trial(text) for text in args.trial] if args.trial else draw(args.trials, args.seed)
    rows = []
    for index, trial in enumerate(trials):
        row = evaluate(trial, index, args.work, args.samples, args.jobs)
        rows.append(row)
        summary = ", ".join(f"{key} {row[key]:.2f}" for key in row if key.startswith(("sigma_", "pm_", "headroom_"))
                            and isinstance(row[key], float))
        print(f"loop_search: trial {index} {trial}: {'pass' if row['passes'] else 'fail'}, score "
              f"{row['score']:.3f}, {summary}", flush=True)
        write(rows, args.out)

    best = max(rows, key=lambda row: row["score"])
    print(f"loop_search: {sum(row['passes'] for row in rows)} of {len(rows)} trials pass; best score "
          f"{best['score']:.3f} with {', '.join(f'{key}={best[key]}' for key in SPACE)}")
    return 0


def parse_trial(text):
    trial = landed()
    for item in text.split(","):
        key, _, value = item.partition("=")
        if key not in SPACE:
            raise SystemExit(f"error: {key!r} is not a key of the search space ({', '.join(SPACE)})")
        trial[key] = int(value) if key.endswith("instances") else float(value)
    return trial


def write(rows, path):
    keys = []
    for row in rows:
        keys += [key for key in row if key not in keys]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        stream.write("# generated by python -m vanquad.loop_search; do not edit\n")
        writer = csv.DictWriter(stream, fieldnames=keys)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.4g}" if isinstance(value, float) else value for key, value in row.items()})


if __name__ == "__main__":
    sys.exit(main())
