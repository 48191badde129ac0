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
