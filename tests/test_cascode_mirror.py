# ------------------------------------------------------------------------------------------------
# tests/test_cascode_mirror.py
# Mirror netlist, options, and currents against K and N x IREF
# ------------------------------------------------------------------------------------------------
import dataclasses
import hashlib
import io
import os
import re

import hdl21 as h
import klayout.db as db
import pytest

from ngspice_run import op_and_bench
from prism_tile.kits import SizeError, kit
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


# --- cascodes and rep_diode ----------------------------------------------------------------------

# d g s b (p n b of a resistor) of every device of each option, as the schematic writes them
CASCODED = {"M1": ["a", "y", "VSS", "VSS"], "M2": ["b", "y", "VSS", "VSS"], "MC1": ["y", "IREF", "a", "VSS"],
            "MC2": ["VBP", "IREF", "b", "VSS"], "RBIAS": ["IREF", "y", "VSS"]}
DIODE    = {"M1": ["IREF", "IREF", "VSS", "VSS"], "M2": ["VBP", "IREF", "VSS", "VSS"]}
PFETS    = {"MDP": ["VBP", "VBP", "VDD", "VDD"], "MREP": ["VBG", "VBP", "VDD", "VDD"], "RVBG": ["VBG", "VSS", "VSS"]}
REPLICA  = {"MDP": ["VBP", "VBP", "VDD", "VDD"], "MREP": ["VBG", "VBG", "VDD", "VDD"], "RVBG": ["VBG", "VSS", "VSS"]}
OPTIONS = [
    (dict(),                                 CASCODED | PFETS),
    (dict(cascodes=False),                   DIODE | PFETS),
    (dict(rep_diode=True),                   CASCODED | REPLICA),
    (dict(cascodes=False, rep_diode=True),   DIODE | REPLICA),
]
IDS = ["default", "nocascodes", "repdiode", "nocascodes_repdiode"]
KITS = ["ihp-sg13g2", "sky130"]


def _pins(module) -> dict:
    """Instance -> its pins, the model name and parameters left off."""
    pins = {}
    for name, rest in _instances(module).items():
        count = 3 if name.startswith("R") else 4
        pins[name] = rest[:count]
    return pins


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("options, devices", OPTIONS, ids=IDS)
def test_each_option_has_its_devices(kit_name, options, devices):
    k = kit(kit_name)
    p = dataclasses.replace(cascode_mirror.default(k), **options)
    assert _pins(cascode_mirror.schematic(p, k, "dut")) == devices


@pytest.mark.parametrize("kit_name", KITS)
def test_without_cascodes_the_mirror_keeps_its_sizes(kit_name):
    k = kit(kit_name)
    p = cascode_mirror.default(k)
    both = _instances(cascode_mirror.schematic(p, k, "dut"))
    lean = _instances(cascode_mirror.schematic(dataclasses.replace(p, cascodes=False, rep_diode=True), k, "dut"))
    for device, pins in (("M1", 4), ("M2", 4), ("MDP", 4), ("MREP", 4), ("RVBG", 3)):
        assert lean[device][pins:] == both[device][pins:]


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("options", [o for o, _ in OPTIONS[1:]], ids=IDS[1:])
def test_each_option_builds_a_tile_with_every_pin(kit_name, options):
    k = kit(kit_name)
    default = cascode_mirror.default(k)
    part = cascode_mirror.build(dataclasses.replace(default, **options), k)
    ly, top = part.layout, part.cell
    labels = set()
    for li in ly.layer_indexes():
        labels |= {t.text_string for t in top.shapes(li).each(db.Shapes.STexts)}
    assert set(cascode_mirror.PORTS) <= labels
    halves = {ly.cell(i).name.rpartition("__")[2] for i in top.called_cells()}
    assert ({"mc1_half", "mc2_half"} <= halves) == options.get("cascodes", True)
    # the row and Rbias left out: the tile is lower and narrower
    if not options.get("cascodes", True):
        whole = cascode_mirror.build(default, k)
        full = whole.cell.dbbox()
        assert top.dbbox().height() < full.height() and top.dbbox().width() < full.width()


@pytest.mark.parametrize("field, value, says", [
    ("rbias_l", 50.005, "rbias_l = 50.005 um is over 50 um"),
    ("l_c", 4.005, "l_c = 4.005 um is over 4 um"),
    ("wf_c", 20.005, "wf_c = 20.005 um is over 20 um"),
])
def test_without_cascodes_their_sizes_are_still_bounded(field, value, says):
    p = dataclasses.replace(cascode_mirror.default(K), cascodes=False, **{field: value})
    with pytest.raises(SizeError, match=re.escape(says)):
        cascode_mirror.check(p, K)


