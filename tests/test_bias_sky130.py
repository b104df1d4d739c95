# ------------------------------------------------------------------------------------------------
# tests/test_bias_sky130.py
# SKY130 hand checks: stack, mirror and MIM array
# ------------------------------------------------------------------------------------------------
import os
import subprocess

import klayout.db as db
import pytest

from ngspice_run import op_and_bench, run
from prism_tile.kits import kit
from prism_tile.primitives import cascode_mirror, mim_array, reuse_stack

from conftest import ROOT

K = kit("sky130")
STACK = reuse_stack.default(K)
MIRROR = cascode_mirror.default(K)
MIM = mim_array.default(K)
BIAS = cascode_mirror.bench_params(MIRROR, STACK, K.defaults["bench"]["iref"])
REUSE_BENCH = os.path.join(ROOT, "benches/reuse_stack/reuse_sky130.sp")
MIRROR_BENCH = os.path.join(ROOT, "benches/cascode_mirror/mirror_sky130.sp")
MIM_BENCH = os.path.join(ROOT, "benches/mim_array/mim.sp")

# Magic's extraction rules for SKY130 (libs.tech/magic/sky130A.tech, first style): met3 to
# substrate, per um2 and per um of edge
M3_AREA_AF = 12.37
M3_PERIM_AF = 40.99

REUSE_OP = """reuse hand check on SKY130: operating point of branch A at the bench's bias
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Iref vddb iref {iref}
Xbias iref vbp vbg vddb 0 cascode_mirror
.nodeset v(iref)=0.9
Xdut gn_a gn_b gp_a gp_b sn_a sn_b sp_a sp_b out_a out_b vbp vbg vdd 0 reuse_stack
.control
op
let gmn_op = @m.xdut.xxn.xm1.msky130_fd_pr__nfet_01v8[gm]
let gmp_op = @m.xdut.xxp.xm1.msky130_fd_pr__pfet_01v8[gm]
let ratio_op = (gmn_op + gmp_op) / gmn_op
let id_mn_ua = @m.xdut.xxn.xm1.msky130_fd_pr__nfet_01v8[id] * 1e6
print gmn_op
print gmp_op
print ratio_op
print id_mn_ua
.endc
.end
"""

MIRROR_OP = """mirror hand check on SKY130: device currents at tt
Vdd vdd 0 {vdd}
Iref vdd iref {iref}
Xdut iref vbp vbg vdd 0 cascode_mirror
.nodeset v(iref)=0.9
Xt t vbp vdd vdd sky130_fd_pr__pfet_01v8 w={mbp_w * 1e6 / mbp_ng} l={mbp_l * 1e6} m={mbp_ng}
Vt t 0 {vdd/2}
.control
op
let i_mc2_ua = @m.xdut.xmc2.msky130_fd_pr__nfet_01v8[id] * 1e6
let i_mdp_ua = @m.xdut.xmdp.msky130_fd_pr__pfet_01v8[id] * 1e6
let i_test_ua = i(vt) * 1e6
print i_mc2_ua
print i_mdp_ua
print i_test_ua
.endc
.end
"""


def test_gm_ratio_matches_operating_point_at_tt(tmp_path):
    op, bench = op_and_bench(tmp_path, REUSE_OP, REUSE_BENCH, ["reuse_stack", "cascode_mirror"], ROOT, kit="sky130")
    # (gmn + gmp) / gmn from the devices against the bench's two small-signal currents
    assert bench["gm_ratio"] == pytest.approx(op["ratio_op"], rel=0.05)
    assert bench["gmn_ms"] == pytest.approx(op["gmn_op"] * 1e3, rel=0.05)
    assert bench["ibranch_ua"] == pytest.approx(op["id_mn_ua"], rel=0.02)
    # a 1:2 pfet mirror from the diode, with Mbp's VSD under MDP's VSG
    idiode_ua = BIAS["idiode"] * 1e6
    assert 0.9 * 2 * idiode_ua < bench["ibranch_ua"] < 1.05 * 2 * idiode_ua


def test_mirror_currents_against_k_and_n_times_iref(tmp_path):
    op, bench = op_and_bench(tmp_path, MIRROR_OP, MIRROR_BENCH, "cascode_mirror", ROOT, kit="sky130")
    iref_ua = BIAS["iref"] * 1e6
    assert op["i_mc2_ua"] == pytest.approx(MIRROR.k * iref_ua, rel=0.02)
    assert abs(op["i_mdp_ua"]) == pytest.approx(op["i_mc2_ua"], rel=0.01)
    assert op["i_test_ua"] == pytest.approx(BIAS["mirror_n"] * iref_ua, rel=0.02)
    assert bench["ratio_err_pct"] == pytest.approx((op["i_test_ua"] / (BIAS["mirror_n"] * iref_ua) - 1) * 100, abs=0.05)
    # VBG near the 0.42 V the stack was sized for
    assert 0.38 < bench["vbg_v"] < 0.46


def test_bias_is_20_ua_into_ten_times():
    assert BIAS["iref"] == pytest.approx(20e-6)
    assert BIAS["mirror_n"] == MIRROR.k * STACK.ngbp / MIRROR.ng_dp == 10
    assert BIAS["ibranch"] == pytest.approx(200e-6)


def test_mim_nominal_is_area_times_density_plus_perimeter():
    # 12 units of 29 x 29 um less 0.025 um: 2.00 fF/um2 and 0.19 fF/um
    side = 29.0 - 0.025
    hand = 12 * (2.00e-15 * side * side + 0.19e-15 * 4 * side)
    assert mim_array.nominal(MIM, K) == pytest.approx(hand, rel=1e-9)
    assert hand == pytest.approx(20.41e-12, rel=1e-3)


def test_mim_schematic_bench_gives_the_nominal(tmp_path):
    spice = os.path.join(ROOT, "build/sky130/netlist/mim_array.spice")
    v = run(MIM_BENCH, str(tmp_path), [spice], kit="sky130")
    assert v["cap_pf"] == pytest.approx(mim_array.nominal(MIM, K) * 1e12, rel=0.005)
    assert abs(v["cap_err_pct"]) < 0.5


def test_mim_extracted_bottom_plate_share_against_met3(tmp_path):
    """bottom_pct on the extracted array against met3 area and edge x Magic's coefficients."""
    gds = os.path.join(ROOT, "build/sky130/gds/mim_array.gds")
    ly = db.Layout()
    ly.read(gds)
    m3 = db.Region(ly.top_cell().begin_shapes_rec(ly.find_layer(*K.layers["m3"]))).merged()
    area_um2 = m3.area() * ly.dbu**2
    perim_um = m3.perimeter() * ly.dbu
    c_bot_hand = (area_um2 * M3_AREA_AF + perim_um * M3_PERIM_AF) * 1e-18
    hand_pct = c_bot_hand / mim_array.nominal(MIM, K) * 100
    p = subprocess.run(
        ["signoff", "extract", "signoff/primitives_sky130.toml", "mim_array"], cwd=ROOT, capture_output=True, text=True
    )
    assert p.returncode == 0, p.stdout + p.stderr
    v = run(MIM_BENCH, str(tmp_path), [os.path.join(ROOT, "build/extracted/mim_array.spice")], kit="sky130")
    assert v["bottom_pct"] == pytest.approx(hand_pct, rel=0.30)
    # Magic adds met4 over the capm as met4 to met3 (84.03 aF/um2) to the plates' own capacitance
    assert 0.0 < v["cap_err_pct"] < 5.0
