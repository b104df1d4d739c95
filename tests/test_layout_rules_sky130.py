# ------------------------------------------------------------------------------------------------
# tests/test_layout_rules_sky130.py
# check-layout on SKY130: rings, p-wells, fingers
# ------------------------------------------------------------------------------------------------
import os
import subprocess
import sys

import klayout.db as db
import pytest

from cases import layout_cases as lc
from conftest import ROOT
from prism_tile.checks import layout_rules
from prism_tile.checks.layout_rules import InputError
from test_layout_rules import edit, found, ring_findings

KIT   = "sky130"
K     = lc.SKY130
GRID  = K.rules.grid
NFET  = K.nfet
BUILD = 300  # s, time-out of one cell's build


def run(paths, cell):
    gds, spice = paths
    return layout_rules.check(gds, spice, cell, KIT)


def edit_layout(gds: str, change):
    """Read `gds`, apply change(layout, top cell), write it back."""
    ly = db.Layout()
    ly.read(gds)
    change(ly, ly.top_cell())
    ly.write(gds)


def ring_box(ly, cell) -> db.Box:
    """The extent of the outermost tap annulus (dbu)."""
    return db.Region(cell.begin_shapes_rec(K.layer(ly, "tap"))).merged().bbox()


# --- guard rings -------------------------------------------------------------------------------


def test_closed_ring_passes(tmp_path):
    v = run(lc.ringed_nfet(str(tmp_path), kit=K), "ringed")
    assert v.ok, str(v)
    assert found(v, "M1") == f"M1 ({NFET}, body VSS): 1 gate finger(s), guard ring yes"


def test_ring_with_one_grid_step_gap_fails(tmp_path):
    v = run(lc.ringed_nfet(str(tmp_path), slit=GRID, kit=K), "ringed")
    assert not v.ok and "guard ring missing: M1 (1 gate) in " in str(v)


@pytest.mark.parametrize("sides", ["btl", "btr", "blr", "tlr"])
def test_ring_contacted_on_three_sides_fails(tmp_path, sides):
    v = run(lc.ringed_nfet(str(tmp_path), sides=sides, kit=K), "ringed")
    assert not v.ok and "guard ring missing: M1 (1 gate) in " in str(v)


def test_side_with_licon_but_no_li_is_uncontacted(tmp_path):
    gds, spice = lc.ringed_nfet(str(tmp_path), kit=K)

    def strip_left_li(ly, cell):
        outer = ring_box(ly, cell)
        ring = round(lc.RING_W / ly.dbu)
        side = db.Region(db.Box(outer.left, outer.bottom + ring, outer.left + ring, outer.top - ring))
        li = K.layer(ly, "li")
        kept = db.Region(cell.shapes(li)) - side
        cell.shapes(li).clear()
        cell.shapes(li).insert(kept)

    edit_layout(gds, strip_left_li)
    v = layout_rules.check(gds, spice, "ringed", KIT)
    assert not v.ok and "guard ring missing: M1 (1 gate) in " in str(v)


def test_ring_drawn_on_diff_is_no_guard_ring(tmp_path):
    # SKY130 taps are their own layer: the same annulus on diff is no tap
    gds, spice = lc.ringed_nfet(str(tmp_path), kit=K)

    def tap_to_diff(ly, cell):
        tap, diff = K.layer(ly, "tap"), K.layer(ly, "diff")
        cell.shapes(diff).insert(cell.shapes(tap))
        cell.shapes(tap).clear()

    edit_layout(gds, tap_to_diff)
    v = layout_rules.check(gds, spice, "ringed", KIT)
    assert not v.ok and "guard ring missing: M1 (1 gate) in " in str(v)


@pytest.mark.parametrize("guard_ring", [True, False])
def test_pfet_own_tap_ring_is_no_guard_ring(tmp_path, guard_ring):
    v = run(lc.pfet_in_nwell(str(tmp_path), guard_ring, kit=K), "pwell_ring")
    assert v.ok == guard_ring, str(v)
    assert guard_ring or "guard ring missing: M1 (1 gate) in " in str(v)


@pytest.mark.parametrize("order", [("M1", "M2"), ("M2", "M1")])
@pytest.mark.parametrize("ringed", ["M1", "M2"])
def test_unringed_device_is_named_in_either_order(tmp_path, order, ringed):
    unringed = "M2" if ringed == "M1" else "M1"
    v = run(lc.two_nfets(str(tmp_path), order, ringed, kit=K), "pair")
    assert not v.ok
    assert ring_findings(v) == v.findings
    assert len(v.findings) == 1 and v.findings[0].startswith(f"guard ring missing: {unringed} (1 gate) in ")
    assert "guard ring no" in found(v, unringed) and "guard ring yes" in found(v, ringed)


