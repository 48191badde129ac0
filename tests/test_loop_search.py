"""Loop search: judging, figure reading and a one-trial run"""

import csv

import pytest

from vanquad import loop_search
from vanquad.loop_search import CORNERS, SCALED_CORNERS, SCALES, SearchError

LOG = "\n".join(["if_cm_error_mv = -1.5", "bias_v = 0.31", "dc_gain_db = 45.0", "unity_gain_mhz = 40.0",
                 "phase_margin_deg = 55.0"])


def listing(rooms):
    """A 'show' listing of loop devices, each with 10 uA and 200 uS, so that 2 ID / gm is 100 mV, and its Vds."""
    names = [f"n.xloop.xsp.xa_{index}.nsg1" for index in range(1, len(rooms) + 1)]
    return "\n".join([
        " PSP103VA: A simulator independent device loaded with OSDI",
        "     device " + " ".join(names),
        "      model " + " ".join("m" for _ in names),
        "        ids " + " ".join("1e-05" for _ in names),
        "         gm " + " ".join("0.0002" for _ in names),
        "        vds " + " ".join(f"{0.1 + room / 1e3:.6f}" for room in rooms),
        "        vgs " + " ".join("0.4" for _ in names),
    ]) + "\n"


def good_row(samples=6):
    row = {"failed_runs": 0}
    for corner in CORNERS:
        row.update({f"cm_{corner}": 5.0, f"pm_{corner}": 60.0, f"headroom_{corner}": 80.0,
                    f"unity_{corner}": 40.0, f"sigma_{corner}": 1.5, f"least_pm_samples_{corner}": 58.0})
    for corner in SCALED_CORNERS:
        for scale in SCALES:
            row.update({f"cm_{corner}_x{scale}": 6.0, f"pm_{corner}_x{scale}": 55.0})
    return row


# Limits, each just met and just missed

@pytest.mark.parametrize("key, met, missed", [
    ("cm_tt", 19.99, 20.01), ("cm_ss_cold", -19.99, -20.01), ("pm_ff_hot", 45.01, 44.99),
    ("headroom_ss_cold", 50.01, 49.99), ("unity_ff_hot", 25.01, 24.99), ("sigma_tt", 2.99, 3.01),
    ("least_pm_samples_ss_cold", 45.01, 44.99), ("cm_ff_hot_x0.9", 19.99, 20.01), ("pm_ss_cold_x1.1", 45.01, 44.99),
])
def test_each_limit_just_met_and_just_missed(key, met, missed):
    row = good_row()
    row[key] = met
    assert loop_search.verdict(row, 6)[0]
    row[key] = missed
    passes, score = loop_search.verdict(row, 6)
    print(f"{key} at {missed}: passes {passes}, score {score:.4f}")
    assert not passes and score < 0


def test_missing_run_counts_as_failed():
    figures = {"if_cm_error_mv": 0.0, "phase_margin_deg": 60.0, "dc_gain_db": 40.0, "unity_gain_mhz": 40.0,
               "loop_headroom_mv": 80.0, "loop_headroom_at": "x"}
    results = {key: dict(figures) for key in loop_search.expected(2)[1:]}
    assert loop_search.judge({}, results, 2)["failed_runs"] == 1


def test_failed_run_fails_the_trial():
    row = good_row()
    row["failed_runs"] = 1
    assert loop_search.verdict(row, 6) == (False, float("-inf"))


# Worst picks in either order

@pytest.mark.parametrize("rooms, least", [([30.0, 80.0], 30.0), ([80.0, 30.0], 30.0)])
def test_headroom_takes_the_least_in_either_order(rooms, least):
    room, device = loop_search.headroom(listing(rooms))
    print(f"rooms {rooms}: least {room:.2f} mV at {device}")
    assert room == pytest.approx(least, abs=1e-6)
    assert device.endswith(f"xa_{rooms.index(least) + 1}.nsg1")


@pytest.mark.parametrize("errors, worst", [([1.0, -4.0, 2.0], -4.0), ([-4.0, 2.0, 1.0], -4.0), ([3.0, -1.0], 3.0)])
def test_worst_common_mode_in_either_order(errors, worst):
    results = {}
    for corner in CORNERS:
        results[(corner, 0, 1.0)] = {"if_cm_error_mv": 0.0, "phase_margin_deg": 60.0, "dc_gain_db": 40.0,
                                     "unity_gain_mhz": 40.0, "loop_headroom_mv": 80.0, "loop_headroom_at": "x"}
        for scale in SCALES:
            results[(corner, 0, scale)] = dict(results[(corner, 0, 1.0)])
        for sample, error in enumerate(errors, start=1):
            results[(corner, sample, 1.0)] = {"if_cm_error_mv": error, "phase_margin_deg": 50.0 + sample}
    row = loop_search.judge({}, results, len(errors))
    assert row["failed_runs"] == 0
    print(f"errors {errors}: worst {row['worst_cm_tt']}, least sample margin {row['least_pm_samples_tt']}")
    assert row["worst_cm_tt"] == worst
    assert row["least_pm_samples_tt"] == 51.0


# Reading a run

def test_figures_read(tmp_path):
    path = tmp_path / "loop_devices.txt"
    path.write_text(listing([70.0]))
    values = loop_search.figures(LOG, path)
    assert values["if_cm_error_mv"] == -1.5 and values["loop_headroom_mv"] == pytest.approx(70.0)


@pytest.mark.parametrize("log, code, message", [
    (LOG.replace("phase_margin_deg = 55.0", ""), 0, "printed no phase_margin_deg"),
    (LOG.replace("-1.5", "nan?"), 0, "is not a number"),
    (LOG + "\nError: the operating point could not be simulated", 0, "run failed"),
    (LOG, 1, "run failed"),
])
def test_figures_refuse_a_bad_run(tmp_path, log, code, message):
    path = tmp_path / "loop_devices.txt"
    path.write_text(listing([70.0]))
    with pytest.raises(SearchError, match=message):
        loop_search.figures(log, path, code)


def test_figures_refuse_a_missing_or_garbled_listing(tmp_path):
    with pytest.raises(SearchError, match="missing"):
        loop_search.figures(LOG, tmp_path / "absent.txt")
    path = tmp_path / "loop_devices.txt"
    path.write_text(listing([70.0]).replace("0.0002", "0.0002 0.0003"))
    with pytest.raises(SearchError, match="cannot be read"):
        loop_search.figures(LOG, path)


# Trials

def test_draw_is_fixed_by_its_seed_and_starts_with_the_design():
    first, second = loop_search.draw(5, 7), loop_search.draw(5, 7)
    assert first == second and len(first) == 5
    assert first[0] == loop_search.landed()
    assert loop_search.draw(5, 8)[1:] != first[1:]


def test_parse_trial_refuses_an_unknown_key():
    with pytest.raises(SystemExit):
        loop_search.parse_trial("sense_width=4")


def test_one_trial_runs_and_writes_its_row(tmp_path):
    out = tmp_path / "search.csv"
    assert loop_search.main(["--trials", "1", "--samples", "0", "--jobs", "2", "--work", str(tmp_path / "work"),
                             "--out", str(out)]) == 0
    lines = out.read_text().splitlines()
    assert lines[0].startswith("# generated by python -m vanquad.loop_search")
    row = next(csv.DictReader(lines[1:]))
    print(f"landed loop: {row['passes']}, score {row['score']}, headroom at tt {row['headroom_tt']} mV")
    assert row["failed_runs"] == "0" and row["passes"] == "True"
