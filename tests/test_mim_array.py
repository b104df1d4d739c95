# ------------------------------------------------------------------------------------------------
# tests/test_mim_array.py
# MIM capacitance and bottom plate against hand figures
# ------------------------------------------------------------------------------------------------
import os
import subprocess

import klayout.db as db
import pytest

from ngspice_run import run
from prism_tile.kits import kit
from prism_tile.primitives import mim_array

from conftest import ROOT

K = kit("ihp-sg13g2")
P = mim_array.MimArrayParams()
BENCH = os.path.join(ROOT, "benches/mim_array/mim.sp")

# Magic's extraction rules for SG13G2 (libs.tech/magic/ihp-sg13g2-extract.tech, first style):
# Metal5 to substrate, per um2 and per um of edge
M5_AREA_AF = 7.136
M5_PERIM_AF = 27.527


def test_nominal_is_area_times_density_plus_perimeter():
    # 15 units of 30 x 30 um: 1.5 fF/um2 x 900 um2 + 0.04 fF/um x 120 um each
    hand = 15 * (1.5e-15 * 900 + 40e-18 * 120)
    assert mim_array.nominal(P, K) == pytest.approx(hand, rel=1e-9)
    assert hand == pytest.approx(20.322e-12, rel=1e-4)  # the bench's cnom


def test_schematic_bench_gives_the_nominal(tmp_path):
    spice = os.path.join(ROOT, "build/netlist/mim_array.spice")
    v = run(BENCH, str(tmp_path), [spice], process="tt")
    assert v["cap_pf"] == pytest.approx(mim_array.nominal(P, K) * 1e12, rel=0.005)
    assert abs(v["cap_err_pct"]) < 0.5


def test_extracted_bottom_plate_share_against_metal5_area(tmp_path):
    """bottom_pct on the extracted array against Metal5 area and edge x Magic's coefficients."""
    gds = os.path.join(ROOT, "build/gds/mim_array.gds")
    ly = db.Layout()
    ly.read(gds)
    m5 = db.Region(ly.top_cell().begin_shapes_rec(ly.find_layer(*K.layers["m5"]))).merged()
    area_um2 = m5.area() * ly.dbu**2
    perim_um = m5.perimeter() * ly.dbu
    c_bot_hand = (area_um2 * M5_AREA_AF + perim_um * M5_PERIM_AF) * 1e-18
    hand_pct = c_bot_hand / mim_array.nominal(P, K) * 100
    p = subprocess.run(
        ["signoff", "extract", "signoff/primitives_ihp.toml", "mim_array"], cwd=ROOT, capture_output=True, text=True
    )
    assert p.returncode == 0, p.stdout + p.stderr
    v = run(BENCH, str(tmp_path), [os.path.join(ROOT, "build/extracted/mim_array.spice")], process="tt")
    # Magic shields part of the edge term where the plates face each other; a factor of 2 or a
    # share measured on the wrong plate would fall far outside 30 %
    assert v["bottom_pct"] == pytest.approx(hand_pct, rel=0.30)
    assert v["cap_err_pct"] == pytest.approx(0.0, abs=2.0)
