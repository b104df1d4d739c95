# ------------------------------------------------------------------------------------------------
# tests/test_kits.py
# Kit facts and unknown kits
# ------------------------------------------------------------------------------------------------
import pytest

from prism_tile.kits import KitError, kit


def test_unknown_kit_names_the_known_kits():
    with pytest.raises(KitError, match=r"unknown kit 'nokit': known kits are ihp-sg13g2, sky130"):
        kit("nokit")


def test_sky130_is_not_drawn_yet():
    with pytest.raises(KitError, match="sky130.*not drawn yet"):
        kit("sky130")


def test_sg13g2_kit_facts():
    k = kit("ihp-sg13g2")
    assert (k.name, k.vdd, k.nfet) == ("ihp-sg13g2", 1.2, "sg13_lv_nmos")
    assert k.rules.mos_l_min == 0.13


def test_snap_check():
    k = kit("ihp-sg13g2")
    assert k.snap_check("x", 0.135) == pytest.approx(0.135)
    with pytest.raises(KitError, match=r"ihp-sg13g2: x = 0.1351 um is off the 0.005 um grid"):
        k.snap_check("x", 0.1351)
