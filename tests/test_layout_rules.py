# ------------------------------------------------------------------------------------------------
# test_layout_rules.py
# check-layout: guard rings, isolated p-wells, gate accounts
# ------------------------------------------------------------------------------------------------
import klayout.db as db
import pytest

from cases import layout_cases as lc
from prism_tile import cli
from prism_tile.checks import layout_rules
from prism_tile.checks.layout_rules import InputError
from prism_tile.cli import write_part
from prism_tile.kits import KitError, kit
from prism_tile.primitives import xbody_pair
from prism_tile.primitives.xbody_pair import XbodyPairParams

KIT = "ihp-sg13g2"


def run(paths, cell):
    gds, spice = paths
    return layout_rules.check(gds, spice, cell, KIT)


def ring_findings(v) -> list[str]:
    return [f for f in v.findings if f.startswith("guard ring missing")]


def found(v, device: str) -> str:
    (line,) = [f for f in v.found if f.startswith(device + " ")]
    return line


def edit(path: str, old: str, new: str):
    text = open(path).read()
    assert old in text
    with open(path, "w") as f:
        f.write(text.replace(old, new))


# --- guard rings -------------------------------------------------------------------------------


def test_closed_ring_passes(tmp_path):
    v = run(lc.ringed_nfet(str(tmp_path)), "ringed")
    assert v.ok, str(v)
    assert found(v, "M1") == "M1 (sg13_lv_nmos, body VSS): 1 gate finger(s), guard ring yes"


def test_ring_with_one_grid_step_gap_fails(tmp_path):
    v = run(lc.ringed_nfet(str(tmp_path), slit=lc.R.grid), "ringed")
    assert not v.ok and "guard ring missing: M1 (1 gate) in " in str(v)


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


@pytest.mark.parametrize("order", [("M1", "M2"), ("M2", "M1")])
@pytest.mark.parametrize("ringed", ["M1", "M2"])
def test_unringed_device_is_named_in_either_order(tmp_path, order, ringed):
    unringed = "M2" if ringed == "M1" else "M1"
    v = run(lc.two_nfets(str(tmp_path), order, ringed), "pair")
    assert not v.ok
    assert ring_findings(v) == [f for f in v.findings if f.startswith(f"guard ring missing: {unringed} (1 gate) in ")]
    assert len(ring_findings(v)) == 1
    assert "guard ring no" in found(v, unringed) and "guard ring yes" in found(v, ringed)


# --- one finding for one missing ring ----------------------------------------------------------


@pytest.mark.parametrize("order", [("M1", "M2"), ("M2", "M1")])
def test_two_devices_in_one_missing_ring_give_one_finding(tmp_path, order):
    v = run(lc.two_nfets(str(tmp_path), order, None), "pair")
    assert not v.ok and len(v.findings) == 1, str(v)
    assert v.findings[0].startswith("guard ring missing: M1, M2 (2 gates) in ")


@pytest.mark.parametrize("order", [("M1", "M2"), ("M2", "M1")])
def test_two_devices_far_apart_give_two_findings(tmp_path, order):
    v = run(lc.two_nfets(str(tmp_path), order, None, pitch=lc.gate_gap_pitch(30.0)), "pair")
    assert not v.ok and len(v.findings) == 2, str(v)
    assert sorted(f.split(" (")[0] for f in v.findings) == ["guard ring missing: M1", "guard ring missing: M2"]


@pytest.mark.parametrize("order", [("M1", "M2"), ("M2", "M1")])
@pytest.mark.parametrize("past, findings", [(0.0, 1), (lc.R.grid, 2)])
def test_gates_at_the_tie_distance_share_a_finding(tmp_path, order, past, findings):
    gap = lc.R.tie_distance + past
    v = run(lc.two_nfets(str(tmp_path), order, None, pitch=lc.gate_gap_pitch(gap)), "pair")
    assert len(ring_findings(v)) == findings == len(v.findings), str(v)


@pytest.mark.parametrize("order", [("M1", "M2"), ("M2", "M1")])
@pytest.mark.parametrize("past, findings", [(0.0, 1), (lc.R.grid, 2)])
def test_wells_at_the_tie_distance_share_a_finding(tmp_path, order, past, findings):
    v = run(lc.two_pfets(str(tmp_path), order, lc.R.tie_distance + past), "pfets")
    assert len(ring_findings(v)) == findings == len(v.findings), str(v)


