# ------------------------------------------------------------------------------------------------
# tests/test_naming.py
# Cell names carry parameters; two sizes never clash
# ------------------------------------------------------------------------------------------------
import re

import klayout.db as db
import pytest

from prism_tile import naming
from prism_tile.cli import resolve, write_part
from prism_tile.kits import SizeError, kit
from prism_tile.primitives import cascode_mirror, guard_ring, mim_array, reuse_stack, xbody_pair

K = kit("ihp-sg13g2")

# two sizes of each primitive, the second changing what its children are drawn from
TWO = [
    (xbody_pair.XbodyPairParams(), xbody_pair.XbodyPairParams(w=10.0, ng=4)),
    (reuse_stack.ReuseStackParams(), reuse_stack.ReuseStackParams(wn=10.0)),
    (reuse_stack.ReuseStackParams(), reuse_stack.ReuseStackParams(rf_l=5.0)),
    (cascode_mirror.CascodeMirrorParams(), cascode_mirror.CascodeMirrorParams(k=10)),
    (mim_array.MimArrayParams(), mim_array.MimArrayParams(rows=1, cols=1)),
    (guard_ring.GuardRingParams(), guard_ring.GuardRingParams(kind="n")),
]
MODULES = {xbody_pair.XbodyPairParams: xbody_pair, reuse_stack.ReuseStackParams: reuse_stack,
           cascode_mirror.CascodeMirrorParams: cascode_mirror, mim_array.MimArrayParams: mim_array,
           guard_ring.GuardRingParams: guard_ring}


def test_default_names_stay():
    assert xbody_pair.cell_name(xbody_pair.XbodyPairParams()) == "xbody_pair"
    assert xbody_pair.cell_name(xbody_pair.XbodyPairParams(w=40.0, flavour="p", body="self")) == "xbody_pair_p_self"
    assert reuse_stack.cell_name(reuse_stack.ReuseStackParams()) == "reuse_stack"


def test_size_names_carry_their_parameters():
    assert xbody_pair.cell_name(xbody_pair.XbodyPairParams(w=10.0, ng=4)) == "xbody_pair_n_w10_ng4"
    assert xbody_pair.cell_name(xbody_pair.XbodyPairParams(flavour="p")) == "xbody_pair_p_w20"
    assert reuse_stack.cell_name(reuse_stack.ReuseStackParams(rf_l=4.5)) == "reuse_stack_rfl4p5"
    assert guard_ring.cell_name(guard_ring.GuardRingParams(kind="n", inner_w=0.5)) == "guard_ring_n_innerw0p5"


@pytest.mark.parametrize("name, why", [
    ("xbody_pair_n", "named xbody_pair"),
    ("xbody_pair_w10", "named xbody_pair_n_w10"),
    ("xbody_pair_n_ng4_w10", "named xbody_pair_n_w10_ng4"),
    ("xbody_pair_n_q5", "'q5' names no parameter"),
    ("reuse_stack_ng4p5", "ng is a whole number"),
    ("mim_array_rowsx", "'rowsx' names no parameter"),
])
def test_a_name_that_is_no_size_is_refused(name, why):
    with pytest.raises(ValueError, match=re.escape(why)):
        resolve(name, [])


def test_param_changes_take_the_field_type():
    _, p = resolve("xbody_pair", ["w=10", "ng=4", "ring=false"])
    assert (p.w, p.ng, p.ring) == (10.0, 4, False)
    for bad in ("w=ten", "ng=4.5", "ring=maybe", "nothing=1", "w"):
        with pytest.raises(ValueError):
            naming.set_param(p, bad)


def _cells(path):
    ly = db.Layout()
    ly.read(path)
    return ly, {c.name for c in ly.each_cell()}


def _subckts(path):
    text = open(path).read().replace("\n+", " ")
    return {m.group(1): m.group(0) for m in re.finditer(r"(?ms)^\.SUBCKT (\S+).*?^\.ENDS", text)}


@pytest.mark.parametrize("first, second", TWO, ids=[MODULES[type(a)].__name__.split(".")[-1] + "-" + MODULES[type(a)].cell_name(b) for a, b in TWO])
def test_two_sizes_share_no_cell_and_no_differing_subcircuit(tmp_path, first, second):
    module = MODULES[type(first)]
    paths = [write_part(module.build(p, K), str(tmp_path / str(i))) for i, p in enumerate((first, second))]
    (sp0, gds0), (sp1, gds1) = paths

    # one layout: every cell of each file under its own name, top cells apart
    ly0, names0 = _cells(gds0)
    ly1, names1 = _cells(gds1)
    assert not names0 & names1
    both = db.Layout()
    both.read(gds0)
    both.read(gds1)
    assert {c.name for c in both.each_cell()} == names0 | names1
    assert len(list(both.top_cells())) == 2
    for name in names0 | names1:
        alone = (ly0 if name in names0 else ly1).cell(name)
        assert both.cell(name).dbbox() == alone.dbbox(), name

    # one deck: a subcircuit of one name is one subcircuit
    s0, s1 = _subckts(sp0), _subckts(sp1)
    for name in set(s0) & set(s1):
        assert s0[name] == s1[name], f".SUBCKT {name} differs between the two sizes"
    assert module.cell_name(first) in s0 and module.cell_name(second) in s1


