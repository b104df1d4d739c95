# ------------------------------------------------------------------------------------------------
# tests/test_cascode_mirror.py
# Mirror netlist, and its currents against K and N x IREF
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
P = cascode_mirror.CascodeMirrorParams()
BIAS = cascode_mirror.bench_params(P, reuse_stack.ReuseStackParams())
BENCH = os.path.join(ROOT, "benches/cascode_mirror/mirror.sp")


def _instances(module):
    buf = io.StringIO()
    h.netlist(module, buf, fmt="spice")
    text = buf.getvalue().replace("\n+", " ")
    return {m.group(1): m.group(2).split() for m in re.finditer(r"^x(\w+)\s+(.*)$", text, re.M)}


def test_nets_as_drawn():
    i = _instances(cascode_mirror.build(P, K).module)
    assert i["MC2"][:4] == ["VBP", "IREF", "b", "VSS"]  # cascode gates on IREF, output into VBP
    assert i["M2"][:4] == ["b", "y", "VSS", "VSS"]
    assert i["MC1"][:4] == ["y", "IREF", "a", "VSS"]
    assert i["RBIAS"][:2] == ["IREF", "y"]  # the self-biasing resistor
    assert i["MDP"][:4] == ["VBP", "VBP", "VDD", "VDD"]  # the pfet diode
    assert i["MREP"][:4] == ["VBG", "VBP", "VDD", "VDD"]
    assert i["RVBG"][:2] == ["VBG", "VSS"]


def test_ratio_is_k_times_fingers():
    # N = K x (Mbp fingers / MDP fingers)
    assert BIAS["mirror_n"] == P.k * reuse_stack.ReuseStackParams().ngbp / P.ng_dp == 10


OP_DECK = """mirror hand check: device currents at tt
Vdd vdd 0 {vdd}
Iref vdd iref {iref}
Xdut iref vbp vbg vdd 0 cascode_mirror
Xt t vbp vdd vdd sg13_lv_pmos w={mbp_w} l={mbp_l} ng={mbp_ng}
Vt t 0 {vdd/2}
.control
op
let i_mc2_ua = @n.xdut.xmc2.nsg13_lv_nmos[ids] * 1e6
let i_mdp_ua = -@n.xdut.xmdp.nsg13_lv_pmos[ids] * 1e6
let i_test_ua = i(vt) * 1e6
print i_mc2_ua
print i_mdp_ua
print i_test_ua
.endc
.end
"""


def test_output_current_against_n_times_iref(tmp_path):
    op, bench = op_and_bench(tmp_path, OP_DECK, BENCH, "cascode_mirror", ROOT)
    # the nfet mirror gives K x IREF into the diode, the test pfet N x IREF
    iref_ua = BIAS["iref"] * 1e6
    assert op["i_mc2_ua"] == pytest.approx(P.k * iref_ua, rel=0.02)
    assert abs(op["i_mdp_ua"]) == pytest.approx(op["i_mc2_ua"], rel=0.01)
    assert op["i_test_ua"] == pytest.approx(BIAS["mirror_n"] * iref_ua, rel=0.02)
    # the bench's figure is the same current read another way
    assert bench["ratio_err_pct"] == pytest.approx((op["i_test_ua"] / (BIAS["mirror_n"] * iref_ua) - 1) * 100, abs=0.05)
    # VBG near the 0.2 V the stack was sized for
    assert 0.18 < bench["vbg_v"] < 0.26
