"""I/Q phase spread split on fixed samples"""

import math

import pytest

from vanquad import phase_split
from vanquad.phase_split import SplitError


def log(phase_error_deg, cm_i, cm_q, drop=None):
    """A log of one iq sample whose Q phase lags I by 90 degrees plus the given error."""
    figures = {"i_amplitude": 0.01, "i_phase_deg": 10.0, "q_amplitude": 0.01,
               "q_phase_deg": 10.0 - 90.0 - phase_error_deg, "i_cm_error_mv": cm_i, "q_cm_error_mv": cm_q}
    return "\n".join(f"{name} = {value:.6f}" for name, value in figures.items() if name != drop) + "\n"


def write_samples(folder, corner, rows):
    for number, row in enumerate(rows, start=1):
        path = folder / f"{corner}_sample_{number}" / "run.log"
        path.parent.mkdir(parents=True)
        path.write_text(log(*row))


def test_signed_error_and_modes_read():
    error, cm_i, cm_q = phase_split.read_sample(log(0.75, 1.5, -2.0))
    assert error == pytest.approx(0.75) and (cm_i, cm_q) == (1.5, -2.0)


def test_split_recovers_a_known_slope(tmp_path):
    differences = [-3.0, -1.0, 0.0, 1.0, 2.0, 4.0]
    rows = [(0.2 - 0.1 * difference, difference / 2, -difference / 2) for difference in differences]
    write_samples(tmp_path, "tt", rows)
    found = phase_split.split(phase_split.corner_samples(tmp_path, "tt"))
    print(f"split of a known line: {found}")
    assert found["slope_deg_per_mv"] == pytest.approx(-0.1)
    assert found["rest_sigma_deg"] == pytest.approx(0.0, abs=1e-9)
    assert found["loop_sigma_deg"] == pytest.approx(found["sigma_deg"])


@pytest.mark.parametrize("noise", [(0.05, -0.05, 0.05, -0.05, 0.05, -0.05), (-0.05, 0.05, -0.05, 0.05, -0.05, 0.05)])
def test_rest_holds_what_the_common_mode_does_not_explain(tmp_path, noise):
    differences = [-3.0, -1.0, 0.0, 1.0, 2.0, 4.0]
    rows = [(0.1 * difference + extra, difference, 0.0) for difference, extra in zip(differences, noise)]
    write_samples(tmp_path, "ff_hot", rows)
    found = phase_split.split(phase_split.corner_samples(tmp_path, "ff_hot"))
    print(f"noise {noise[0]:+.2f} first: slope {found['slope_deg_per_mv']:.4f}, rest {found['rest_sigma_deg']:.4f} deg")
    assert 0.03 < found["rest_sigma_deg"] < 0.07
    assert math.hypot(found["loop_sigma_deg"], found["rest_sigma_deg"]) == pytest.approx(found["sigma_deg"], rel=0.2)


def test_samples_are_read_in_number_order(tmp_path):
    rows = [(float(number), 0.0, float(number)) for number in range(1, 12)]
    write_samples(tmp_path, "tt", rows)
    assert [sample[0] for sample in phase_split.corner_samples(tmp_path, "tt")] == pytest.approx([float(n) for n in range(1, 12)])


def test_missing_figure_fails(tmp_path):
    path = tmp_path / "tt_sample_1" / "run.log"
    path.parent.mkdir()
    path.write_text(log(0.5, 1.0, 1.0, drop="q_cm_error_mv"))
    with pytest.raises(SplitError, match="q_cm_error_mv"):
        phase_split.corner_samples(tmp_path, "tt")


def test_garbled_figure_fails():
    with pytest.raises(SplitError):
        phase_split.read_sample(log(0.5, 1.0, 1.0).replace("i_cm_error_mv = 1.000000", "i_cm_error_mv = 1.0.0"))


def test_missing_corner_and_too_few_samples_fail(tmp_path):
    with pytest.raises(SplitError, match="no sample"):
        phase_split.corner_samples(tmp_path, "ss_cold")
    write_samples(tmp_path, "tt", [(0.1, 1.0, 0.0), (0.2, 2.0, 0.0)])
    with pytest.raises(SplitError, match="at least three"):
        phase_split.split(phase_split.corner_samples(tmp_path, "tt"))


def test_cell_slope_in_either_order():
    assert phase_split.cell_slope([(80.0, -5.0), (79.0, 5.0)]) == pytest.approx(-0.1)
    assert phase_split.cell_slope([(79.0, 5.0), (80.0, -5.0)]) == pytest.approx(-0.1)
    with pytest.raises(SplitError, match="did not move"):
        phase_split.cell_slope([(80.0, 1.0), (79.0, 1.0)])


def test_rerun_refuses_a_folder_without_a_deck(tmp_path):
    with pytest.raises(SplitError, match="missing"):
        phase_split.rerun(tmp_path, tmp_path / "out", 5.0)
    (tmp_path / "run.sp").write_text("gilbert bench without VREF\n.end\n")
    with pytest.raises(SplitError, match="no '.param vref"):
        phase_split.rerun(tmp_path, tmp_path / "out", 5.0)
