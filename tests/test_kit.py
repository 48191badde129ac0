"""Kit loader"""

import pytest

from vanquad import kit


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.pdk_root()


def test_pdk_root_without_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="does not point at an installed ihp-sg13g2"):
        kit.pdk_root()


def test_wrong_kit_name():
    with pytest.raises(kit.KitError, match="kit 'nokit' is not supported"):
        kit.pdk_root("nokit")


def test_wrong_kit_name_before_loading():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.new_layout("nokit")


def test_library_loads():
    library = kit.library()
    names = library.layout().pcell_names()
    for name in ("nmos", "pmos", "rppd", "cmim"):
        assert name in names


def test_grid():
    assert kit.um(0.135) == 135
    with pytest.raises(ValueError, match="off the 0.005 um grid"):
        kit.um(0.1337)
    with pytest.raises(ValueError, match="off the 0.005 um grid"):
        kit.um(0.132)


def test_rppd_length_and_value():
    # 715 ohm of body at 2.006 um over 260 ohm per square is 5.5165 um, which rounds to the grid
    length = kit.rppd_length(750.0, 2.0)
    value = kit.rppd_value(2.0, length)
    print(f"rppd: 750 ohm at 2 um wide is {length} um long, {value:.2f} ohm as drawn")
    assert length == 5.515
    assert abs(value - 750.0) < 0.5

    # The two ends alone make 140 ohm at 0.5 um wide
    assert kit.rppd_length(140.0, 0.5) == 0.0


def test_cap_side_and_value():
    side = kit.cap_side(500.0)
    value = kit.cap_value(side, side)
    print(f"cap_cmim: 500 fF is {side} um square, {value:.2f} fF as drawn")
    assert side == 18.205
    assert abs(value - 500.0) < 0.1
    assert kit.cap_value(10.0, 20.0) == 1.5 * 200 + 0.04 * 60
    assert kit.cap_value(20.0, 10.0) == kit.cap_value(10.0, 20.0)


def test_cap_maximum_follows_mim_area_rule():
    assert kit.CAP_MAXIMUM == 75.0
    assert kit.CAP_MAXIMUM ** 2 == kit.RULES["cmim_most_area"]
