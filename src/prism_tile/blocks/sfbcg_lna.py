# ------------------------------------------------------------------------------------------------
# blocks/sfbcg_lna.py
# SFBCG LNA from the five primitives
# ------------------------------------------------------------------------------------------------
import dataclasses
from dataclasses import dataclass, field

import hdl21 as h

from .. import Part
from ..kits import SizeError, require
from ..primitives import cascode_mirror, guard_ring, mim_array, reuse_stack, xbody_pair

PORTS = ["INP", "INN", "OUTP", "OUTN", "VDD", "VSS", "IREF"]
BODY  = {"cross": "sfbcg_lna", "self": "sfbcg_lna_nobg"}

# body net of each isolated p-well: MN_A sits on SN_B, MN_B on SN_A
WELLS = {"cross": {"well_a": "SN_B", "well_b": "SN_A"}, "self": {"well_a": "SN_A", "well_b": "SN_B"}}


def _stack() -> reuse_stack.ReuseStackParams:
    return reuse_stack.ReuseStackParams(wn=80.0, wp=100.0, l=0.13, ng=16, wbp=480.0, lbp=2.0, ngbp=24,
                                        wbn=3.0, lbn=0.13, ngbn=2, rf_w=1.0, rf_l=5.0, rb_w=0.5, rb_l=19.0)


def _mirror() -> cascode_mirror.CascodeMirrorParams:
    return dataclasses.replace(cascode_mirror.CascodeMirrorParams(), ng_dp=10, wf_rep=1.0, ng_rep=2, l_rep=0.13,
                               rvbg_l=9.5, cascodes=False, rep_diode=True)


def _coupler() -> mim_array.MimArrayParams:
    return mim_array.MimArrayParams(rows=3, cols=5, unit=30.0)


def _bridge() -> mim_array.MimArrayParams:
    return mim_array.MimArrayParams(rows=1, cols=3, unit=30.0)


@dataclass
class SfbcgLnaParams:
    stack:   reuse_stack.ReuseStackParams      = field(default_factory=_stack)
    mirror:  cascode_mirror.CascodeMirrorParams = field(default_factory=_mirror)
    coupler: mim_array.MimArrayParams          = field(default_factory=_coupler)  # each of the six input couplers
    bridge:  mim_array.MimArrayParams          = field(default_factory=_bridge)   # each GN-GP bridge
    iref:    float = 13.25e-6  # A at 27 C, the reference the bench feeds into IREF
    body:    str   = "cross"  # "cross": back gates cross-coupled; "self": each body on its own source


def default(kit=None) -> SfbcgLnaParams:
    """The LNA's default sizes: the answer of the sizing (prism_tile.sizing.sfbcg) on SG13G2."""
    return SfbcgLnaParams()


def cell_name(p: SfbcgLnaParams, kit=None) -> str:
    if p.body not in BODY:
        raise SizeError(f"sfbcg_lna body = {p.body!r}: one of {', '.join(BODY)}")
    return BODY[p.body]


def from_name(name: str, kit=None) -> SfbcgLnaParams:
    for body, cell in BODY.items():
        if name == cell:
            return dataclasses.replace(default(kit), body=body)
    raise ValueError(f"no sfbcg_lna cell {name!r}: the cells are {', '.join(BODY.values())}")


def parts(p: SfbcgLnaParams, kit) -> dict:
    """The primitives' parameters as the LNA places them, the stack with the LNA's body mode."""
    return {
        "stack":   dataclasses.replace(p.stack, body=p.body),
        "mirror":  p.mirror,
        "coupler": p.coupler,
        "bridge":  p.bridge,
    }


def check(p: SfbcgLnaParams, kit) -> None:
    """Refuse what a primitive refuses, naming it, and a reference current that is no current."""
    cell_name(p, kit)
    if not 0 < p.iref < 1e-3:
        raise SizeError(f"sfbcg_lna iref = {p.iref:g} A: a reference between 0 and 1 mA")
    q = parts(p, kit)
    reuse_stack.check(q["stack"], kit)
    cascode_mirror.check(q["mirror"], kit)
    mim_array.check(q["coupler"], kit)
    mim_array.check(q["bridge"], kit)


def schematic(p: SfbcgLnaParams, kit, name: str) -> h.Module:
    q = parts(p, kit)
    stack, mirror, coupler, bridge = q["stack"], q["mirror"], q["coupler"], q["bridge"]
    pairs = [xbody_pair.XbodyPairParams(w=w, l=stack.l, ng=stack.ng, flavour=f, body=stack.body, ring=False)
             for w, f in ((stack.wn, "n"), (stack.wp, "p"))]
    pairs = [xbody_pair.schematic(x, kit, xbody_pair.cell_name(x, kit)) for x in pairs]
    core = reuse_stack.schematic(stack, kit, reuse_stack.cell_name(stack, kit), *pairs)
    bias = cascode_mirror.schematic(mirror, kit, cascode_mirror.cell_name(mirror, kit))
    cap = mim_array.schematic(coupler, kit, mim_array.cell_name(coupler, kit))
    link = mim_array.schematic(bridge, kit, mim_array.cell_name(bridge, kit))
    ring = guard_ring.schematic("guard_ring")

    m = h.Module(name=name)
    for port in PORTS:
        setattr(m, port, h.Port())
    for net in ("GN_A", "GN_B", "GP_A", "GP_B", "SN_A", "SN_B", "SP_A", "SP_B", "VBP", "VBG"):
        setattr(m, net, h.Signal())

    # core: OUTP is OUT_B, OUTN is OUT_A, so that the gain is non-inverting
    m.CORE = core(GN_A=m.GN_A, GN_B=m.GN_B, GP_A=m.GP_A, GP_B=m.GP_B, SN_A=m.SN_A, SN_B=m.SN_B,
                   SP_A=m.SP_A, SP_B=m.SP_B, OUT_A=m.OUTN, OUT_B=m.OUTP, VBP=m.VBP, VBG=m.VBG,
                   VDD=m.VDD, VSS=m.VSS)
    m.BIAS = bias(IREF=m.IREF, VBP=m.VBP, VBG=m.VBG, VDD=m.VDD, VSS=m.VSS)

    # couplers: INP to MN_A's gate and branch B's sources, INN the reverse; top plates on the pins
    for inst, pin, node in (("C_GNA", m.INP, m.GN_A), ("C_SNB", m.INP, m.SN_B), ("C_SPB", m.INP, m.SP_B),
                            ("C_GNB", m.INN, m.GN_B), ("C_SNA", m.INN, m.SN_A), ("C_SPA", m.INN, m.SP_A)):
        setattr(m, inst, cap(TOP=pin, BOT=node, VSS=m.VSS))

    # bridges: MP's gate follows MN's for signals, biased apart through Rb
    m.B_A = link(TOP=m.GN_A, BOT=m.GP_A, VSS=m.VSS)
    m.B_B = link(TOP=m.GN_B, BOT=m.GP_B, VSS=m.VSS)
    m.RING = ring(RING=m.VSS)
    return m


def build(params: SfbcgLnaParams, kit) -> Part:
    """The LNA's schematic; its layout comes with the block's floorplan, so layout and cell are None."""
    p = params
    require(kit)
    check(p, kit)
    name = cell_name(p, kit)
    return Part(name=name, module=schematic(p, kit, name), layout=None, cell=None, ports=list(PORTS),
                body_nets={"MN_A": WELLS[p.body]["well_a"], "MN_B": WELLS[p.body]["well_b"]})