# --- devices the check cannot locate -----------------------------------------------------------


@pytest.mark.parametrize("order", [("M1", "M2"), ("M2", "M1")])
@pytest.mark.parametrize("ringed", [("M1", "M2"), ("M1",)])
def test_unlocated_device_is_judged_with_the_rest(tmp_path, order, ringed):
    v = run(lc.located_and_not(str(tmp_path), order, ringed), "mixed")
    assert found(v, "M2") == "M2 (sg13_lv_nmos, body VSS): not located: its gates were judged with the rest"
    assert found(v, "M1") == "M1 (sg13_lv_nmos, body VSS): 1 gate finger(s), guard ring yes"
    assert v.ok == (ringed == ("M1", "M2")), str(v)
    if not v.ok:
        assert v.findings == [v.findings[0]] and v.findings[0].startswith("guard ring missing: 1 gate of no located device in ")


def test_unlabelled_net_cannot_map(tmp_path):
    v = run(lc.isolated_nfet(str(tmp_path), 0.0, labels=("G", None, "D")), "isolated")
    assert not v.ok and "cannot map device M1" in str(v)
    assert found(v, "M1").endswith(": not located: its gates were judged with the rest")


# --- gates the schematic does not account for -------------------------------------------------


@pytest.mark.parametrize("labels", [[("G1", "S1", "D1"), ("G9", "S9", "D9")], [("G9", "S9", "D9"), ("G1", "S1", "D1")]])
def test_extra_finger_with_no_device_fails(tmp_path, labels):
    v = run(lc.fingers_in_ring(str(tmp_path), labels, [("M1", "D1", "G1", "S1", "VSS")]), "row")
    assert not v.ok
    assert v.findings == [v.findings[0]]
    assert v.findings[0].startswith("layout gates that no schematic transistor accounts for: 1 nfet gate(s) in ")


def test_gate_with_no_device_counts(tmp_path):
    v = run(lc.ringed_with_stray_gate(str(tmp_path)), "ringed")
    assert not v.ok
    assert v.findings == ["layout gates that no schematic transistor accounts for: 1 nfet gate(s) in (4.61, 0)-(5, 1) um"]


def test_empty_subckt_with_one_finger_fails(tmp_path):
    v = run(lc.fingers_in_ring(str(tmp_path), [("G", "S", "D")], []), "row")
    assert not v.ok and v.found == []
    assert v.findings == ["layout gates that no schematic transistor accounts for: 1 nfet gate(s) in "
                          + v.findings[0].split(" in ")[1]]


def test_empty_subckt_with_xbody_pair_layout_fails(tmp_path):
    gds, spice, _ = built(tmp_path)
    with open(spice, "w") as f:
        f.write(".SUBCKT xbody_pair D1 D2 G1 G2 S1 S2 VDD VSS\n.ENDS\n")
    v = layout_rules.check(gds, spice, "xbody_pair", KIT)
    assert not v.ok and "layout gates that no schematic transistor accounts for: 16 nfet gate(s) in " in str(v)


@pytest.mark.parametrize(
    "counts, ok",
    [
        ("ng='1' m='1'", False),  # one finger more than the schematic's
        ("ng='2' m='1'", True),
        ("ng=2 m=1", True),
        ("ng='1' m='2'", True),
        ("ng='2'", True),
        ("m='2'", True),
        ("ng='3' m='1'", False),  # one finger fewer
    ],
)
def test_located_device_takes_ng_times_m_fingers(tmp_path, counts, ok):
    labels = [("G", "S", "D"), ("G", "S", "D")]
    v = run(lc.fingers_in_ring(str(tmp_path), labels, [("M1", "D", "G", "S", "VSS")], counts), "row")
    assert v.ok == ok, str(v)
    if counts == "ng='1' m='1'":
        assert v.findings[0].startswith("layout gates that no schematic transistor accounts for: 1 nfet gate(s) in ")
    if "ng='3'" in counts:
        assert v.findings == ["schematic transistors the layout holds no gates for: 1 nfet finger(s) of M1"]


def test_no_counts_means_one_finger(tmp_path):
    v = run(lc.fingers_in_ring(str(tmp_path), [("G", "S", "D")], [("M1", "D", "G", "S", "VSS")], ""), "row")
    assert v.ok, str(v)


