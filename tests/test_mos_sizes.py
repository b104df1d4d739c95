# ------------------------------------------------------------------------------------------------
# tests/test_mos_sizes.py
# Sizes the kit can't draw are refused by name
# ------------------------------------------------------------------------------------------------
import klayout.db as db
import pytest

from prism_tile.draw.mos import check_size, mos
from prism_tile.kits import KitError, SizeError, kit

K = kit("ihp-sg13g2")


def test_minimum_length_draws():
    ly = db.Layout()
    cell = ly.create_cell("t")
    m = mos(cell, K, "n", 2.0, 0.13, 2, db.DPoint(0, 0))
    assert m.activ.height() == pytest.approx(1.0)


def test_length_just_below_minimum():
    with pytest.raises(SizeError, match=r"ihp-sg13g2: sg13_lv_nmos: l = 0.125 um is below the minimum 0.13 um \(Gat.a\)"):
        check_size(K, "sg13_lv_nmos", 2.0, 0.125, 2)


def test_length_off_grid():
    with pytest.raises(SizeError, match=r"sg13_lv_nmos l = 0.132 um is off the 0.005 um grid"):
        check_size(K, "sg13_lv_nmos", 2.0, 0.132, 2)


def test_finger_under_03um_not_multiple_of_10nm():
    # 0.51 um in 2 fingers: 0.255 um a finger, on the 5 nm grid but no multiple of 10 nm
    with pytest.raises(SizeError, match=r"finger width w/ng = 0.255 um is under 0.3 um and no multiple of 10 nm"):
        check_size(K, "sg13_lv_nmos", 0.51, 0.13, 2)


def test_finger_under_03um_multiple_of_10nm_is_fine():
    check_size(K, "sg13_lv_nmos", 0.52, 0.13, 2)


def test_finger_off_grid():
    # 20.02 um in 8 fingers: 2.5025 um a finger, off the 5 nm grid
    with pytest.raises(SizeError, match=r"sg13_lv_nmos finger width w/ng = 2.5025 um is off the 0.005 um grid"):
        check_size(K, "sg13_lv_nmos", 20.02, 0.13, 8)


def test_finger_below_minimum_width():
    with pytest.raises(SizeError, match=r"finger width w/ng = 0.145 um is below the minimum 0.15 um"):
        check_size(K, "sg13_lv_nmos", 0.29, 0.13, 2)


def test_odd_finger_count():
    with pytest.raises(SizeError, match=r"ng = 3: the source straps need an even finger count"):
        check_size(K, "sg13_lv_nmos", 3.0, 0.13, 3)


def test_error_names_the_primitive_and_its_parameter():
    with pytest.raises(SizeError, match=r"reuse_stack \(sg13_lv_nmos\): ngbn = 3"):
        check_size(K, "sg13_lv_nmos", 3.0, 0.13, 3, names=("wbn", "lbn", "ngbn"), owner="reuse_stack")


@pytest.mark.parametrize("w, ng", [(0.3, 2), (0.6, 2), (1.0, 4)])
def test_narrow_fingers_hold_the_drain_strip_area(w, ng):
    # M1.d: each drain strip alone holds 0.09 um2 of Metal1
    ly = db.Layout()
    ly.dbu = 0.001
    cell = ly.create_cell("t")
    dev = mos(cell, K, "n", w, 0.13, ng, db.DPoint(0, 0))
    metal = db.Region(cell.begin_shapes_rec(K.layer(ly, "m1"))).merged()
    drains = metal.interacting(db.Region(cell.begin_shapes_rec(K.layer(ly, "via1")))) - metal.interacting(db.Region(dev.s.to_itype(ly.dbu)))
    assert drains.count() == ng // 2
    for strip in drains.each():
        assert strip.area() * ly.dbu ** 2 >= K.rules.m1_area - 1e-9


def test_unknown_flavour():
    ly = db.Layout()
    with pytest.raises(KitError, match="flavour 'x'"):
        mos(ly.create_cell("t"), K, "x", 2.0, 0.13, 2, db.DPoint(0, 0))
