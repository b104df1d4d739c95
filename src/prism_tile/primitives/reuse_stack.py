# ------------------------------------------------------------------------------------------------
# reuse_stack.py
# Differential current-reuse core of the SFBCG LNA
# ------------------------------------------------------------------------------------------------
from dataclasses import dataclass

import hdl21 as h
import klayout.db as db

from .. import Part, naming
from ..draw.cells import adopt, own_names, tile
from ..draw.mos import check_size, landings, mos
from ..draw.pins import pin
from ..draw.res import R_MIN, rppd
from ..draw.route import rect, via_stack, wire
from ..draw.taps import tap_bar
from ..kits import SizeError, require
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
    ring: bool = True  # guard ring round the stack


def default(kit=None) -> ReuseStackParams:
    """The default size on `kit` (without one, the dataclass's)."""
    return naming.on_kit("reuse_stack", ReuseStackParams(), kit)


def cell_name(p: ReuseStackParams, kit=None) -> str:
    return naming.name("reuse_stack", p, default(kit))


def from_name(name: str, kit=None) -> ReuseStackParams:
    return naming.parse(name, "reuse_stack", default(kit), lambda q: cell_name(q, kit))


def _pairs(p: ReuseStackParams):
    return (xbody_pair.XbodyPairParams(w=p.wn, l=p.l, ng=p.ng, flavour="n", ring=False),
            xbody_pair.XbodyPairParams(w=p.wp, l=p.l, ng=p.ng, flavour="p", ring=False))


def check(p: ReuseStackParams, kit) -> None:
    """Refuse a size the kit can't draw, naming the parameter and the rule."""
    name = "reuse_stack "
    for device, sizes, names in ((kit.nfet, (p.wn, p.l, p.ng), ("wn", "l", "ng")),
                                 (kit.pfet, (p.wp, p.l, p.ng), ("wp", "l", "ng")),
                                 (kit.pfet, (p.wbp, p.lbp, p.ngbp), ("wbp", "lbp", "ngbp")),
                                 (kit.nfet, (p.wbn, p.lbn, p.ngbn), ("wbn", "lbn", "ngbn"))):
        check_size(kit, device, *sizes, names=names, owner="reuse_stack")
    for field in ("rf_w", "rf_l", "rb_w", "rb_l"):
        value = getattr(p, field)
        kit.snap_check(name + field, value)
        if value < R_MIN - 1e-9:
            raise SizeError(f"kit {kit.name}: {name}{field} = {value:g} um is below the rppd PCell's {R_MIN} um")


PORTS = ["GN_A", "GN_B", "GP_A", "GP_B", "SN_A", "SN_B", "SP_A", "SP_B", "OUT_A", "OUT_B", "VBP", "VBG", "VDD", "VSS"]

GAP_NP  = 2.4  # um, nfet pair's well rings to the pfet pair's n-wells (NW.b1 1.8, NBL.d 2.2)
GAP_PB  = 2.4  # um, pfet pair's n-wells to the Mbp devices (NW.b1 1.8)
GAP_NB  = 2.0  # um, nfet pair's well rings to the Mbn pair (NBL.e 1.0)
RES_GAP = 1.5  # um, resistor columns from the rest
BP_GAP  = 1.8  # um, between the two Mbp devices: the VDD spine and the VBP wire
VBG_GAP = 1.0  # um, the VBG wire over the core
W4      = 0.3  # um, Metal4 wires (Mn.a 0.2)
W3      = 0.3  # um, Metal3 wires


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
        setattr(m, f"RF_{s}", kit.hdl21_res("rppd", p.rf_w, p.rf_l)(p=out, n=gn, b=m.VSS))
        setattr(m, f"RB_{s}", kit.hdl21_res("rppd", p.rb_w, p.rb_l)(p=m.VBG, n=gp, b=m.VSS))
    return m


