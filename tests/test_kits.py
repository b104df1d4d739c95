# ------------------------------------------------------------------------------------------------
# tests/test_kits.py
# Kit facts and unknown kits
# ------------------------------------------------------------------------------------------------
import pytest

from prism_tile.kits import KitError, kit


def test_unknown_kit_names_the_known_kits():
    with pytest.raises(KitError, match=r"unknown kit 'nokit': known kits are ihp-sg13g2, sky130"):
        kit("nokit")


def test_sky130_kit_facts():
    k = kit("sky130")
    assert (k.name, k.vdd, k.nfet, k.pfet) == ("sky130", 1.8, "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
    assert k.rules.mos_l_min == 0.15 and k.rules.rule("mos_l_min") == "poly.1a"
    assert k.layers["dnwell"] == (64, 18) and k.name_of("m1") == "met1"


def test_every_sky130_rule_value_is_named():
    import dataclasses

    k = kit("sky130")
    skip = {"grid", "finger_w_fine", "finger_w_step", "cont_space_array", "via_space_array", "mn_space_wide",
            "nbl_to_pactiv", "nbl_to_nactiv", "nwell_space_diff", "iso_well_space", "names"}
    unnamed = [f.name for f in dataclasses.fields(k.rules) if f.name not in skip and f.name not in k.rules.names]
    assert unnamed == []


def test_roles_are_the_same_on_both_kits():
    # one drawing serves both kits: every role SG13G2 draws with, SKY130 has too
    a, b = kit("ihp-sg13g2"), kit("sky130")
    only = {"tm1", "tm1.pin", "tm1.text", "topvia1", "capvia", "substrate", "text"}
    assert sorted(set(a.layers) - set(b.layers) - only) == []


def test_sg13g2_kit_facts():
    k = kit("ihp-sg13g2")
    assert (k.name, k.vdd, k.nfet) == ("ihp-sg13g2", 1.2, "sg13_lv_nmos")
    assert k.rules.mos_l_min == 0.13


def test_snap_check():
    k = kit("ihp-sg13g2")
    assert k.snap_check("x", 0.135) == pytest.approx(0.135)
    with pytest.raises(KitError, match=r"ihp-sg13g2: x = 0.1351 um is off the 0.005 um grid"):
        k.snap_check("x", 0.1351)
