# ------------------------------------------------------------------------------------------------
# tests/test_legs.py
# Leg budgets: hand checks and the generator's refusals
# ------------------------------------------------------------------------------------------------
import os
import re

import pytest

from prism_tile.kits import kit
from prism_tile.primitives import cascode_mirror
from prism_tile.views import legs

from conftest import ROOT

DECK      = os.path.join(ROOT, legs.KITS["ihp-sg13g2"].deck)
DECK_130  = os.path.join(ROOT, legs.KITS["sky130"].deck)
IREF_HOT  = 20e-6 * ((125 + 273.15) / (27 + 273.15)) ** 1.5  # A, the reference law at 125 C, by hand
SWEEP     = (0.30, 0.90, 0.0005)  # V, M1's gate: start, stop, step


def _defaults(tmp_path, name, kit_name="ihp-sg13g2", cascodes=True):
    return legs.study_netlists(kit_name, str(tmp_path / name), {}, {}, cascodes)


@pytest.fixture(scope="module")
def ss(tmp_path_factory):
    """The deck on the default schematics at ss, 1.08 V, 125 C, with its netlists."""
    tmp = tmp_path_factory.mktemp("legs")
    netlists = _defaults(tmp, "netlist")
    return legs.run("ihp-sg13g2", "ss", str(tmp / "run"), DECK, netlists), netlists, tmp


def test_reference_follows_the_law(ss):
    values, _, _ = ss
    assert values["iref_ua"] == pytest.approx(IREF_HOT * 1e6, rel=2e-3)


def test_exponent_is_the_decks_own(ss, tmp_path):
    # T^1 instead of T^1.5: 20 uA x 398.15 / 300.15 at 125 C
    _, netlists, _ = ss
    values = legs.run("ihp-sg13g2", "ss", str(tmp_path / "run"), DECK, netlists, params={"exponent": 1.0})
    assert values["iref_ua"] == pytest.approx(20 * 398.15 / 300.15, rel=2e-3)


def _vgs_at(out_path: str, current: float) -> float:
    """The gate voltage at which the swept drain current crosses `current`, interpolated."""
    points = []
    for line in open(out_path).read().splitlines():
        words = line.split()
        if len(words) == 4:
            points.append((float(words[1]), -float(words[3])))
    for (v0, i0), (v1, i1) in zip(points, points[1:]):
        if i0 <= current <= i1:
            return v0 + (v1 - v0) * (current - i0) / (i1 - i0)
    raise AssertionError(f"the sweep never carries {current:g} A")


def test_input_hold_is_vgs_of_m1_alone(ss):
    # M1 alone, its drain at the deck's VDS(M1), its gate swept: the VGS at which it carries IREF
    # is the input leg's total
    values, _, tmp = ss
    p = cascode_mirror.default(kit("ihp-sg13g2"))
    fingers = 2 * p.units
    deck = f"""M1 alone, its gate swept
Vd d 0 {values['vds_m1_mv'] / 1e3}
Vg g 0 0
X1 d g 0 0 sg13_lv_nmos w={p.wf_n * fingers}u l={p.l_n}u ng={fingers}
.control
dc vg {SWEEP[0]} {SWEEP[1]} {SWEEP[2]}
wrdata sweep.txt v(g) i(vd)
.endc
.end
"""
    legs.spice("ihp-sg13g2", "ss", str(tmp / "sweep"), deck, [])
    vgs_mv = _vgs_at(str(tmp / "sweep" / "sweep.txt"), IREF_HOT) * 1e3
    assert values["hold_input_mv"] == pytest.approx(vgs_mv, abs=2.0)


OP_DECK = """the stack's node voltages
Vdd vdd 0 {vdd}
Biref vdd iref i = 20u * ((temper + 273.15) / 300.15) ** 1.5
Xmir iref vbp vbg vdd 0 cascode_mirror
.nodeset v(iref)=NODESET
Xst gn_a gn_b gp_a gp_b sn_a sn_b sp_a sp_b out_a out_b vbp vbg vdd 0 reuse_stack
.control
op
print v(vdd) v(sp_a) v(out_a)
.endc
.end
"""