# --- the default cell stays as it was -------------------------------------------------------------

def _digest(ly: db.Layout, top: db.Cell) -> str:
    """SHA-256 of a tile's cell names, each layer's merged polygons and its labels."""
    d = hashlib.sha256()
    d.update(" ".join(sorted(ly.cell(i).name for i in top.called_cells())).encode())
    for li in sorted(ly.layer_indexes(), key=lambda i: (ly.get_info(i).layer, ly.get_info(i).datatype)):
        info = ly.get_info(li)
        polygons = sorted(str(p) for p in db.Region(top.begin_shapes_rec(li)).merged().each())
        # a label's font is not written to GDS
        labels = sorted(f"{t.string} {t.trans}" for t in db.Texts(top.begin_shapes_rec(li)).each())
        if polygons or labels:
            d.update(f"{info.layer}/{info.datatype} {polygons} {labels}\n".encode())
    return d.hexdigest()


def _netlist(module) -> str:
    buf = io.StringIO()
    h.netlist(module, buf, fmt="spice")
    return buf.getvalue()


# the default cells as signed off before the options came, at 885e637
DEFAULT_DIGESTS = {
    "ihp-sg13g2": ("417add3b671f193a3d9a07ae06ebc8c860948c5591e10fc8654a1ba052f1fc6f",
                   "f68b1f08a91473cfa65cdbe4fd732e83393c827ac6dd7d0ab7f4339d5c60567c"),
    "sky130":     ("1f6aebf4bfd5de458e196e23b1d3601d5b0215e05628de6a3a6d98dbb70636fd",
                   "19d84264a4c94d824d2bfe010215ba7e674703544e897b9f0e281b079771231a"),
}


@pytest.mark.parametrize("kit_name", KITS)
def test_the_default_cell_is_unchanged(kit_name):
    k = kit(kit_name)
    part = cascode_mirror.build(cascode_mirror.default(k), k)
    layout, netlist = DEFAULT_DIGESTS[kit_name]
    assert _digest(part.layout, part.cell) == layout
    assert hashlib.sha256(_netlist(part.module).encode()).hexdigest() == netlist


def test_the_digest_sees_one_database_unit_and_one_label():
    part = cascode_mirror.build(P, K)
    ly, top = part.layout, part.cell
    before = _digest(ly, top)
    m3 = ly.layer(*K.layers["m3"])
    box = next(s for s in top.shapes(m3).each() if s.is_box())
    box.box = box.box.enlarged(1, 0)
    moved = _digest(ly, top)
    assert moved != before
    text = ly.layer(*K.layers["m3.text"])
    label = next(iter(top.shapes(text).each()))
    label.text_string = "IREF_"
    assert _digest(ly, top) not in (before, moved)


# --- MREP's own length ---------------------------------------------------------------------------

# the LNA's mirror: MREP at MP's L on SG13G2, at the kit's least on SKY130
LNA_MIRROR = dict(cascodes=False, rep_diode=True, ng_dp=10, wf_rep=1.0, ng_rep=2, rvbg_l=9.5)
LEAST_L    = {"ihp-sg13g2": 0.13, "sky130": 0.15}


def _length(pins: list) -> float:
    """A device's L in um from its instance line."""
    text = next(t for t in pins if t.startswith("l="))
    return float(text[2:].strip("'").removesuffix("u"))


def _gate_lengths(part, k, device: str) -> list:
    """The gate lengths of a drawn device segment, from its poly over its diffusion."""
    ly = part.layout
    cell = next(ly.cell(i) for i in part.cell.called_cells() if ly.cell(i).name.endswith("__" + device))
    poly, diff = (db.Region(cell.begin_shapes_rec(ly.layer(*k.layers[name]))) for name in ("poly", "diff"))
    return sorted(round(g.bbox().width() * ly.dbu, 4) for g in (poly & diff).each())


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("l_p, l_rep, mrep", [(None, 0.0, None), (4.0, 0.0, 4.0), (None, "least", "least"), (4.0, 2.0, 2.0)],
                         ids=["default", "lp4", "least", "lp4-lrep2"])