@pytest.mark.parametrize("counts", ["ng='x' m='1'", "ng='0' m='1'", "ng='2.5' m='1'", "ng='2' m='-1'", "ng=''"])
def test_garbled_count_raises(tmp_path, counts):
    paths = lc.fingers_in_ring(str(tmp_path), [("G", "S", "D")], [("M1", "D", "G", "S", "VSS")], counts)
    with pytest.raises(InputError, match="is no whole number"):
        run(paths, "row")


@pytest.mark.parametrize("counts", ["ng='2\" m='1'", "ng='2 m='1'", "ng='2' m='1' extra"])
def test_garbled_parameters_raise(tmp_path, counts):
    paths = lc.fingers_in_ring(str(tmp_path), [("G", "S", "D")], [("M1", "D", "G", "S", "VSS")], counts)
    with pytest.raises(InputError, match="cannot parse .* line 5: xM1 "):
        run(paths, "row")


def test_unlocated_devices_take_the_pool_by_count(tmp_path):
    # M2 on the inner net A takes the unlabelled finger; a second schematic finger finds none
    gds, spice = lc.located_and_not(str(tmp_path), ("M1", "M2"), ("M1", "M2"))
    edit(spice, "+ D2 G2 A VSS \n+ sg13_lv_nmos\n+ w='1u' l='0.13u' ng='1'", "+ D2 G2 A VSS \n+ sg13_lv_nmos\n+ w='1u' l='0.13u' ng='2'")
    v = layout_rules.check(gds, spice, "mixed", KIT)
    assert v.findings == ["schematic transistors the layout holds no gates for: 1 nfet finger(s) of M2"], str(v)


# --- isolated p-wells --------------------------------------------------------------------------


def test_nfet_just_inside_nbulay_passes(tmp_path):
    v = run(lc.isolated_nfet(str(tmp_path), 0.0), "isolated")
    assert v.ok, str(v)


def test_nfet_just_outside_nbulay_fails(tmp_path):
    v = run(lc.isolated_nfet(str(tmp_path), -lc.R.grid), "isolated")
    assert not v.ok
    assert "isolated p-well missing: M1" in str(v) and "not wholly over nBuLay" in str(v)


def test_nfet_over_nbulay_without_nwell_ring_fails(tmp_path):
    v = run(lc.isolated_nfet(str(tmp_path), 0.0, drop=("nwell",)), "isolated")
    assert not v.ok and "not inside a closed NWell ring" in str(v)


# --- layouts without what the schematic needs --------------------------------------------------


def test_no_activ_fails(tmp_path):
    v = run(lc.ringed_nfet(str(tmp_path), drop=("diff",)), "ringed")
    assert not v.ok and "no Activ (1/0) in ringed" in str(v)


def test_no_gate_fails(tmp_path):
    gds, spice = lc.ringed_nfet(str(tmp_path))
    ly = db.Layout()
    ly.read(gds)
    ly.top_cell().shapes(lc.K.layer(ly, "poly")).transform(db.DTrans(0.0, 5.0))  # poly off the Activ
    ly.write(gds)
    v = layout_rules.check(gds, spice, "ringed", KIT)
    assert not v.ok and "no gate (GatPoly & Activ) in ringed" in str(v)


def test_no_gatpoly_fails(tmp_path):
    v = run(lc.ringed_nfet(str(tmp_path), drop=("poly",)), "ringed")
    assert not v.ok and "no GatPoly (5/0) in ringed" in str(v)


def test_nothing_to_check_fails(tmp_path):
    gds, spice = lc.ringed_nfet(str(tmp_path), drop=("poly",))
    with open(spice, "w") as f:
        f.write(".SUBCKT ringed VSS\n.ENDS\n")
    v = layout_rules.check(gds, spice, "ringed", KIT)
    assert not v.ok and v.findings == ["nothing to check: no transistor in the schematic of ringed and no gate in its layout"]


# --- the built xbody_pair ----------------------------------------------------------------------


def built(tmp_path, params=XbodyPairParams(), drop=()):
    """GDS and netlist of xbody_pair built into tmp_path, and the cell's name."""
    k = kit(KIT)
    part = xbody_pair.build(params, k)
    for name in drop:
        part.layout.clear_layer(k.layer(part.layout, name))
    spice, gds = write_part(part, str(tmp_path))
    return gds, spice, part.name


def command_line(tmp_path, cell, kit_name=KIT):
    return cli.main(["check-layout", cell, "--kit", kit_name, "--build", str(tmp_path)])


