"""Sizes the kit can't draw are errors that name kit, device and size; nothing is rounded."""
import klayout.db as db
import pytest

from prism_tile.draw.mos import check_size, mos
from prism_tile.kits import KitError, kit

K = kit("ihp-sg13g2")


def test_minimum_length_draws():
    ly = db.Layout()
    cell = ly.create_cell("t")
    m = mos(cell, K, "n", 2.0, 0.13, 2, db.DPoint(0, 0))
    assert m.activ.height() == pytest.approx(1.0)


def test_length_just_below_minimum():
    with pytest.raises(KitError, match=r"ihp-sg13g2: sg13_lv_nmos l = 0.125 um is below the minimum 0.13 um"):
        check_size(K, "sg13_lv_nmos", 2.0, 0.125, 2)


def test_length_off_grid():
    with pytest.raises(KitError, match=r"sg13_lv_nmos l = 0.132 um is off the 0.005 um grid"):
        check_size(K, "sg13_lv_nmos", 2.0, 0.132, 2)


def test_finger_under_03um_not_multiple_of_10nm():
    # 0.51 um in 2 fingers: 0.255 um a finger, on the 5 nm grid but no multiple of 10 nm
    with pytest.raises(KitError, match=r"sg13_lv_nmos finger width 0.255 um is under 0.3 um and no multiple of 10 nm"):
        check_size(K, "sg13_lv_nmos", 0.51, 0.13, 2)


def test_finger_under_03um_multiple_of_10nm_is_fine():
    check_size(K, "sg13_lv_nmos", 0.52, 0.13, 2)


def test_finger_off_grid():
    # 20.02 um in 8 fingers: 2.5025 um a finger, off the 5 nm grid
    with pytest.raises(KitError, match=r"sg13_lv_nmos finger width \(w/ng\) = 2.5025 um is off the 0.005 um grid"):
        check_size(K, "sg13_lv_nmos", 20.02, 0.13, 8)


def test_finger_below_minimum_width():
    with pytest.raises(KitError, match=r"finger width 0.145 um is below the minimum 0.15 um"):
        check_size(K, "sg13_lv_nmos", 0.29, 0.13, 2)


def test_odd_finger_count():
    with pytest.raises(KitError, match=r"ng = 3"):
        check_size(K, "sg13_lv_nmos", 3.0, 0.13, 3)


def test_unknown_flavour():
    ly = db.Layout()
    with pytest.raises(KitError, match="flavour 'x'"):
        mos(ly.create_cell("t"), K, "x", 2.0, 0.13, 2, db.DPoint(0, 0))
