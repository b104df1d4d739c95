# ------------------------------------------------------------------------------------------------
# tests/test_guard_ring.py
# The guard ring's stand-in for LVS
# ------------------------------------------------------------------------------------------------
import os

from cases import rings
from prism_tile.checks import ring_net

from conftest import ROOT


def test_built_guard_ring_is_one_closed_labelled_net():
    v = ring_net.check(os.path.join(ROOT, "build/gds/guard_ring.gds"), "guard_ring", "ihp-sg13g2")
    assert v.ok, str(v)


def test_clean_ring_drawn_here_passes(tmp_path):
    assert ring_net.check(rings.clean(str(tmp_path)), "guard_ring", "ihp-sg13g2").ok


def test_slit_one_grid_step_wide_fails(tmp_path):
    v = ring_net.check(rings.with_slit(str(tmp_path), 0.005), "guard_ring", "ihp-sg13g2")
    assert not v.ok
    assert "not one closed ring" in str(v)


def test_second_label_fails(tmp_path):
    v = ring_net.check(rings.with_second_label(str(tmp_path)), "guard_ring", "ihp-sg13g2")
    assert not v.ok and "not only RING" in str(v)


def test_missing_file_fails(tmp_path):
    v = ring_net.check(str(tmp_path / "none.gds"), "guard_ring", "ihp-sg13g2")
    assert not v.ok and "no layout file" in str(v)


def test_garbled_file_fails(tmp_path):
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"\x00\x06\x00\x02garbage, not GDSII" * 4)
    v = ring_net.check(str(bad), "guard_ring", "ihp-sg13g2")
    assert not v.ok and "cannot read" in str(v)


def test_wrong_cell_fails(tmp_path):
    v = ring_net.check(rings.clean(str(tmp_path)), "no_such_cell", "ihp-sg13g2")
    assert not v.ok and "has no cell" in str(v)


def test_unknown_kit_fails(tmp_path):
    v = ring_net.check(rings.clean(str(tmp_path)), "guard_ring", "nokit")
    assert not v.ok and "unknown kit 'nokit'" in str(v)
