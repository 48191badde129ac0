"""Design file reader"""

import pytest

from vanquad import design
from vanquad.kit import KitError
from vanquad.primitives import DesignError
from vanquad.primitives.diff_pair import DiffPair
from vanquad.primitives.switching_quad import SwitchingQuad

PAIR = {"model": "sg13_lv_nmos", "w": 48.0, "l": 0.13, "instances": 4, "fingers": 4}


def write(tmp_path, text):
    path = tmp_path / "design.toml"
    path.write_text(text)
    return path


def test_missing_file(tmp_path):
    with pytest.raises(DesignError, match="design file not found"):
        design.load(tmp_path / "absent.toml")


def test_garbled_file(tmp_path):
    path = write(tmp_path, 'kit = "ihp-sg13g2"\n[cell.diff_pair\nkind = "diff_pair"\n')
    with pytest.raises(DesignError, match="not valid TOML"):
        design.load(path)


def test_no_cells(tmp_path):
    with pytest.raises(DesignError, match="no \\[cell.NAME\\] tables"):
        design.load(write(tmp_path, 'kit = "ihp-sg13g2"\n'))


def test_wrong_kit(tmp_path):
    with pytest.raises(KitError, match="nokit"):
        design.load(write(tmp_path, 'kit = "nokit"\n[cell.a]\nkind = "diff_pair"\n'))


def test_missing_kit(tmp_path):
    with pytest.raises(DesignError, match="kit is missing"):
        design.load(write(tmp_path, '[cell.a]\nkind = "diff_pair"\n'))


def test_unknown_kind(tmp_path):
    with pytest.raises(DesignError, match="kind 'mirror' is not one of"):
        design.load(write(tmp_path, 'kit = "ihp-sg13g2"\n[cell.a]\nkind = "mirror"\n'))


def test_missing_parameter():
    params = dict(PAIR)
    del params["fingers"]
    with pytest.raises(DesignError, match="fingers is missing"):
        DiffPair("pair", params)


def test_unknown_parameter():
    with pytest.raises(DesignError, match="width is not a parameter"):
        DiffPair("pair", dict(PAIR, width=3.0))


def test_wrong_type():
    with pytest.raises(DesignError, match="instances must be int"):
        DiffPair("pair", dict(PAIR, instances="4"))


def test_integer_length_accepted():
    assert DiffPair("pair", dict(PAIR, w=48)).params["w"] == 48.0


def test_unknown_model():
    with pytest.raises(DesignError, match="model must be one of"):
        DiffPair("pair", dict(PAIR, model="sg13_hv_nmos"))


@pytest.mark.parametrize("instances", [2, 3, 5])
def test_pair_instance_count(instances):
    with pytest.raises(DesignError, match="instances must be an even count of at least 4"):
        DiffPair("pair", dict(PAIR, instances=instances, w=3.0 * instances * 4))


def test_quad_instance_count():
    SwitchingQuad("quad", dict(PAIR, instances=2, w=12.0, fingers=2))
    with pytest.raises(DesignError, match="at least 2"):
        SwitchingQuad("quad", dict(PAIR, instances=1, w=6.0, fingers=2))


def test_length_limit():
    DiffPair("pair", dict(PAIR, l=0.13))
    with pytest.raises(DesignError, match="l is 0.125, below 0.13"):
        DiffPair("pair", dict(PAIR, l=0.125))


def test_length_off_grid():
    with pytest.raises(DesignError, match="off the 0.005 um grid"):
        DiffPair("pair", dict(PAIR, l=0.133))


def test_narrowest_finger():
    assert DiffPair("pair", dict(PAIR, w=0.6, fingers=1)).finger_width == 0.15
    with pytest.raises(DesignError, match="below 0.15 um"):
        DiffPair("pair", dict(PAIR, w=0.56, fingers=1))


def test_finger_under_300_nm_in_10_nm_steps():
    assert DiffPair("pair", dict(PAIR, w=1.0, fingers=1)).finger_width == 0.25
    with pytest.raises(DesignError, match="multiple of 10 nm"):
        DiffPair("pair", dict(PAIR, w=1.02, fingers=1))


def test_finger_over_300_nm_on_grid():
    assert DiffPair("pair", dict(PAIR, w=1.22, fingers=1)).finger_width == 0.305
    with pytest.raises(DesignError, match="off the 0.005 um grid"):
        DiffPair("pair", dict(PAIR, w=1.226, fingers=1))


def test_dummies_at_least_one():
    with pytest.raises(DesignError, match="dummies must be at least 1"):
        DiffPair("pair", dict(PAIR, dummies=0))


def test_design_files_load(primitives):
    assert {"diff_pair", "switching_quad"} <= set(primitives)
    assert primitives["diff_pair"].params["w"] == 48.0


def test_fingers_at_least_one():
    with pytest.raises(DesignError, match="fingers must be at least 1"):
        DiffPair("pair", dict(PAIR, fingers=0))


def test_ring_size_limit():
    from vanquad.primitives.guard_ring import GuardRing

    GuardRing("ring", {"tie": "ptap", "width": 1.0, "height": 1.0})
    with pytest.raises(DesignError, match="width is 0.995, below 1.0"):
        GuardRing("ring", {"tie": "ptap", "width": 0.995, "height": 1.0})


LOOP = '''
[cell.pair]
kind = "diff_pair"
model = "sg13_lv_nmos"
w = 8.0
l = 0.5
instances = 4
fingers = 1

[cell.loop]
kind = "bleeder_loop"
cap_w = 10.0
cap_l = 10.0
sense = "pair"
load = {w = 8.0, l = 0.5, instances = 4, fingers = 1}
tail = {w = 4.0, l = 1.0, instances = 4, fingers = 1}
sink = {w = 16.0, l = 1.0, instances = 4, fingers = 1}
steer = {w = 32.0, l = 1.0, instances = 4, fingers = 1}
replica = {w = 1.0, l = 0.13, instances = 4, fingers = 1}
zero = {w = 2.0, units = 1, resistance = 1000.0}
'''


def test_block_role_may_name_another_cell(tmp_path):
    cells = design.load(write(tmp_path, 'kit = "ihp-sg13g2"\n' + LOOP))
    sense = cells["loop"].children["sense"]
    print(f"loop sense taken from pair: {sense.params}")
    assert sense.params["w"] == 8.0 and sense.params["l"] == 0.5
    assert sense.name == "loop_sense"


@pytest.mark.parametrize("change, message", [
    (('sense = "pair"', 'sense = "absent"'), "sense names 'absent', which is no cell of the file"),
    (('kind = "diff_pair"', 'kind = "switching_quad"'), "sense names 'pair', a switching_quad, but the role needs a diff_pair"),
])
def test_block_role_reference_must_fit(tmp_path, change, message):
    with pytest.raises(DesignError, match=message.replace("(", "\\(")):
        design.load(write(tmp_path, 'kit = "ihp-sg13g2"\n' + LOOP.replace(*change)))