def _nodes(text: str) -> dict:
    found = dict(re.findall(r"^v\((\w+)\)\s*=\s*(\S+)", text, re.M))
    return {k: float(v) for k, v in found.items()}


def test_stack_hold_is_the_sum_of_mbp_and_mp(ss):
    # the deck's hold is VDD - VGS(MN) - VDS(Mbn); the op's node voltages give the same total
    # as VSD(Mbp) + VSD(MP)
    values, netlists, tmp = ss
    v = _nodes(legs.spice("ihp-sg13g2", "ss", str(tmp / "op"), OP_DECK.replace("NODESET", "0.55"), netlists))
    by_hand = ((v["vdd"] - v["sp_a"]) + (v["sp_a"] - v["out_a"])) * 1e3
    assert values["hold_stack_mv"] == pytest.approx(by_hand, abs=1.0)
    assert values["spare_stack_mv"] == pytest.approx(by_hand - values["vdsat_mbp_mv"] - values["vdsat_mp_mv"] - 100, abs=1.0)


def test_stack_hold_on_sky130(tmp_path):
    netlists = _defaults(tmp_path, "netlist", "sky130")
    values = legs.run("sky130", "tt", str(tmp_path / "run"), DECK_130, netlists)
    v = _nodes(legs.spice("sky130", "tt", str(tmp_path / "op"), OP_DECK.replace("NODESET", "0.9"), netlists))
    assert values["hold_stack_mv"] == pytest.approx((v["vdd"] - v["out_a"]) * 1e3, abs=1.0)
    assert values["iref_ua"] == pytest.approx(IREF_HOT * 1e6, rel=2e-3)


def test_output_hold_is_vdd_less_mdp(ss):
    values, _, _ = ss
    assert values["hold_output_mv"] == pytest.approx(values["vds_m2_mv"] + values["vds_mc2_mv"], abs=0.01)
    assert values["hold_output_mv"] == pytest.approx(legs.KITS["ihp-sg13g2"].vdd * 1e3 - values["vsg_mdp_mv"], abs=0.01)


def test_bare_mirror_loses_its_cascodes(tmp_path):
    mirror, _ = _defaults(tmp_path, "bare", cascodes=False)
    text = open(mirror).read().replace("\n+", " ")
    found = {m.group(1): m.group(2).split()[:4] for m in re.finditer(r"^x(\w+)\s+(.*)$", text, re.M)}
    assert "MC1" not in found and "MC2" not in found
    assert found["M1"] == ["y", "y", "VSS", "VSS"]
    assert found["M2"] == ["VBP", "y", "VSS", "VSS"]


def test_bare_deck_reads_the_bare_mirror(tmp_path):
    netlists = _defaults(tmp_path, "bare", cascodes=False)
    values = legs.run("ihp-sg13g2", "tt", str(tmp_path / "run"), os.path.join(ROOT, legs.KITS["ihp-sg13g2"].bare), netlists,
                      cascodes=False)
    assert values["need_output_mv"] == pytest.approx(values["vdsat_m2_mv"] + 50, abs=0.01)
    assert values["hold_input_mv"] == pytest.approx(values["vds_m1_mv"], abs=0.01)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(legs.LegsError, match="no file"):
        legs.run("ihp-sg13g2", "tt", str(tmp_path / "run"), DECK, [str(tmp_path / "cascode_mirror.spice")])


def test_missing_deck_fails(tmp_path):
    netlists = _defaults(tmp_path, "netlist")
    with pytest.raises(legs.LegsError, match="no file"):
        legs.run("ihp-sg13g2", "tt", str(tmp_path / "run"), str(tmp_path / "legs.sp"), netlists)


def _edited(tmp_path, old: str, new: str) -> str:
    text = open(DECK).read()
    assert old in text
    path = tmp_path / "legs.sp"
    path.write_text(text.replace(old, new))
    return str(path)