def _device(ly, kit, flavour, w, l, ng, name):
    """One bias device with a tap under its source bar, merged with it; landings toward +x."""
    cell = ly.create_cell(name)
    dev = mos(cell, kit, flavour, w, l, ng, db.DPoint(0.0, 0.0))
    lands = landings(cell, kit, dev, sources=0)
    g_up, d_up = lands["g_up"], lands["d_up"]
    s = dev.s
    kind = "n" if flavour == "p" else "p"
    left, right = s.left, s.right
    sides = []
    if flavour == "p":
        # n-taps down both sides as well, so that no p+ lies 20 um or more from a tie (LU.a)
        sides = [db.DBox(dev.activ.left - 0.96, s.bottom - 0.5, dev.activ.left - 0.6, dev.activ.top),
                 db.DBox(g_up.right + 0.5, s.bottom - 0.5, g_up.right + 0.86, dev.activ.top)]
        left, right = sides[0].left, sides[1].right
    tap = db.DBox(left, s.bottom - 0.5, right, s.bottom - 0.14)
    t_m1 = tap_bar(cell, kit, tap, kind)
    for side in sides:
        # the side bar keeps a contact space clear of the bottom bar's contacts; Activ and Metal1
        # bridge the two
        tap_bar(cell, kit, db.DBox(side.left, tap.top + 0.25, side.right, side.top), kind)
        rect(cell, kit, "tap", db.DBox(side.left, tap.top - 0.01, side.right, tap.top + 0.26))
        rect(cell, kit, "m1", db.DBox(side.left + 0.02, t_m1.top - 0.01, side.right - 0.02, tap.top + 0.28))
    rect(cell, kit, "m1", db.DBox(s.left, t_m1.top - 0.01, s.right, s.bottom + 0.01))
    bbox = dev.bbox + tap + g_up
    for side in sides:
        bbox = bbox + side
    return cell, dict(g_up=g_up, d_up=d_up, tap=t_m1, bbox=bbox)