def test_xbody_pair_passes(tmp_path, capsys):
    built(tmp_path)
    assert command_line(tmp_path, "xbody_pair") == 0
    out = capsys.readouterr().out.splitlines()
    assert out[-1] == "check-layout xbody_pair: PASS"
    assert out[0] == "found: M1 (sg13_lv_nmos, body S2): 8 gate finger(s), guard ring yes, isolated p-well yes"


def test_xbody_pair_without_ring_fails_once(tmp_path, capsys):
    _, _, name = built(tmp_path, XbodyPairParams(ring=False))
    assert command_line(tmp_path, name) == cli.FINDINGS
    out = capsys.readouterr().out.splitlines()
    (ring,) = [line for line in out if "guard ring missing" in line]
    assert ring.startswith("guard ring missing: M1, M2 (16 gates) in ")
    assert out[-1] == f"check-layout {name}: FAIL (1 finding)"


def test_xbody_pair_unknown_kit_exits_refused(tmp_path, capsys):
    built(tmp_path)
    assert command_line(tmp_path, "xbody_pair", "nokit") == cli.REFUSED
    captured = capsys.readouterr()
    assert captured.out == "" and "unknown kit 'nokit'" in captured.err


def test_xbody_pair_missing_gds_exits_input(tmp_path, capsys):
    built(tmp_path)
    (tmp_path / "gds" / "xbody_pair.gds").unlink()
    assert command_line(tmp_path, "xbody_pair") == cli.INPUT
    captured = capsys.readouterr()
    assert captured.out == "" and "no layout file" in captured.err


def test_xbody_pair_without_nbulay_fails(tmp_path):
    v = run(built(tmp_path, drop=("dnwell",))[:2], "xbody_pair")
    assert not v.ok
    assert "isolated p-well missing: M1" in str(v) and "isolated p-well missing: M2" in str(v)


# --- inputs the check cannot use ---------------------------------------------------------------


def test_unknown_kit_raises(tmp_path):
    gds, spice = lc.ringed_nfet(str(tmp_path))
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        layout_rules.check(gds, spice, "ringed", "nokit")


def test_missing_gds_raises(tmp_path):
    _, spice = lc.ringed_nfet(str(tmp_path))
    with pytest.raises(InputError, match="no layout file"):
        layout_rules.check(str(tmp_path / "none.gds"), spice, "ringed", KIT)


def test_garbled_gds_raises(tmp_path):
    gds, spice = lc.ringed_nfet(str(tmp_path))
    with open(gds, "wb") as f:
        f.write(b"\x00\x06\x00\x02garbage, not GDSII" * 4)
    with pytest.raises(InputError, match="cannot read"):
        layout_rules.check(gds, spice, "ringed", KIT)


def test_missing_netlist_raises(tmp_path):
    gds, _ = lc.ringed_nfet(str(tmp_path))
    with pytest.raises(InputError, match="no netlist file"):
        layout_rules.check(gds, str(tmp_path / "none.spice"), "ringed", KIT)


def test_garbled_netlist_raises(tmp_path):
    gds, spice = lc.ringed_nfet(str(tmp_path))
    edit(spice, "* No parameters", "* No parameters\nM9 D G S VSS nmos (")
    with pytest.raises(InputError, match="cannot parse .* line 4"):
        layout_rules.check(gds, spice, "ringed", KIT)


def test_binary_netlist_raises(tmp_path):
    gds, spice = lc.ringed_nfet(str(tmp_path))
    with open(spice, "wb") as f:
        f.write(b"\xff\xfe\x00garbage")
    with pytest.raises(InputError, match="not text"):
        layout_rules.check(gds, spice, "ringed", KIT)


def test_netlist_without_the_cell_raises(tmp_path):
    gds, spice = lc.ringed_nfet(str(tmp_path))
    edit(spice, ".SUBCKT ringed", ".SUBCKT other")
    with pytest.raises(InputError, match="has no .SUBCKT ringed"):
        layout_rules.check(gds, spice, "ringed", KIT)


def test_missing_cell_raises(tmp_path):
    gds, spice = lc.ringed_nfet(str(tmp_path))
    edit(spice, ".SUBCKT ringed", ".SUBCKT no_such_cell")
    with pytest.raises(InputError, match="has no cell no_such_cell"):
        layout_rules.check(gds, spice, "no_such_cell", KIT)