def test_garbled_figure_fails(tmp_path):
    netlists = _defaults(tmp_path, "netlist")
    deck = _edited(tmp_path, "print spare_stack_mv", "echo spare_stack_mv = -1.2.3")
    with pytest.raises(legs.LegsError, match="spare_stack_mv no number"):
        legs.run("ihp-sg13g2", "tt", str(tmp_path / "run"), deck, netlists)


def test_missing_figure_fails(tmp_path):
    netlists = _defaults(tmp_path, "netlist")
    deck = _edited(tmp_path, "print vdsat_mc2_mv\n", "")
    with pytest.raises(legs.LegsError, match="no vdsat_mc2_mv"):
        legs.run("ihp-sg13g2", "tt", str(tmp_path / "run"), deck, netlists)


def test_failed_run_fails(tmp_path):
    # a device name the netlist lacks: ngspice reports it and the run fails, not a zero
    netlists = _defaults(tmp_path, "netlist")
    deck = _edited(tmp_path, "@n.xmir.xmc1.nsg13_lv_nmos[vdss]", "@n.xmir.xmc9.nsg13_lv_nmos[vdss]")
    with pytest.raises(legs.LegsError):
        legs.run("ihp-sg13g2", "tt", str(tmp_path / "run"), deck, netlists)


def test_unknown_kit_and_corner_fail(tmp_path):
    with pytest.raises(legs.LegsError, match="nokit"):
        legs.of_kit("nokit")
    with pytest.raises(legs.LegsError, match="corner"):
        legs.spice("ihp-sg13g2", "nocorner", str(tmp_path), "title\n.end\n", [])


def test_parse_refuses_garbled_twice_and_missing():
    names = ("hold_input_mv", "spare_input_mv")
    assert legs.parse("hold_input_mv = 1.5e2\nspare_input_mv = -3\nother = x\n", names) == {"hold_input_mv": 150.0, "spare_input_mv": -3.0}
    for text, match in (("hold_input_mv = nan\nspare_input_mv = 1\n", "no number"),
                        ("hold_input_mv = 1 2\nspare_input_mv = 1\n", "no number"),
                        ("hold_input_mv = 1\nhold_input_mv = 2\nspare_input_mv = 1\n", "twice"),
                        ("hold_input_mv = 1\n", "no spare_input_mv")):
        with pytest.raises(legs.LegsError, match=match):
            legs.parse(text, names)


def test_deck_params_must_exist():
    with pytest.raises(legs.LegsError, match="iref28"):
        legs.with_params(open(DECK).read(), {"iref28": 1e-6})
    assert ".param iref27 = 1.2e-05" in legs.with_params(open(DECK).read(), {"iref27": 12e-6})


def test_least_spare_in_both_orders():
    one = {"tt": {"spare_stack_mv": -5.0}, "ss": {"spare_stack_mv": 12.0}}
    two = {"tt": {"spare_stack_mv": 12.0}, "ss": {"spare_stack_mv": -5.0}}
    assert legs.least(one, "spare_stack_mv") == ("tt", -5.0)
    assert legs.least(two, "spare_stack_mv") == ("ss", -5.0)
    # a positive spare is no worse than a negative one however large
    assert legs.least({"ff": {"x": 300.0}, "sf": {"x": -0.1}}, "x") == ("sf", -0.1)
    with pytest.raises(legs.LegsError):
        legs.least({}, "x")


def test_report_rows_carry_every_figure_and_the_least():
    values = {c: {n: float(i) for i, n in enumerate(legs.figures())} for c in legs.CORNERS}
    values["fs"]["spare_output_mv"] = -40.0
    lines = legs.rows(values, legs.figures())
    assert len(lines) == len(legs.figures()) * len(legs.CORNERS) + len(legs.LEGS)
    assert ["least_spare_output_mv", "fs", "-40", "mV"] in lines


def test_bare_figures_name_no_cascode():
    assert not [n for n in legs.figures(cascodes=False) if "mc1" in n or "mc2" in n]
    assert set(legs.figures()) - set(legs.figures(cascodes=False)) == {"vdsat_mc1_mv", "vdsat_mc2_mv", "vds_mc1_mv", "vds_mc2_mv"}
