# ------------------------------------------------------------------------------------------------
# tests/test_sizes.py
# The size list: in the sign-off, drawn or refused by name
# ------------------------------------------------------------------------------------------------
import dataclasses
import os
import re
import tomllib

import pytest

from cases.sizes import REFUSED, SIZES, SKY130_REFUSED, SKY130_SIZES
from prism_tile.checks import ring_net
from prism_tile.cli import PRIMITIVES, resolve
from prism_tile.kits import KitError, SizeError, kit

from conftest import ROOT

K = kit("ihp-sg13g2")
DEFAULTS = ["xbody_pair", "xbody_pair_self", "xbody_pair_p", "xbody_pair_p_self", "reuse_stack", "cascode_mirror", "mim_array", "guard_ring"]


def params(primitive: str, changes: dict):
    module, cls = PRIMITIVES[primitive]
    base = cls(**changes)
    if primitive == "xbody_pair":
        base = dataclasses.replace(module.default(base), **changes)
    return module, base


def names() -> list[str]:
    return [params(p, kw)[0].cell_name(params(p, kw)[1]) for p, kw, _ in SIZES]


def config_cells() -> list[str]:
    with open(os.path.join(ROOT, "signoff/primitives_ihp.toml"), "rb") as f:
        return tomllib.load(f)["library"]["cells"]


def test_config_holds_the_defaults_and_the_size_list():
    assert config_cells() == DEFAULTS + names()


def test_size_list_names_are_all_different():
    assert len(set(names())) == len(SIZES)


def test_size_list_covers_the_ranges():
    pairs = [kw for p, kw, _ in SIZES if p == "xbody_pair"]
    for flavour in ("n", "p"):
        sets = [params("xbody_pair", kw)[1] for kw in pairs if kw.get("flavour", "n") == flavour]
        assert len(sets) >= 8
        assert min(s.w for s in sets) <= 1.0 and max(s.w for s in sets) >= 80.0
        assert min(s.ng for s in sets) == 2 and max(s.ng for s in sets) == 32
        assert max(s.l for s in sets) >= 2.0
    for primitive in ("reuse_stack", "cascode_mirror"):
        assert sum(p == primitive for p, _, _ in SIZES) >= 8
    mims = [params("mim_array", kw)[1] for p, kw, _ in SIZES if p == "mim_array"]
    assert min(m.rows * m.cols for m in mims) == 1 and max(m.rows * m.cols for m in mims) == 64
    assert min(m.unit for m in mims) == 5.5 and max(m.unit for m in mims) == 60.0
    rings = [params("guard_ring", kw)[1] for p, kw, _ in SIZES if p == "guard_ring"]
    assert min(r.inner_w for r in rings) == K.rules.activ_space and max(r.inner_w for r in rings) == 100.0


@pytest.mark.parametrize("name", DEFAULTS + names())
def test_every_name_reads_back(name):
    module, p = resolve(name, [])
    assert module.cell_name(p) == name


@pytest.mark.parametrize("primitive, changes, says", REFUSED, ids=[f"{p}-{i}" for i, (p, _, _) in enumerate(REFUSED)])
def test_refused_size_names_parameter_and_rule(primitive, changes, says):
    module, p = params(primitive, changes)
    with pytest.raises(SizeError) as e:
        module.build(p, K)
    assert says in str(e.value)


@pytest.mark.parametrize("name", [n for n in DEFAULTS + names() if n.startswith("guard_ring")])
def test_guard_rings_are_one_closed_labelled_net(name):
    # the stand-in for LVS, which refuses a cell with no device
    v = ring_net.check(os.path.join(ROOT, "build/gds", name + ".gds"), name, "ihp-sg13g2")
    assert v.ok, str(v)


# --- SKY130 ------------------------------------------------------------------------------------

K130 = kit("sky130")
DEFAULTS_130 = ["xbody_pair", "xbody_pair_self", "xbody_pair_p", "xbody_pair_p_self", "reuse_stack", "cascode_mirror", "mim_array", "guard_ring"]


def params_130(primitive: str, changes: dict):
    module, cls = PRIMITIVES[primitive]
    if primitive == "xbody_pair":
        return module, dataclasses.replace(module.default(cls(**changes), K130), **changes)
    if primitive == "guard_ring":
        return module, dataclasses.replace(module.default(changes.get("kind", "p"), K130), **changes)
    return module, dataclasses.replace(module.default(K130), **changes)


def names_130() -> list[str]:
    return [params_130(p, kw)[0].cell_name(params_130(p, kw)[1], K130) for p, kw, _ in SKY130_SIZES]


def test_sky130_config_holds_the_defaults_and_the_size_list():
    with open(os.path.join(ROOT, "signoff/primitives_sky130.toml"), "rb") as f:
        assert tomllib.load(f)["library"]["cells"] == DEFAULTS_130 + names_130()


