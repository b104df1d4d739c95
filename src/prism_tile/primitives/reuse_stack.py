# ------------------------------------------------------------------------------------------------
# reuse_stack.py
# Differential current-reuse core of the SFBCG LNA
# ------------------------------------------------------------------------------------------------
import dataclasses
import math
from dataclasses import dataclass

import hdl21 as h
import klayout.db as db

from .. import Part, naming
from ..draw.cells import adopt, own_names, tile
from ..draw.mos import check_size, landings, mos
from ..draw.pins import pin
from ..draw import res
from ..draw.route import METALS, VIAS, rect, via_side, via_stack, wire
from ..draw.taps import tap_bar
from ..kits import SizeError, finite, require
from . import guard_ring, xbody_pair


@dataclass
class ReuseStackParams:
    wn: float = 20.0  # um, MN
    wp: float = 40.0  # um, MP
    l: float = 0.13  # um, MN and MP
    ng: int = 8
    wbp: float = 160.0  # um, Mbp: 8 fingers of 20 um, the unit of the bias mirror's pfet diode
    lbp: float = 2.0  # um, long so that Mbp follows the mirror's diode within 2 %
    ngbp: int = 8
    wbn: float = 2.0  # um, Mbn
    lbn: float = 0.13  # um
    ngbn: int = 2
    rf_w: float = 1.0  # um, Rf (rppd)
    rf_l: float = 3.8
    rb_w: float = 0.5  # um, Rb (rppd)
    rb_l: float = 19.0
    body: str = "cross"  # "cross": back gates cross-coupled; "self": each body on its own source
    ring: bool = True  # guard ring round the stack


def default(kit=None) -> ReuseStackParams:
    """The default size on `kit` (without one, the dataclass's)."""
    return naming.on_kit("reuse_stack", ReuseStackParams(), kit)


def cell_name(p: ReuseStackParams, kit=None) -> str:
    """reuse_stack at the default size, reuse_stack_self with every body on its own source; then
    each changed parameter, as reuse_stack_self_wn10."""
    if p.body not in BODIES:
        raise SizeError(f"reuse_stack body = {p.body!r}: one of {', '.join(BODIES)}")
    words = ["self"] if p.body == "self" else []
    return naming.name("reuse_stack", p, dataclasses.replace(default(kit), body=p.body), words)


def from_name(name: str, kit=None) -> ReuseStackParams:
    body = "self" if name.split("_")[2:3] == ["self"] else "cross"
    start = dataclasses.replace(default(kit), body=body)
    return naming.parse(name, "reuse_stack", start, lambda q: cell_name(q, kit), ("self",))


def _pairs(p: ReuseStackParams):
    return (xbody_pair.XbodyPairParams(w=p.wn, l=p.l, ng=p.ng, flavour="n", body=p.body, ring=False),
            xbody_pair.XbodyPairParams(w=p.wp, l=p.l, ng=p.ng, flavour="p", body=p.body, ring=False))


def check(p: ReuseStackParams, kit) -> None:
    """Refuse a size the kit can't draw, naming the parameter and the rule, then one outside the
    signed-off range, naming the bound."""
    finite(kit, "reuse_stack", p)
    if p.body not in BODIES:
        raise SizeError(f"reuse_stack body = {p.body!r}: one of {', '.join(BODIES)}")
    name = "reuse_stack "
    for device, sizes, names in ((kit.nfet, (p.wn, p.l, p.ng), ("wn", "l", "ng")),
                                 (kit.pfet, (p.wp, p.l, p.ng), ("wp", "l", "ng")),
                                 (kit.pfet, (p.wbp, p.lbp, p.ngbp), ("wbp", "lbp", "ngbp")),
                                 (kit.nfet, (p.wbn, p.lbn, p.ngbn), ("wbn", "lbn", "ngbn"))):
        check_size(kit, device, *sizes, names=names, owner="reuse_stack")
    res.check(kit, p.rf_w, p.rf_l, (name + "rf_w", name + "rf_l"))
    res.check(kit, p.rb_w, p.rb_l, (name + "rb_w", name + "rb_l"))
    kit.within("reuse_stack", p)