def test_mrep_takes_l_rep_or_l_p(kit_name, l_p, l_rep, mrep):
    k = kit(kit_name)
    p = cascode_mirror.default(k)
    lp = p.l_p if l_p is None else l_p
    l_rep = LEAST_L[kit_name] if l_rep == "least" else l_rep
    p = dataclasses.replace(p, l_p=lp, l_rep=l_rep)
    i = _instances(cascode_mirror.schematic(p, k, "dut"))
    assert _length(i["MREP"]) == pytest.approx(lp if mrep is None else LEAST_L[kit_name] if mrep == "least" else mrep)
    assert _length(i["MDP"]) == pytest.approx(lp)


@pytest.mark.parametrize("kit_name", KITS)
def test_the_lnas_mirror_draws_mrep_at_its_length(kit_name):
    k = kit(kit_name)
    p = dataclasses.replace(cascode_mirror.default(k), l_rep=LEAST_L[kit_name], **LNA_MIRROR)
    part = cascode_mirror.build(p, k)
    assert _gate_lengths(part, k, "mrep") == [LEAST_L[kit_name]] * 2
    assert _gate_lengths(part, k, "mdp") == [p.l_p] * 10
    i = _instances(part.module)
    assert i["MREP"][:4] == ["VBG", "VBG", "VDD", "VDD"]
    assert _length(i["MREP"]) == pytest.approx(LEAST_L[kit_name])


@pytest.mark.parametrize("kit_name, l_rep, says", [
    ("ihp-sg13g2", -0.13,        "cascode_mirror l_rep = -0.13 um: MREP's L is a length, or 0 to take l_p's"),
    ("ihp-sg13g2", -0.005,       "cascode_mirror l_rep = -0.005 um: MREP's L is a length, or 0 to take l_p's"),
    ("sky130",     -0.15,        "cascode_mirror l_rep = -0.15 um: MREP's L is a length, or 0 to take l_p's"),
    ("ihp-sg13g2", 0.125,        "l_rep = 0.125 um is below the minimum 0.13 um (Gat.a)"),
    ("sky130",     0.13,         "l_rep = 0.13 um is below the minimum 0.15 um (poly.1a)"),
    ("sky130",     0.145,        "l_rep = 0.145 um is below the minimum 0.15 um (poly.1a)"),
    ("ihp-sg13g2", 0.1301,       "cascode_mirror (sg13_lv_pmos) l_rep = 0.1301 um is off the 0.005 um grid"),
    ("ihp-sg13g2", 2.005,        "cascode_mirror l_rep = 2.005 um is over 2 um, the greatest the size list signs off on ihp-sg13g2"),
    ("sky130",     2.005,        "cascode_mirror l_rep = 2.005 um is over 2 um, the greatest the size list signs off on sky130"),
    ("ihp-sg13g2", float("nan"), "cascode_mirror l_rep = nan is no finite number"),
])
def test_a_length_of_mrep_the_kit_cant_draw_is_refused_by_name(kit_name, l_rep, says):
    k = kit(kit_name)
    p = dataclasses.replace(cascode_mirror.default(k), l_rep=l_rep)
    with pytest.raises(SizeError, match=re.escape(says)):
        cascode_mirror.check(p, k)


@pytest.mark.parametrize("kit_name", KITS)
def test_the_least_and_greatest_l_rep_pass(kit_name):
    k = kit(kit_name)
    for l_rep in (0.0, LEAST_L[kit_name], 2.0):
        cascode_mirror.check(dataclasses.replace(cascode_mirror.default(k), l_rep=l_rep), k)


@pytest.mark.parametrize("kit_name, name", [
    ("ihp-sg13g2", "cascode_mirror_lrep0p13_ngdp10_wfrep1_rvbgl9p5_nocascodes_repdiode"),
    ("sky130",     "cascode_mirror_lrep0p15_ngdp10_wfrep1_rvbgl9p5_nocascodes_repdiode"),
])
def test_a_name_with_l_rep_reads_back(kit_name, name):
    k = kit(kit_name)
    p = dataclasses.replace(cascode_mirror.default(k), l_rep=LEAST_L[kit_name], **LNA_MIRROR)
    assert cascode_mirror.cell_name(p, k) == name
    assert cascode_mirror.from_name(name, k) == p
    assert cascode_mirror.from_name("cascode_mirror_lp2p5_ngrep8", k).l_rep == 0.0