def test_sky130_sizes_are_the_ihp_sets_with_l_raised():
    # every SG13G2 set of the two primitives is drawn or refused on SKY130
    theirs = [(p, {k: v for k, v in kw.items() if not (k == "l" and v < K130.rules.mos_l_min)}) for p, kw, _ in SIZES
              if p in ("xbody_pair", "guard_ring")]
    ours = [(p, kw) for p, kw, _ in SKY130_SIZES + SKY130_REFUSED]
    missing = [s for s in theirs if s not in ours and s != ("xbody_pair", {}) and not (s[0] == "guard_ring" and s[1] in (
        dict(inner_w=0.39, inner_h=0.39),))]
    assert missing == [] and len(set(names_130())) == len(SKY130_SIZES)


def test_sky130_reuse_stack_sizes_are_the_ihp_sets_on_fixed_widths():
    # each resistor width taken down to the next fixed width of the kit's resistor
    def fixed(k, v):
        return max(w for w in K130.res_widths if w <= v + 1e-9) if k in ("rf_w", "rb_w") else v

    # compared as whole sizes: a set that lands on the kit's default is its default cell
    def size(kw):
        return params_130("reuse_stack", kw)[1]

    theirs = [{k: fixed(k, v) for k, v in kw.items()} for p, kw, _ in SIZES + REFUSED if p == "reuse_stack"]
    ours = [size(kw) for p, kw, _ in SKY130_SIZES + SKY130_REFUSED if p == "reuse_stack"] + [size({})]
    assert [kw for kw in theirs if size(kw) not in ours] == []
    widths = {kw.get(k) for p, kw, _ in SKY130_SIZES if p == "reuse_stack" for k in ("rf_w", "rb_w")}
    assert set(K130.res_widths) <= widths | {K130.defaults["reuse_stack"][k] for k in ("rf_w", "rb_w")}


def test_sky130_cascode_mirror_sizes_are_the_ihp_sets_raised():
    # each L, finger width and resistor length under the kit's least raised to it; an l_rep of 0
    # stays, as it takes l_p
    r = K130.rules
    least = {"l_n": r.mos_l_min, "l_c": r.mos_l_min, "l_p": r.mos_l_min, "l_rep": r.mos_l_min, "wf_n": r.finger_w_min,
             "wf_c": r.finger_w_min, "wf_p": r.finger_w_min, "wf_rep": r.finger_w_min, "rbias_l": K130.res_l_min,
             "rvbg_l": K130.res_l_min}

    def raised(k, v):
        return v if k == "l_rep" and v == 0 else max(v, least.get(k, v))

    theirs = [{k: raised(k, v) for k, v in kw.items()} for p, kw, _ in SIZES + REFUSED if p == "cascode_mirror"]
    ours = [kw for p, kw, _ in SKY130_SIZES + SKY130_REFUSED if p == "cascode_mirror"]
    assert [kw for kw in theirs if kw not in ours] == []


@pytest.mark.parametrize("name", DEFAULTS_130 + names_130())
def test_sky130_every_name_reads_back(name):
    module, p = resolve(name, [], K130)
    assert module.cell_name(p, K130) == name
    if name.startswith("xbody_pair"):
        assert p.l >= K130.rules.mos_l_min


@pytest.mark.parametrize("primitive, changes, says", SKY130_REFUSED, ids=[f"{p}-{i}" for i, (p, _, _) in enumerate(SKY130_REFUSED)])
def test_sky130_refused_size_names_parameter_and_rule(primitive, changes, says):
    module, p = params_130(primitive, changes)
    with pytest.raises(SizeError) as e:
        module.build(p, K130)
    assert says in str(e.value)


@pytest.mark.parametrize("name", [n for n in DEFAULTS_130 + names_130() if n.startswith("guard_ring")])
def test_sky130_guard_rings_are_one_closed_labelled_net(name):
    v = ring_net.check(os.path.join(ROOT, "build/sky130/gds", name + ".gds"), name, "sky130")
    assert v.ok, str(v)


# --- the signed-off range ------------------------------------------------------------------------

def signed_off(primitive: str, kit_name: str) -> list:
    """Every size of `primitive` that the kit's config signs off: its defaults and the size list."""
    k = kit(kit_name)
    module, cls = PRIMITIVES[primitive]
    made = params if kit_name == "ihp-sg13g2" else params_130
    sizes = SIZES if kit_name == "ihp-sg13g2" else SKY130_SIZES
    if primitive == "xbody_pair":
        found = [module.default(cls(flavour=f, body=b), k) for f in "np" for b in ("cross", "self")]
    elif primitive == "guard_ring":
        found = [module.default(kind, k) for kind in "pn"]
    else:
        found = [module.default(k)]
    return found + [made(p, kw)[1] for p, kw, _ in sizes if p == primitive]


def numeric(p) -> list[str]:
    return [f.name for f in dataclasses.fields(p) if isinstance(getattr(p, f.name), (int, float))
            and not isinstance(getattr(p, f.name), bool)]


@pytest.mark.parametrize("kit_name", ["ihp-sg13g2", "sky130"])
@pytest.mark.parametrize("primitive", list(PRIMITIVES))
def test_bounds_are_the_size_lists_range(kit_name, primitive):
    found = signed_off(primitive, kit_name)
    span = {f: (min(getattr(p, f) for p in found), max(getattr(p, f) for p in found)) for f in numeric(found[0])}
    assert kit(kit_name).bounds[primitive] == span