BODIES = ("cross", "self")
PORTS  = ["GN_A", "GN_B", "GP_A", "GP_B", "SN_A", "SN_B", "SP_A", "SP_B", "OUT_A", "OUT_B", "VBP", "VBG", "VDD", "VSS"]

GAP_NP    = 2.4   # um, nfet pair's well rings to the pfet pair's n-wells (NW.b1 1.8, NBL.d 2.2), or the kit's more
GAP_PB    = 2.4   # um, pfet pair's n-wells to the Mbp devices (NW.b1 1.8)
GAP_NB    = 2.0   # um, nfet pair's well rings to the Mbn pair (NBL.e 1.0)
RES_GAP   = 1.5   # um, resistor columns from the rest
RPM_SPACE = 0.84  # um, between two resistors' rpm (rpm.2), where the kit draws one
BP_GAP    = 1.8   # um, between the two Mbp devices: the VDD spine and the VBP wire
VBG_GAP   = 1.0   # um, the VBG wire over the core
WIRE      = 0.3   # um, Metal3 and Metal4 wires (Mn.a 0.2), or the kit's wider
SIDE_GAP  = 0.6   # um, an Mbp's n-tap side bars to its Activ
SIDE_OUT  = 0.5   # um, the far side bar past the gate landing
CAP_GAP   = 0.4   # um, an Mbp's n-tap over its drain bar, where it needs one


def schematic(p: ReuseStackParams, kit, name: str, npair: h.Module, ppair: h.Module) -> h.Module:
    m = h.Module(name=name)
    for port in PORTS:
        setattr(m, port, h.Port())
    m.XN = npair(D1=m.OUT_A, D2=m.OUT_B, G1=m.GN_A, G2=m.GN_B, S1=m.SN_A, S2=m.SN_B, VDD=m.VDD, VSS=m.VSS)
    m.XP = ppair(D1=m.OUT_A, D2=m.OUT_B, G1=m.GP_A, G2=m.GP_B, S1=m.SP_A, S2=m.SP_B, VSS=m.VSS)
    for s in ("A", "B"):
        sp, sn, out, gn, gp = (getattr(m, f"{n}_{s}") for n in ("SP", "SN", "OUT", "GN", "GP"))
        setattr(m, f"MBP_{s}", kit.hdl21_mos("p", p.wbp, p.lbp, p.ngbp)(d=sp, g=m.VBP, s=m.VDD, b=m.VDD))
        setattr(m, f"MBN_{s}", kit.hdl21_mos("n", p.wbn, p.lbn, p.ngbn)(d=sn, g=m.VDD, s=m.VSS, b=m.VSS))
        setattr(m, f"RF_{s}", kit.hdl21_res(kit.resistor, p.rf_w, p.rf_l)(p=out, n=gn, b=m.VSS))
        setattr(m, f"RB_{s}", kit.hdl21_res(kit.resistor, p.rb_w, p.rb_l)(p=m.VBG, n=gp, b=m.VSS))
    return m