def _moved(t: dict, tr: db.DTrans) -> dict:
    return {k: v.transformed(tr) for k, v in t.items()}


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
    tp = db.DTrans(db.DTrans.M0, 0.0, BN.top + GAP_NP + bp0.top)
    top.insert(db.DCellInstArray(pcell.cell_index(), tp))
    n = N.landings
    pl = {k: v.transformed(tp) for k, v in P.landings.items()}
    BP = pl["bound"]

    # Mbp pair above, mirrored so its drain bar faces the pfet pair, BP_GAP apart about the axis
    cbp, tbp = _device(ly, kit, "p", p.wbp, p.lbp, p.ngbp, "mbp")
    xa = -BP_GAP / 2 - tbp["bbox"].right
    ya = BP.top + GAP_PB + tbp["bbox"].top
    ta, tb = db.DTrans(db.DTrans.M0, xa, ya), db.DTrans(db.DTrans.R180, -xa, ya)
    top.insert(db.DCellInstArray(cbp.cell_index(), ta))
    top.insert(db.DCellInstArray(cbp.cell_index(), tb))
    bpA, bpB = _moved(tbp, ta), _moved(tbp, tb)
    nw = (bpA["bbox"] + bpB["bbox"]).enlarged(xbody_pair.NWELL_MARGIN, xbody_pair.NWELL_MARGIN)
    rect(top, kit, "nwell", nw)

    # Mbn pair below, drains under the nfet sources
    cbn, tbn = _device(ly, kit, "n", p.wbn, p.lbn, p.ngbn, "mbn")
    xa = n["S1"].center().x - tbn["d_up"].center().x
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
    x_rf = x_rb - RES_GAP - p.rf_w
    names_f, names_b = ("reuse_stack rf_w", "reuse_stack rf_l"), ("reuse_stack rb_w", "reuse_stack rb_l")
    rfA = rppd(top, kit, p.rf_w, p.rf_l, db.DPoint(x_rf, y_gn + 0.43), names_f)
    rbA = rppd(top, kit, p.rb_w, p.rb_l, db.DPoint(x_rb, y_gp + 0.43), names_b)
    rfB = rppd(top, kit, p.rf_w, p.rf_l, db.DPoint(-x_rf - p.rf_w, y_gn + 0.43), names_f)
    rbB = rppd(top, kit, p.rb_w, p.rb_l, db.DPoint(-x_rb - p.rb_w, y_gp + 0.43), names_b)

    # Metal4 wiring, branch A then its mirror image B
    for side, S, R, Rb, bp, bn in (("A", "1", rfA, rbA, bpA, bnA), ("B", "2", rfB, rbB, bpB, bnB)):
        nd, pd, ng_, pg, ns, ps = n["D" + S], pl["D" + S], n["G" + S], pl["G" + S], n["S" + S], pl["S" + S]
        for box in (nd, pd, bp["d_up"], bn["d_up"]):
            via_stack(top, kit, box, "m2", "m4")
        for box in (ng_, pg, ns, ps, R.a, R.b, Rb.a, Rb.b):
            via_stack(top, kit, box, "m1", "m4")
        xr = R.b.center().x
        # OUT: nfet drain up to the gap, over to the pfet drain and out to Rf's upper end
        wire(top, kit, "m4", [(nd.center().x, nd.center().y), (nd.center().x, y_out), (pd.center().x, y_out), (pd.center().x, pd.center().y)], W4)
        wire(top, kit, "m4", [(nd.center().x, y_out), (xr, y_out), (xr, R.b.center().y)], W4)
        # GN to Rf's lower end; GP to Rb's lower end
        wire(top, kit, "m4", [(ng_.center().x, y_gn), (R.a.center().x, y_gn), (R.a.center().x, R.a.center().y)], W4)
        wire(top, kit, "m4", [(pg.center().x, y_gp), (Rb.a.center().x, y_gp), (Rb.a.center().x, Rb.a.center().y)], W4)
        # SN down to the foot's drain (one vertical), SP up to Mbp's drain
        wire(top, kit, "m4", [(ns.center().x, ns.center().y), (ns.center().x, bn["d_up"].center().y)], W4)
        y_sp = (BP.top + bp["bbox"].bottom) / 2
        wire(top, kit, "m4", [(ps.center().x, ps.center().y), (ps.center().x, y_sp), (bp["d_up"].center().x, y_sp), (bp["d_up"].center().x, bp["d_up"].center().y)], W4)
        # the foot's p-tap to the guard ring's bottom side comes with the ring, below
        pin(top, kit, "m4", nd, f"OUT_{side}")
        pin(top, kit, "m4", ng_, f"GN_{side}")
        pin(top, kit, "m4", pg, f"GP_{side}")
        pin(top, kit, "m4", ns, f"SN_{side}")
        pin(top, kit, "m4", ps, f"SP_{side}")

    # VBG: the upper ends of both Rb, joined over the core
    y_vbg = max(core.top, rbA.b.top) + VBG_GAP
    wire(top, kit, "m4", [(rbA.b.center().x, rbA.b.center().y), (rbA.b.center().x, y_vbg), (rbB.b.center().x, y_vbg), (rbB.b.center().x, rbB.b.center().y)], W4)
    pin(top, kit, "m4", rbA.b, "VBG")

    # VBP: both Mbp gates, on Metal3
    for g in (bpA["g_up"], bpB["g_up"]):
        via_stack(top, kit, g, "m1", "m3")
    y_vbp = bpA["g_up"].center().y
    wire(top, kit, "m3", [(bpA["g_up"].center().x, y_vbp), (bpB["g_up"].center().x, y_vbp)], W3)
    pin(top, kit, "m3", bpA["g_up"], "VBP")

    # VDD: Mbp taps (joined across the axis), the foot gates (Metal3 across), the nfet pair's
    # well rings; one Metal4 spine on the axis
    tj = db.DBox(bpA["tap"].right - 0.1, bpA["tap"].bottom, bpB["tap"].left + 0.1, bpA["tap"].top)
    rect(top, kit, "m1", tj)
    for g in (bnA["g_up"], bnB["g_up"]):
        via_stack(top, kit, g, "m1", "m3")
    y_fg = bnA["g_up"].center().y
    wire(top, kit, "m3", [(bnA["g_up"].center().x, y_fg), (bnB["g_up"].center().x, y_fg)], W3)
    spine_lo = db.DBox(-0.25, y_fg - 0.15, 0.25, y_fg + 0.15)
    via_stack(top, kit, spine_lo, "m3", "m4")
    spine_hi = db.DBox(-0.25, tj.bottom, 0.25, tj.top)
    via_stack(top, kit, spine_hi, "m1", "m4")
    vb = n["VDD"]
    spine_mid = db.DBox(-0.25, vb.center().y - 0.3, 0.25, vb.center().y + 0.3)
    via_stack(top, kit, spine_mid, "m1", "m4")
    wire(top, kit, "m4", [(0.0, y_fg), (0.0, tj.center().y)], W4)
    pin(top, kit, "m4", spine_mid, "VDD")

    bound = core + rbA.bbox + rbB.bbox + rfA.bbox + rfB.bbox
    bound = bound + db.DBox(bound.left, bound.bottom, bound.right, y_vbg + W4 / 2)
    vss = None
    if p.ring:
        bound = guard_ring.around(top, kit, bound, xbody_pair.RING_GAP)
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