@pytest.mark.parametrize("kit_name", ["ihp-sg13g2", "sky130"])
@pytest.mark.parametrize("primitive", list(PRIMITIVES))
def test_a_step_past_either_bound_is_refused_by_name(kit_name, primitive):
    k = kit(kit_name)
    base = signed_off(primitive, kit_name)[0]
    for f, (least, greatest) in k.bounds[primitive].items():
        step = 1 if isinstance(least, int) else k.rules.grid
        for value, word in ((least - step, "under"), (greatest + step, "over")):
            with pytest.raises(SizeError, match=rf"{primitive} {f} = .* is {word} .*the size list signs off on {kit_name}"):
                k.within(primitive, dataclasses.replace(base, **{f: value}))
        for value in (least, greatest):
            k.within(primitive, dataclasses.replace(base, **{f: value}))


def test_a_primitive_without_a_range_is_refused():
    with pytest.raises(KitError, match="no signed-off range of nokit_cell"):
        K.within("nokit_cell", PRIMITIVES["guard_ring"][1]())


# the mirror's tap frames: SKY130 reaches from the tap contacts, 0.095 um inside the bar, less
# Magic's 0.1 um; SG13G2 from the bar's edge, as KLayout grows the tie's diffusion
@pytest.mark.parametrize("kit_name, flavour, limit, inset, says", [
    ("sky130", "n", 14.9, 0.095, r"wf = 1 um: its fingers' middle lies 14.905 um from the tap contacts .* over 14.9 um \(LU.2\)"),
    ("ihp-sg13g2", "p", 20.0, 0.0, r"wf = 1 um: its fingers' middle lies 20.005 um from the taps .* over 20 um \(LU.a\)"),
])
def test_reach_refuses_just_past_the_tie_distance(kit_name, flavour, limit, inset, says):
    import klayout.db as db
    from prism_tile.primitives import cascode_mirror

    k = kit(kit_name)
    for far, refused in ((limit, False), (limit + 0.005, True)):
        half = far - inset
        activ = [db.DBox(0, 0, 1, 2 * half)]
        if refused:
            with pytest.raises(SizeError, match=says):
                cascode_mirror._reach(k, flavour, activ, 0.0, 2 * half, "wf", 1.0)
        else:
            cascode_mirror._reach(k, flavour, activ, 0.0, 2 * half, "wf", 1.0)


# the LNA's sizes on SG13G2 set the greatest wp, wbp and ngbp of the stack and w of the pair: a
# grid step past each is refused by the range, and the first drawable size past each by name
LNA_STACK = dict(wn=80.0, wp=100.0, ng=16, wbp=640.0, ngbp=32, wbn=3.0, rf_l=6.0)
LNA_PAIR  = dict(flavour="p", w=100.0, ng=16)


@pytest.mark.parametrize("primitive, at, field, value, says", [
    ("reuse_stack", LNA_STACK, "wp",   100.005, "reuse_stack wp = 100.005 um is over 100 um"),
    ("reuse_stack", LNA_STACK, "wbp",  640.005, "reuse_stack wbp = 640.005 um is over 640 um"),
    ("reuse_stack", LNA_STACK, "ngbp", 33,      "reuse_stack ngbp = 33 is over 32"),
    ("xbody_pair",  LNA_PAIR,  "w",    100.005, "xbody_pair w = 100.005 um is over 100 um"),
])
def test_a_grid_step_past_the_lnas_bounds_is_refused(primitive, at, field, value, says):
    _, p = params(primitive, at)
    K.within(primitive, p)
    with pytest.raises(SizeError, match=re.escape(says + ", the greatest the size list signs off on ihp-sg13g2")):
        K.within(primitive, dataclasses.replace(p, **{field: value}))


@pytest.mark.parametrize("primitive, changes, says", [
    ("reuse_stack", dict(LNA_STACK, wp=100.08),              "reuse_stack wp = 100.08 um is over 100 um"),
    ("reuse_stack", dict(LNA_STACK, wbp=640.16),             "reuse_stack wbp = 640.16 um is over 640 um"),
    ("reuse_stack", dict(LNA_STACK, wbp=639.2, ngbp=34),     "reuse_stack ngbp = 34 is over 32"),
    ("xbody_pair",  dict(LNA_PAIR, w=100.16),                "xbody_pair w = 100.16 um is over 100 um"),
])
def test_the_first_drawable_size_past_the_lnas_bounds_is_refused(primitive, changes, says):
    module, p = params(primitive, changes)
    with pytest.raises(SizeError, match=re.escape(says)):
        module.build(p, K)


def test_switches_take_no_range():
    from prism_tile.primitives import cascode_mirror

    for k in (K, K130):
        assert not {"cascodes", "rep_diode", "ring"} & set(k.bounds["cascode_mirror"])
        for on in (True, False):
            k.within("cascode_mirror", dataclasses.replace(cascode_mirror.default(k), cascodes=on, rep_diode=on))
