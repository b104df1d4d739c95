# ------------------------------------------------------------------------------------------------
# tests/test_reuse_stack.py
# Stack netlist, and gm_ratio against the operating point
# ------------------------------------------------------------------------------------------------
import io
import os
import re

import hdl21 as h
import pytest

from ngspice_run import op_and_bench
from prism_tile.kits import kit
from prism_tile.primitives import cascode_mirror, reuse_stack

from conftest import ROOT

K = kit("ihp-sg13g2")


def _instances(module):
    buf = io.StringIO()
    h.netlist(module, buf, fmt="spice")
    text = buf.getvalue()
    top = text[text.index(".SUBCKT reuse_stack") :]
    top = top[: top.index(".ENDS")].replace("\n+", " ")
    return {m.group(1): m.group(2).split() for m in re.finditer(r"^x(\w+)\s+(.*)$", top, re.M)}


def test_branches_join_as_in_the_paper():
    inst = _instances(reuse_stack.build(reuse_stack.ReuseStackParams(), K).module)
    # nfet pair: D1 D2 G1 G2 S1 S2 VDD VSS
    assert inst["XN"][:8] == ["OUT_A", "OUT_B", "GN_A", "GN_B", "SN_A", "SN_B", "VDD", "VSS"]
    # pfet pair: D1 D2 G1 G2 S1 S2 VSS, drains on the same outputs
    assert inst["XP"][:7] == ["OUT_A", "OUT_B", "GP_A", "GP_B", "SP_A", "SP_B", "VSS"]
    assert inst["MBP_A"][:4] == ["SP_A", "VBP", "VDD", "VDD"]
    assert inst["MBN_A"][:4] == ["SN_A", "VDD", "VSS", "VSS"]  # foot gate at VDD: triode
    assert inst["RF_A"][:3] == ["OUT_A", "GN_A", "VSS"]
    assert inst["RB_B"][:3] == ["VBG", "GP_B", "VSS"]


OP_DECK = """reuse hand check: operating point of branch A at the bench's bias
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Iref vddb iref {iref}
Xbias iref vbp vbg vddb 0 cascode_mirror
.nodeset v(iref)=0.55
Xdut gn_a gn_b gp_a gp_b sn_a sn_b sp_a sp_b out_a out_b vbp vbg vdd 0 reuse_stack
.control
op
let gmn_op = @n.xdut.xxn.xm1.nsg13_lv_nmos[gm]
let gmp_op = @n.xdut.xxp.xm1.nsg13_lv_pmos[gm]
let ratio_op = (gmn_op + gmp_op) / gmn_op
let id_mn_ua = @n.xdut.xxn.xm1.nsg13_lv_nmos[ids] * 1e6
print gmn_op
print gmp_op
print ratio_op
print id_mn_ua
.endc
.end
"""


def test_gm_ratio_matches_operating_point_at_tt(tmp_path):
    op, bench = op_and_bench(tmp_path, OP_DECK, os.path.join(ROOT, "benches/reuse_stack/reuse.sp"),
                             ["reuse_stack", "cascode_mirror"], ROOT)
    # (gmn + gmp) / gmn from the devices against the bench's two small-signal currents
    assert bench["gm_ratio"] == pytest.approx(op["ratio_op"], rel=0.05)
    assert bench["gmn_ms"] == pytest.approx(op["gmn_op"] * 1e3, rel=0.05)
    # the branch current is MN's drain current (the gate and Rf draw none)
    assert bench["ibranch_ua"] == pytest.approx(op["id_mn_ua"], rel=0.02)
    # and N x IREF: twice the diode's current, within the error of a 1:2 pfet mirror at VSD < VSG
    idiode_ua = cascode_mirror.bench_params(cascode_mirror.CascodeMirrorParams(), reuse_stack.ReuseStackParams())["idiode"] * 1e6
    assert 0.8 * 2 * idiode_ua < bench["ibranch_ua"] < 1.1 * 2 * idiode_ua
