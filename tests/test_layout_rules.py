"""check-layout (prism_tile.checks.layout_rules): guard rings and isolated p-wells.

Cases are drawn at test time (tests/cases/layout_cases.py); xbody_pair is built from its
generator into tmp_path.
"""
import klayout.db as db
import pytest

from cases import layout_cases as lc
from prism_tile.checks import layout_rules
from prism_tile.cli import write_part
from prism_tile.kits import kit
from prism_tile.primitives import xbody_pair
from prism_tile.primitives.xbody_pair import XbodyPairParams

KIT = "ihp-sg13g2"


def run(paths, cell):
    gds, spice = paths
    return layout_rules.check(gds, spice, cell, KIT)


def test_closed_ring_passes(tmp_path):
    v = run(lc.ringed_nfet(str(tmp_path)), "ringed")
    assert v.ok, str(v)


def test_ring_with_one_grid_step_gap_fails(tmp_path):
    v = run(lc.ringed_nfet(str(tmp_path), slit=lc.R.grid), "ringed")
    assert not v.ok and "guard ring missing: M1" in str(v)


@pytest.mark.parametrize("sides", ["b", "btl", "tlr"])
def test_ring_contacted_on_fewer_than_four_sides_fails(tmp_path, sides):
    v = run(lc.ringed_nfet(str(tmp_path), sides=sides), "ringed")
    assert not v.ok and "guard ring missing: M1" in str(v)


def test_body_on_vss_needs_no_isolated_well(tmp_path):
    gds, spice = lc.ringed_nfet(str(tmp_path))
    v = layout_rules.check(gds, spice, "ringed", KIT, substrate="VSS")
    assert v.ok and "isolated p-well" not in str(v)


@pytest.mark.parametrize("guard_ring", [True, False])
def test_pfet_own_tap_ring_is_no_guard_ring(tmp_path, guard_ring):
    v = run(lc.pfet_in_nwell(str(tmp_path), guard_ring), "pwell_ring")
    assert v.ok == guard_ring, str(v)
    assert guard_ring or "guard ring missing: M1" in str(v)


def test_nfet_just_inside_nbulay_passes(tmp_path):
    v = run(lc.isolated_nfet(str(tmp_path), 0.0), "isolated")
    assert v.ok, str(v)


def test_nfet_just_outside_nbulay_fails(tmp_path):
    v = run(lc.isolated_nfet(str(tmp_path), -lc.R.grid), "isolated")
    assert not v.ok
    assert "isolated p-well missing: M1" in str(v) and "not wholly over nBuLay" in str(v)


def test_nfet_over_nbulay_without_nwell_ring_fails(tmp_path):
    v = run(lc.isolated_nfet(str(tmp_path), 0.0, drop=("NWell",)), "isolated")
    assert not v.ok and "not inside a closed NWell ring" in str(v)


@pytest.mark.parametrize("order", [("M1", "M2"), ("M2", "M1")])
@pytest.mark.parametrize("ringed", ["M1", "M2"])
def test_unringed_device_is_named_in_either_order(tmp_path, order, ringed):
    unringed = "M2" if ringed == "M1" else "M1"
    v = run(lc.two_nfets(str(tmp_path), order, ringed), "pair")
    assert not v.ok
    assert f"guard ring missing: {unringed} " in str(v)
    assert f"guard ring missing: {ringed} " not in str(v)


def test_unlabelled_net_cannot_map(tmp_path):
    v = run(lc.isolated_nfet(str(tmp_path), 0.0, labels=("G", None, "D")), "isolated")
    assert not v.ok and "cannot map device M1" in str(v)


def test_no_activ_fails(tmp_path):
    v = run(lc.ringed_nfet(str(tmp_path), drop=("Activ",)), "ringed")
    assert not v.ok and "no Activ (1/0) in ringed" in str(v)