def test_a_composed_cell_names_its_children_by_their_sizes(tmp_path):
    spice, gds = write_part(reuse_stack.build(reuse_stack.ReuseStackParams(wn=10.0), K), str(tmp_path))
    _, names = _cells(gds)
    assert "reuse_stack_wn10__xbody_pair_n_w10_noring" in names
    assert all(n == "reuse_stack_wn10" or n.startswith("reuse_stack_wn10__") for n in names)
    assert ".SUBCKT xbody_pair_n_w10_noring" in open(spice).read()


def test_two_sizes_a_grid_step_apart_take_two_names():
    # six digits wrote both of these as guard_ring_innerw1000
    names = [guard_ring.cell_name(guard_ring.GuardRingParams(inner_w=w)) for w in (1000.0, 1000.005)]
    assert names == ["guard_ring_innerw1000", "guard_ring_innerw1000p005"]
    for name, w in zip(names, (1000.0, 1000.005)):
        assert guard_ring.from_name(name).inner_w == w


@pytest.mark.parametrize("value", [1e-05, 1e16, -1e-07])
def test_a_value_whose_name_does_not_read_back_is_refused(value):
    with pytest.raises(SizeError, match="does not read back to the same parameters"):
        guard_ring.cell_name(guard_ring.GuardRingParams(inner_w=value))


def test_a_name_reads_back_exactly():
    for w in (0.505, 2.995, 26.46, 0.1 + 0.2):
        p = xbody_pair.XbodyPairParams(w=w)
        assert xbody_pair.from_name(xbody_pair.cell_name(p)) == p


# --- boolean parameters ----------------------------------------------------------------------------

K130 = kit("sky130")


@pytest.mark.parametrize("kit_, changes, name", [
    (K,    dict(cascodes=False),                    "cascode_mirror_nocascodes"),
    (K,    dict(rep_diode=True),                    "cascode_mirror_repdiode"),
    (K,    dict(cascodes=False, rep_diode=True),    "cascode_mirror_nocascodes_repdiode"),
    (K,    dict(cascodes=False, rep_diode=True, ring=False), "cascode_mirror_nocascodes_repdiode_noring"),
    (K,    dict(cascodes=False, rep_diode=True, ng_dp=12, wf_rep=2.0, rvbg_l=60.0),
     "cascode_mirror_ngdp12_wfrep2_rvbgl60_nocascodes_repdiode"),
    (K130, dict(cascodes=False, rep_diode=True, ng_dp=12, wf_rep=2.0, rvbg_l=60.0),
     "cascode_mirror_wfrep2_rvbgl60_nocascodes_repdiode"),
], ids=["nocascodes", "repdiode", "both", "both-noring", "lna", "lna-sky130"])
def test_a_switch_off_its_default_is_named_and_reads_back(kit_, changes, name):
    import dataclasses

    p = dataclasses.replace(cascode_mirror.default(kit_), **changes)
    assert cascode_mirror.cell_name(p, kit_) == name
    assert cascode_mirror.from_name(name, kit_) == p
    module, q = resolve(name, [], kit_)
    assert module is cascode_mirror and q == p


def test_a_switch_takes_its_value_from_the_command_line():
    _, p = resolve("cascode_mirror", ["cascodes=false", "rep_diode=true"])
    assert (p.cascodes, p.rep_diode) == (False, True)
    assert cascode_mirror.cell_name(p) == "cascode_mirror_nocascodes_repdiode"
    with pytest.raises(ValueError, match="rep_diode takes a value of type bool"):
        naming.set_param(p, "rep_diode=yes")


@pytest.mark.parametrize("name, why", [
    ("cascode_mirror_cascodes", "named cascode_mirror"),
    ("cascode_mirror_norepdiode", "named cascode_mirror"),
    ("cascode_mirror_repdiode_nocascodes", "named cascode_mirror_nocascodes_repdiode"),
    ("cascode_mirror_repdiode_repdiode", "named cascode_mirror_repdiode"),
    ("cascode_mirror_nocascode", "'nocascode' names no parameter"),
    ("cascode_mirror_repdiode1", "'repdiode1': rep_diode is on or off, named 'repdiode' or 'norepdiode'"),
    ("cascode_mirror_ring0", "'ring0': ring is on or off"),
    ("xbody_pair_n_repdiode", "'repdiode' names no parameter"),
    ("cascode_mirror_ring", "named cascode_mirror"),
])
def test_a_switch_named_at_its_default_or_garbled_is_refused(name, why):
    with pytest.raises(ValueError, match=re.escape(why)):
        resolve(name, [])


def test_a_number_in_a_switch_names_no_cell():
    with pytest.raises(SizeError, match="the cell name cascode_mirror_repdiode1 does not read back"):
        cascode_mirror.cell_name(cascode_mirror.CascodeMirrorParams(rep_diode=1))