@pytest.mark.parametrize("order", [("M1", "M2"), ("M2", "M1")])
@pytest.mark.parametrize("past, findings", [(0.0, 1), (GRID, 2)])
def test_gates_at_the_tie_distance_share_a_finding(tmp_path, order, past, findings):
    gap = K.rules.tie_distance + past
    v = run(lc.two_nfets(str(tmp_path), order, None, pitch=lc.gate_gap_pitch(gap, kit=K), kit=K), "pair")
    assert len(ring_findings(v)) == findings == len(v.findings), str(v)


@pytest.mark.parametrize("order", [("M1", "M2"), ("M2", "M1")])
@pytest.mark.parametrize("past, findings", [(0.0, 1), (GRID, 2)])
def test_wells_at_the_tie_distance_share_a_finding(tmp_path, order, past, findings):
    v = run(lc.two_pfets(str(tmp_path), order, K.rules.tie_distance + past, kit=K), "pfets")
    assert len(ring_findings(v)) == findings == len(v.findings), str(v)


# --- isolated p-wells --------------------------------------------------------------------------


@pytest.mark.parametrize("past", [GRID, 0.0])
def test_nfet_just_inside_dnwell_passes(tmp_path, past):
    v = run(lc.isolated_nfet(str(tmp_path), past, kit=K), "isolated")
    assert v.ok, str(v)
    assert found(v, "M1") == f"M1 ({NFET}, body B): 1 gate finger(s), guard ring yes, isolated p-well yes"


def test_nfet_just_outside_dnwell_fails(tmp_path):
    v = run(lc.isolated_nfet(str(tmp_path), -GRID, kit=K), "isolated")
    assert not v.ok and len(v.findings) == 1, str(v)
    assert v.findings[0].startswith("isolated p-well missing: M1 (body B), gates in ")
    assert v.findings[0].endswith(": not wholly over dnwell")


def test_nfet_over_dnwell_without_nwell_ring_fails(tmp_path):
    v = run(lc.isolated_nfet(str(tmp_path), 0.0, drop=("nwell",), kit=K), "isolated")
    assert not v.ok and "isolated p-well missing: M1" in str(v)
    assert "not inside a closed nwell ring (no nwell (64/20) in the layout)" in str(v)


def test_nwell_ring_open_by_one_grid_step_fails(tmp_path):
    gds, spice = lc.isolated_nfet(str(tmp_path), 0.0, kit=K)

    def slit_nwell(ly, cell):
        nwell = K.layer(ly, "nwell")
        well = db.Region(cell.shapes(nwell)).merged()
        b = well.bbox()
        y = b.center().y
        cut = db.Region(db.Box(b.left - 1, y, b.center().x, y + round(GRID / ly.dbu)))
        cell.shapes(nwell).clear()
        cell.shapes(nwell).insert(well - cut)

    edit_layout(gds, slit_nwell)
    v = layout_rules.check(gds, spice, "isolated", KIT)
    assert not v.ok and "isolated p-well missing: M1" in str(v)
    assert "not inside a closed nwell ring" in str(v) and "not wholly over dnwell" not in str(v)


def test_nfet_without_dnwell_fails(tmp_path):
    v = run(lc.isolated_nfet(str(tmp_path), 0.0, drop=("dnwell",), kit=K), "isolated")
    assert not v.ok and "not wholly over dnwell (no dnwell (64/18) in the layout)" in str(v)


# --- fingers: nf x m ---------------------------------------------------------------------------


@pytest.mark.parametrize(
    "layout_fingers, counts, ok",
    [
        (2, "nf='1' m='2'", True),
        (1, "nf='1' m='2'", False),  # one finger fewer than the schematic's
        (2, "nf='2' m='1'", True),
        (2, "nf=2 m=1", True),
        (2, "m='2'", True),
        (2, "nf='1' m='1'", False),  # one finger more
        (3, "nf='1' m='2'", False),
        (2, "ng='2' m='1'", False),  # ng is SG13G2's finger count, no SKY130 parameter
        (2, "nf='1' mult='2' m='2'", True),  # mult scales mismatch alone
        (2, "nf='1' mult='2' m='1'", False),
        (2, "nf='1' ad='int((nf+1)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' mult='2' m='2'", True),
    ],
)
def test_located_device_takes_nf_times_m_fingers(tmp_path, layout_fingers, counts, ok):
    labels = [("G", "S", "D")] * layout_fingers
    v = run(lc.fingers_in_ring(str(tmp_path), labels, [("M1", "D", "G", "S", "VSS")], counts, kit=K), "row")
    assert v.ok == ok, str(v)
    if layout_fingers == 1:
        assert v.findings == ["schematic transistors the layout holds no gates for: 1 nfet finger(s) of M1"]
    if not ok and layout_fingers > 1:
        assert v.findings[0].startswith("layout gates that no schematic transistor accounts for: 1 nfet gate(s) in ")