def _device(ly, kit, flavour, w, l, ng, name, names):
    """One bias device with a tap under its source bar, merged with it; landings toward +x.
    `names` are its parameters (w, l, ng) as the stack knows them."""
    r = kit.rules
    cell = ly.create_cell(name)
    dev = mos(cell, kit, flavour, w, l, ng, db.DPoint(0.0, 0.0))
    lands = landings(cell, kit, dev, sources=0)
    g_up, d_up = lands["g_up"], lands["d_up"]
    s = dev.s
    kind = "n" if flavour == "p" else "p"
    t = xbody_pair.TAP_W
    d = r.activ_enc_cont - r.m1_enc_cont
    left, right = s.left, s.right
    sides, cap = [], None
    if flavour == "p":
        # n-taps down both sides as well, so that no p+ lies 20 um or more from a tie (LU.a)
        sides = [db.DBox(dev.activ.left - SIDE_GAP - t, s.bottom - 0.14 - t, dev.activ.left - SIDE_GAP, dev.activ.top),
                 db.DBox(g_up.right + SIDE_OUT, s.bottom - 0.14 - t, g_up.right + SIDE_OUT + t, dev.activ.top)]
        left, right = sides[0].left, sides[1].right
    tap = db.DBox(left, s.bottom - 0.14 - t, right, s.bottom - 0.14)

    # where the kit's tie distance holds at every point: the diffusion farthest from the taps'
    # contact rows (Magic reaches from them) is the top middle between the side bars, or the top;
    # a wide pfet of long fingers takes a third bar over its drain bar, and its sides reach it
    half = (right - left - t) / 2 if sides else math.inf
    far = min(half, dev.activ.top - tap.center().y) if r.tie_every_point else 0.0
    # where the kit holds some point of a diffusion, KLayout grows each bar by the tie distance
    # with square corners (LU.a): the middle of a wide pfet of long fingers stays out of reach
    if sides and not r.tie_every_point and sides[1].left - sides[0].right > 2 * r.tie_distance \
            and dev.activ.top - tap.top > r.tie_distance:
        far = math.inf
    if sides and far > r.tie_distance + 1e-9:
        cap = db.DBox(left, dev.d.top + CAP_GAP, right, dev.d.top + CAP_GAP + t)
        far = min(far, (cap.center().y - tap.center().y) / 2)
        sides = [db.DBox(b.left, b.bottom, b.right, cap.top) for b in sides]
    if far > r.tie_distance + 1e-9:
        nw, nl, nn = names
        rule = r.rule("tie_distance_" + flavour)
        raise SizeError(f"kit {kit.name}: reuse_stack ({name.capitalize()}) {nw} = {w:g} um, {nl} = {l:g} um, {nn} = {ng}: "
                        f"its diffusion lies {far:.3g} um from its taps' contacts, over {r.tie_distance:g} um ({rule})")

    t_m1 = tap_bar(cell, kit, tap, kind)
    c_m1 = tap_bar(cell, kit, cap, kind) if cap else None
    for side in sides:
        # the side bar keeps a contact space clear of the bottom bar's contacts; Activ and Metal1
        # bridge the two
        upper = cap.bottom - 0.25 if cap else side.top
        tap_bar(cell, kit, db.DBox(side.left, tap.top + 0.25, side.right, upper), kind)
        rect(cell, kit, "tap", db.DBox(side.left, tap.top - 0.01, side.right, tap.top + 0.26))
        rect(cell, kit, "m1", db.DBox(side.left + d, t_m1.top - 0.01, side.right - d, tap.top + 0.28))
        if cap:
            rect(cell, kit, "tap", db.DBox(side.left, cap.bottom - 0.26, side.right, cap.bottom + 0.01))
            rect(cell, kit, "m1", db.DBox(side.left + d, cap.bottom - 0.28, side.right - d, c_m1.bottom + 0.01))
    rect(cell, kit, "m1", db.DBox(s.left, t_m1.top - 0.01, s.right, s.bottom + 0.01))
    bbox = dev.bbox + tap + g_up
    for side in sides + ([cap] if cap else []):
        bbox = bbox + side
    return cell, dict(g_up=g_up, d_up=d_up, tap=t_m1, bbox=bbox)


def _moved(t: dict, tr: db.DTrans) -> dict:
    return {k: v.transformed(tr) for k, v in t.items()}


def _land(kit, box: db.DBox, lower: str, upper: str, grow: int = 0) -> db.DBox:
    """`box`, grown where the kit's via stack from `lower` to `upper` needs more: a cut of each via
    with its enclosures, and the area of a metal between (Mn.d); `grow` +1 grows it up, -1 down, 0
    about its centre, and its width grows about its centre."""
    r = kit.rules
    g = r.grid
    i0, i1 = METALS.index(lower), METALS.index(upper)
    side = max(via_side(kit, VIAS[pair]) for pair in zip(METALS[i0:i1], METALS[i0 + 1 : i1 + 1]))
    w, h = max(box.width(), side), max(box.height(), side)
    if i1 - i0 > 1:
        w = max(w, r.mn_area / h)
    dx = math.ceil((w - box.width()) / 2 / g - 1e-9) * g
    dy = math.ceil((h - box.height()) / (1 if grow else 2) / g - 1e-9) * g
    if dx <= 0 and dy <= 0:
        return box
    return db.DBox(box.left - dx, box.bottom - (dy if grow <= 0 else 0), box.right + dx, box.top + (dy if grow >= 0 else 0))