# a size-list cell with l_p off 2 um, as signed off before l_rep came, at 885e637
SIZE_DIGESTS = {
    ("ihp-sg13g2", "cascode_mirror_lp2p5_ngrep8"):
        ("e656459536d93cdcd1573256bbfa8a2457e3bfc2a58b38de9732ff602e415096",
         "613b5ed6598cfdad57cf4b3119e1f46920bb283d52011505b3a5f121aa002273"),
    ("sky130", "cascode_mirror_wfp27p7_lp4_ngdp8_ngrep8"):
        ("f67223b9e9234e5f20e113fd46fc3bbcad4e224d636c62949468cedfcd776067",
         "4bc95425f50a75730dfa252550b2a2daab0ff558839262da57738c58a64a8f72"),
}


@pytest.mark.parametrize("kit_name, name", list(SIZE_DIGESTS), ids=[k for k, _ in SIZE_DIGESTS])
def test_a_size_list_cell_is_unchanged(kit_name, name):
    k = kit(kit_name)
    part = cascode_mirror.build(cascode_mirror.from_name(name, k), k)
    layout, netlist = SIZE_DIGESTS[(kit_name, name)]
    assert _digest(part.layout, part.cell) == layout
    assert hashlib.sha256(_netlist(part.module).encode()).hexdigest() == netlist


# --- the nfet rows' reach to a substrate tie (LU.b) ----------------------------------------------

DBU  = 0.001
TIE  = db.DBox(0.0, -0.36, 1.0, 0.0)
FAR  = db.DBox(100.0, 100.0, 101.0, 101.0)


def _area(region: db.Region) -> float:
    return region.area() * DBU * DBU


@pytest.mark.parametrize("top, left", [(20.0, 0.0), (20.005, 0.005)])
def test_a_finger_over_a_tie_is_reached_to_the_tie_distance(top, left):
    unreached = cascode_mirror._unreached([TIE], [db.DBox(0.0, 0.0, 1.0, top)], 20.0, DBU)
    assert _area(unreached) == pytest.approx(left, abs=1e-9)


# corner to corner: the nearest points touch, the far corner lies sqrt(2) x 14.15 = 20.011 um off
@pytest.mark.parametrize("side, reached", [(14.1, True), (14.15, False)])
def test_the_far_corner_is_measured_in_a_straight_line(side, reached):
    tie = db.DBox(-1.0, -1.0, 0.0, 0.0)
    unreached = cascode_mirror._unreached([tie], [db.DBox(0.0, 0.0, side, side)], 20.0, DBU)
    assert unreached.is_empty() == reached


@pytest.mark.parametrize("ties", [[TIE, FAR], [FAR, TIE]], ids=["near first", "far first"])
def test_the_nearest_of_two_ties_reaches_in_either_order(ties):
    finger = db.DBox(0.0, 0.0, 1.0, 19.0)
    assert cascode_mirror._unreached(ties, [finger], 20.0, DBU).is_empty()
    assert not cascode_mirror._unreached([FAR], [finger], 20.0, DBU).is_empty()


@pytest.mark.parametrize("order", [1, -1], ids=["short first", "tall first"])
def test_only_the_tall_finger_is_out_of_reach_in_either_order(order):
    fingers = [db.DBox(0.0, 0.0, 1.0, 10.0), db.DBox(0.0, 0.0, 1.0, 25.0)][::order]
    unreached = cascode_mirror._unreached([TIE], fingers, 20.0, DBU)
    assert _area(unreached) == pytest.approx(5.0, abs=1e-9)


def test_without_a_tie_every_finger_is_out_of_reach():
    finger = db.DBox(0.0, 0.0, 1.0, 1.0)
    assert _area(cascode_mirror._unreached([], [finger], 20.0, DBU)) == pytest.approx(1.0)


# sets whose cascode tops lie past 20 um of row 1's taps, their feet within: both rows framed
@pytest.mark.parametrize("name", ["cascode_mirror_wfc16", "cascode_mirror_k1_units4_wfn0p5_ln0p5_wfc20_lc1_ngdp8_rbiasl50_rvbgl10"])
def test_no_part_of_the_nfet_rows_lies_past_a_substrate_tie(name):
    part = cascode_mirror.build(cascode_mirror.from_name(name, K), K)
    ly, top = part.layout, part.cell

    def region(role):
        return db.Region(top.begin_shapes_rec(ly.layer(*K.layers[role]))).merged()

    substrate = region("diff") - region("nwell")
    ties = (substrate & region("pimp")) - region("poly")
    nfets = substrate - region("pimp")
    assert not nfets.is_empty() and not ties.is_empty()
    boxes = lambda r: [p.bbox().to_dtype(ly.dbu) for p in r.decompose_trapezoids_to_region().each()]
    assert cascode_mirror._unreached(boxes(ties), boxes(nfets), K.rules.tie_distance, ly.dbu).is_empty()