def test_default_counts_are_one_finger(tmp_path):
    paths = lc.fingers_in_ring(str(tmp_path), [("G", "S", "D")], [("M1", "D", "G", "S", "VSS")], kit=K)
    assert "nf='1' m='1'" in open(paths[1]).read()
    assert run(paths, "row").ok


# --- inputs the check cannot use ---------------------------------------------------------------


def test_missing_gds_raises(tmp_path):
    _, spice = lc.ringed_nfet(str(tmp_path), kit=K)
    with pytest.raises(InputError, match="no layout file"):
        layout_rules.check(str(tmp_path / "none.gds"), spice, "ringed", KIT)


def test_missing_netlist_raises(tmp_path):
    gds, _ = lc.ringed_nfet(str(tmp_path), kit=K)
    with pytest.raises(InputError, match="no netlist file"):
        layout_rules.check(gds, str(tmp_path / "none.spice"), "ringed", KIT)


def test_garbled_gds_raises(tmp_path):
    gds, spice = lc.ringed_nfet(str(tmp_path), kit=K)
    with open(gds, "wb") as f:
        f.write(b"\x00\x06\x00\x02garbage, not GDSII" * 4)
    with pytest.raises(InputError, match="cannot read"):
        layout_rules.check(gds, spice, "ringed", KIT)


def test_garbled_netlist_line_raises(tmp_path):
    gds, spice = lc.ringed_nfet(str(tmp_path), kit=K)
    edit(spice, "* No parameters", f"* No parameters\nM9 D G S VSS {NFET} (")
    with pytest.raises(InputError, match="cannot parse .* line 4"):
        layout_rules.check(gds, spice, "ringed", KIT)


@pytest.mark.parametrize("counts", ["nf='x' m='1'", "nf='0' m='1'", "nf='1' m='2.5'", "nf=''"])
def test_garbled_count_raises(tmp_path, counts):
    paths = lc.fingers_in_ring(str(tmp_path), [("G", "S", "D")], [("M1", "D", "G", "S", "VSS")], counts, kit=K)
    with pytest.raises(InputError, match="is no whole number"):
        run(paths, "row")


# --- the built xbody_pair ----------------------------------------------------------------------


def build(out, cell: str = "xbody_pair") -> tuple[str, str]:
    """GDS and netlist of `cell` built for SKY130 by the command line into `out`."""
    env = dict(os.environ, PYTHONPATH=os.path.join(ROOT, "src"))
    command = [sys.executable, "-m", "prism_tile.cli", "build", cell, "--kit", KIT, "--out", str(out)]
    p = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True, timeout=BUILD)
    assert p.returncode == 0, p.stdout + p.stderr
    return os.path.join(out, "gds", cell + ".gds"), os.path.join(out, "netlist", cell + ".spice")


def test_built_xbody_pair_passes(tmp_path):
    v = run(build(tmp_path), "xbody_pair")
    assert v.ok, str(v)
    assert v.found == [
        f"M1 ({NFET}, body S2): 8 gate finger(s), guard ring yes, isolated p-well yes",
        f"M2 ({NFET}, body S1): 8 gate finger(s), guard ring yes, isolated p-well yes",
    ]


def test_built_xbody_pair_without_dnwell_fails(tmp_path):
    gds, spice = build(tmp_path)
    edit_layout(gds, lambda ly, cell: ly.clear_layer(K.layer(ly, "dnwell")))
    v = layout_rules.check(gds, spice, "xbody_pair", KIT)
    assert not v.ok
    for device in ("M1", "M2"):
        (line,) = [f for f in v.findings if f.startswith(f"isolated p-well missing: {device} ")]
        assert line.endswith("not wholly over dnwell (no dnwell (64/18) in the layout)")


# --- resistor bodies ---------------------------------------------------------------------------


def test_built_reuse_stack_passes(tmp_path):
    # Rf's poly runs from OUT to GN: under its poly.res marker it joins neither to the other
    v = run(build(tmp_path, "reuse_stack"), "reuse_stack")
    assert v.ok, str(v)


def test_resistor_body_without_its_marker_joins_its_ends(tmp_path):
    gds, spice = build(tmp_path, "reuse_stack")
    edit_layout(gds, lambda ly, cell: ly.clear_layer(K.layer(ly, "polyres")))
    v = layout_rules.check(gds, spice, "reuse_stack", KIT)
    assert not v.ok
    assert any(f.startswith("cannot map device XN/M1: ") for f in v.findings), str(v)