def test_no_gate_fails(tmp_path):
    gds, spice = lc.ringed_nfet(str(tmp_path))
    ly = db.Layout()
    ly.read(gds)
    ly.top_cell().shapes(lc.K.layer(ly, "GatPoly")).transform(db.DTrans(0.0, 5.0))  # poly off the Activ
    ly.write(gds)
    v = layout_rules.check(gds, spice, "ringed", KIT)
    assert not v.ok and "no gate (GatPoly & Activ) in ringed" in str(v)


def test_no_gatpoly_fails(tmp_path):
    v = run(lc.ringed_nfet(str(tmp_path), drop=("GatPoly",)), "ringed")
    assert not v.ok and "no GatPoly (5/0) in ringed" in str(v)


# --- the built xbody_pair ----------------------------------------------------------------------


def built(tmp_path, params=XbodyPairParams(), drop=()):
    k = kit(KIT)
    part = xbody_pair.build(params, k)
    for name in drop:
        part.layout.clear_layer(k.layer(part.layout, name))
    spice, gds = write_part(part, str(tmp_path))
    return gds, spice


def test_xbody_pair_passes(tmp_path, capsys):
    built(tmp_path)
    assert layout_rules.main(["xbody_pair", "--build", str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "check-layout xbody_pair: PASS"


def test_xbody_pair_without_ring_fails(tmp_path, capsys):
    built(tmp_path, XbodyPairParams(ring=False))
    assert layout_rules.main(["xbody_pair", "--build", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "guard ring missing: M1" in out and "guard ring missing: M2" in out
    assert out.splitlines()[-1].startswith("check-layout xbody_pair: FAIL (")


def test_xbody_pair_without_nbulay_fails(tmp_path):
    v = run(built(tmp_path, drop=("nBuLay",)), "xbody_pair")
    assert not v.ok
    assert "isolated p-well missing: M1" in str(v) and "isolated p-well missing: M2" in str(v)


# --- inputs the check cannot read --------------------------------------------------------------


def test_missing_gds_fails(tmp_path):
    _, spice = lc.ringed_nfet(str(tmp_path))
    v = layout_rules.check(str(tmp_path / "none.gds"), spice, "ringed", KIT)
    assert not v.ok and "no layout file" in str(v)


def test_garbled_gds_fails(tmp_path):
    gds, spice = lc.ringed_nfet(str(tmp_path))
    with open(gds, "wb") as f:
        f.write(b"\x00\x06\x00\x02garbage, not GDSII" * 4)
    v = layout_rules.check(gds, spice, "ringed", KIT)
    assert not v.ok and "cannot read" in str(v)


def test_missing_netlist_fails(tmp_path):
    gds, _ = lc.ringed_nfet(str(tmp_path))
    v = layout_rules.check(gds, str(tmp_path / "none.spice"), "ringed", KIT)
    assert not v.ok and "no netlist file" in str(v)


def test_garbled_netlist_fails(tmp_path):
    gds, spice = lc.ringed_nfet(str(tmp_path))
    text = open(spice).read().replace("* No parameters", "* No parameters\nM9 D G S VSS nmos (")
    with open(spice, "w") as f:
        f.write(text)
    v = layout_rules.check(gds, spice, "ringed", KIT)
    assert not v.ok and "cannot parse" in str(v) and "line 4" in str(v)


def test_netlist_without_the_cell_fails(tmp_path):
    gds, spice = lc.ringed_nfet(str(tmp_path))
    text = open(spice).read().replace(".SUBCKT ringed", ".SUBCKT other")
    with open(spice, "w") as f:
        f.write(text)
    v = layout_rules.check(gds, spice, "ringed", KIT)
    assert not v.ok and "has no .SUBCKT ringed" in str(v)


def test_missing_cell_fails(tmp_path):
    gds, spice = lc.ringed_nfet(str(tmp_path))
    v = layout_rules.check(gds, spice, "no_such_cell", KIT)
    assert not v.ok and "has no cell no_such_cell" in str(v)


def test_unknown_kit_fails(tmp_path):
    gds, spice = lc.ringed_nfet(str(tmp_path))
    v = layout_rules.check(gds, spice, "ringed", "nokit")
    assert not v.ok and "unknown kit 'nokit'" in str(v)