def build(params: ReuseStackParams, kit) -> Part:
    p = params
    require(kit)
    check(p, kit)
    name = cell_name(p, kit)
    ly, top = tile(name)

    # the two pairs, without their own rings and labels
    npp, ppp = _pairs(p)
    N, P = xbody_pair.build(npp, kit), xbody_pair.build(ppp, kit)
    ncell, pcell = adopt(ly, N, kit), adopt(ly, P, kit)
    top.insert(db.DCellInstArray(ncell.cell_index(), db.DTrans()))
    BN, bp0 = N.landings["bound"], P.landings["bound"]
    r = kit.rules
    wire_w = max(WIRE, r.mn_w)
    # the pfet pair's n-wells keep nwell.7 from the nfet pair's deep n-well, inside its rings
    gap_np = max(GAP_NP, r.dnwell_to_nwell - r.nwell_out_dnwell)
    tp = db.DTrans(db.DTrans.M0, 0.0, BN.top + gap_np + bp0.top)
    top.insert(db.DCellInstArray(pcell.cell_index(), tp))
    n = N.landings
    pl = {k: v.transformed(tp) for k, v in P.landings.items()}
    BP = pl["bound"]

    # Mbp pair above, mirrored so its drain bar faces the pfet pair, BP_GAP apart about the axis
    cbp, tbp = _device(ly, kit, "p", p.wbp, p.lbp, p.ngbp, "mbp", ("wbp", "lbp", "ngbp"))
    xa = -BP_GAP / 2 - tbp["bbox"].right
    ya = BP.top + GAP_PB + tbp["bbox"].top
    ta, tb = db.DTrans(db.DTrans.M0, xa, ya), db.DTrans(db.DTrans.R180, -xa, ya)
    top.insert(db.DCellInstArray(cbp.cell_index(), ta))
    top.insert(db.DCellInstArray(cbp.cell_index(), tb))
    bpA, bpB = _moved(tbp, ta), _moved(tbp, tb)
    nw = (bpA["bbox"] + bpB["bbox"]).enlarged(xbody_pair.NWELL_MARGIN, xbody_pair.NWELL_MARGIN)
    rect(top, kit, "nwell", nw)

    # Mbn pair below, drains under the nfet sources; a wide one moves out, its gate landing Mn.b
    # clear of the VDD spine's via stack on the axis
    cbn, tbn = _device(ly, kit, "n", p.wbn, p.lbn, p.ngbn, "mbn", ("wbn", "lbn", "ngbn"))
    spine = _land(kit, db.DBox(-0.25, -0.15, 0.25, 0.15), "m3", "m4").right
    widen = _land(kit, tbn["g_up"], "m1", "m3").right - tbn["g_up"].right
    xa = min(n["S1"].center().x - tbn["d_up"].center().x, -spine - r.mn_space - widen - tbn["bbox"].right)
    ya = BN.bottom - GAP_NB - tbn["bbox"].top
    ta, tb = db.DTrans(xa, ya), db.DTrans(db.DTrans.M90, -xa, ya)
    top.insert(db.DCellInstArray(cbn.cell_index(), ta))
    top.insert(db.DCellInstArray(cbn.cell_index(), tb))
    bnA, bnB = _moved(tbn, ta), _moved(tbn, tb)

    core = BN + BP + nw + bnA["bbox"] + bnB["bbox"]
    y_gn, y_gp = n["G1"].center().y, pl["G1"].center().y
    y_out = (BN.top + BP.bottom) / 2

    # resistors beside the core: Rb inner, its lower end level with GP, running up; Rf outer, its
    # lower end level with GN; only the wires to Rf cross Rb's column, below Rb
    x_rb = core.left - RES_GAP - p.rb_w
    x_rf = x_rb - max(RES_GAP, res.margin(kit, p.rb_w) + res.margin(kit, p.rf_w) + RPM_SPACE) - p.rf_w
    names_f, names_b = ("reuse_stack rf_w", "reuse_stack rf_l"), ("reuse_stack rb_w", "reuse_stack rb_l")
    rfA = res.resistor(top, kit, p.rf_w, p.rf_l, db.DPoint(x_rf, y_gn + 0.43), names_f)
    rbA = res.resistor(top, kit, p.rb_w, p.rb_l, db.DPoint(x_rb, y_gp + 0.43), names_b)
    rfB = res.resistor(top, kit, p.rf_w, p.rf_l, db.DPoint(-x_rf - p.rf_w, y_gn + 0.43), names_f)
    rbB = res.resistor(top, kit, p.rb_w, p.rb_l, db.DPoint(-x_rb - p.rb_w, y_gp + 0.43), names_b)

    # Metal4 wiring, branch A then its mirror image B
    for side, S, R, Rb, bp, bn in (("A", "1", rfA, rbA, bpA, bnA), ("B", "2", rfB, rbB, bpB, bnB)):
        nd, pd, ng_, pg, ns, ps = n["D" + S], pl["D" + S], n["G" + S], pl["G" + S], n["S" + S], pl["S" + S]
        # drain landings grow away from their gate straps, which the gate wires pass
        for box, grow in ((nd, 1), (pd, -1), (bp["d_up"], -1), (bn["d_up"], 1)):
            via_stack(top, kit, _land(kit, box, "m2", "m4", grow), "m2", "m4")
        for box in (ng_, pg, ns, ps, R.a, R.b, Rb.a, Rb.b):
            via_stack(top, kit, _land(kit, box, "m1", "m4"), "m1", "m4")
        xr = R.b.center().x
        # OUT: nfet drain up to the gap, over to the pfet drain and out to Rf's upper end
        wire(top, kit, "m4", [(nd.center().x, nd.center().y), (nd.center().x, y_out), (pd.center().x, y_out), (pd.center().x, pd.center().y)], wire_w)
        wire(top, kit, "m4", [(nd.center().x, y_out), (xr, y_out), (xr, R.b.center().y)], wire_w)
        # a row just clear of Rf's upper pad leaves a notch under Mn.b between them: fill it
        hw, pad = wire_w / 2, _land(kit, R.b, "m1", "m4")
        if 0 < max(pad.bottom - (y_out + hw), (y_out - hw) - pad.top) < r.mn_space - 1e-9:
            rect(top, kit, "m4", db.DBox(pad.left, min(pad.bottom, y_out - hw), pad.right, max(pad.top, y_out + hw)))
        # GN to Rf's lower end; GP to Rb's lower end
        wire(top, kit, "m4", [(ng_.center().x, y_gn), (R.a.center().x, y_gn), (R.a.center().x, R.a.center().y)], wire_w)
        wire(top, kit, "m4", [(pg.center().x, y_gp), (Rb.a.center().x, y_gp), (Rb.a.center().x, Rb.a.center().y)], wire_w)
        # SN down to the foot's drain (one vertical, or a jog over a wide foot), SP up to Mbp's drain
        xs, xd, y_jog = ns.center().x, bn["d_up"].center().x, (BN.bottom + bn["bbox"].top) / 2
        jog = [(xs, y_jog), (xd, y_jog)] if abs(xd - xs) > 1e-6 else []
        wire(top, kit, "m4", [(xs, ns.center().y), *jog, (xd if jog else xs, bn["d_up"].center().y)], wire_w)
        y_sp = (BP.top + bp["bbox"].bottom) / 2
        wire(top, kit, "m4", [(ps.center().x, ps.center().y), (ps.center().x, y_sp), (bp["d_up"].center().x, y_sp), (bp["d_up"].center().x, bp["d_up"].center().y)], wire_w)
        # the foot's p-tap to the guard ring's bottom side comes with the ring, below
        pin(top, kit, "m4", _land(kit, nd, "m2", "m4", 1), f"OUT_{side}")
        for box, net in ((ng_, "GN"), (pg, "GP"), (ns, "SN"), (ps, "SP")):
            pin(top, kit, "m4", _land(kit, box, "m1", "m4"), f"{net}_{side}")

    # VBG: the upper ends of both Rb, joined over the core
    y_vbg = max(core.top, rbA.b.top) + VBG_GAP
    wire(top, kit, "m4", [(rbA.b.center().x, rbA.b.center().y), (rbA.b.center().x, y_vbg), (rbB.b.center().x, y_vbg), (rbB.b.center().x, rbB.b.center().y)], wire_w)
    pin(top, kit, "m4", _land(kit, rbA.b, "m1", "m4"), "VBG")

    # VBP: both Mbp gates, on Metal3
    for g in (bpA["g_up"], bpB["g_up"]):
        via_stack(top, kit, _land(kit, g, "m1", "m3"), "m1", "m3")
    y_vbp = bpA["g_up"].center().y
    wire(top, kit, "m3", [(bpA["g_up"].center().x, y_vbp), (bpB["g_up"].center().x, y_vbp)], wire_w)
    pin(top, kit, "m3", _land(kit, bpA["g_up"], "m1", "m3"), "VBP")

    # VDD: Mbp taps (joined across the axis), the foot gates (Metal3 across), the nfet pair's
    # well rings; one Metal4 spine on the axis
    tj = db.DBox(bpA["tap"].right - 0.1, bpA["tap"].bottom, bpB["tap"].left + 0.1, bpA["tap"].top)
    rect(top, kit, "m1", tj)
    for g in (bnA["g_up"], bnB["g_up"]):
        via_stack(top, kit, _land(kit, g, "m1", "m3"), "m1", "m3")
    y_fg = bnA["g_up"].center().y
    wire(top, kit, "m3", [(bnA["g_up"].center().x, y_fg), (bnB["g_up"].center().x, y_fg)], wire_w)
    spine_lo = db.DBox(-0.25, y_fg - 0.15, 0.25, y_fg + 0.15)
    via_stack(top, kit, _land(kit, spine_lo, "m3", "m4"), "m3", "m4")
    spine_hi = db.DBox(-0.25, tj.bottom, 0.25, tj.top)
    via_stack(top, kit, _land(kit, spine_hi, "m1", "m4"), "m1", "m4")
    vb = n["VDD"]
    spine_mid = db.DBox(-0.25, vb.center().y - 0.3, 0.25, vb.center().y + 0.3)
    spine_mid = _land(kit, spine_mid, "m1", "m4")
    via_stack(top, kit, spine_mid, "m1", "m4")
    wire(top, kit, "m4", [(0.0, y_fg), (0.0, tj.center().y)], wire_w)
    pin(top, kit, "m4", spine_mid, "VDD")

    bound = core + rbA.bbox + rbB.bbox + rfA.bbox + rfB.bbox
    bound = bound + db.DBox(bound.left, bound.bottom, bound.right, y_vbg + wire_w / 2)
    vss = None
    if p.ring:
        # the foot's p-taps lie at the ring's bottom side: their pSD keep pSD.b from the ring's
        gap = max(xbody_pair.RING_GAP, r.psd_space + 2 * r.psd_enc_activ)
        bound = guard_ring.around(top, kit, bound, gap)
        d = kit.rules.activ_enc_cont - kit.rules.m1_enc_cont
        ring_top = bound.bottom + 0.36 - d
        for bn in (bnA, bnB):
            t = bn["tap"]
            rect(top, kit, "m1", db.DBox(t.left, ring_top - 0.05, t.right, t.bottom + 0.05))
        vss = db.DBox(bound.left + 1.0, bound.bottom + d, bound.right - 1.0, ring_top)
        pin(top, kit, "m1", vss, "VSS")

    own_names(ly, top)
    return Part(
        name=name,
        module=schematic(p, kit, name, N.module, P.module),
        layout=ly,
        cell=top,
        ports=list(PORTS),
        body_nets={"XN.M1": "SN_B", "XN.M2": "SN_A", "XP.M1": "SP_B", "XP.M2": "SP_A"},
        isolated=["XN.M1", "XN.M2"],
    )
