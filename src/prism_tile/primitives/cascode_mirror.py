# ------------------------------------------------------------------------------------------------
# cascode_mirror.py
# LNA bias: cascoded nfet mirror, pfet diode, VBG replica
# ------------------------------------------------------------------------------------------------
import math
from dataclasses import dataclass

import hdl21 as h
import klayout.db as db

from .. import Part, naming
from ..draw.cells import own_names, tile
from ..draw.mos import check_size, landings, mos
from ..draw.pins import pin
from ..draw.res import R_MIN, rppd
from ..draw.route import rect, via_stack, wire
from ..draw.taps import tap_bar
from ..kits import SizeError, require
from . import guard_ring

IREF     = 15e-6  # A, the LNA's reference current
PORTS    = ["IREF", "VBP", "VBG", "VDD", "VSS"]
SEG_GAP  = 1.6  # um, between segments of a row
AXIS_GAP = 2.4  # um, between the two middle segments: the axis wire
ROW_GAP  = 3.0  # um, between rows
NW_GAP   = 2.0  # um, cascode row to the pfet row's n-well (NW.d 0.31; the VBP wire)
RES_GAP  = 2.0  # um, resistor columns from the rows
R_W      = 0.5  # um, Rbias and Rvbg width
W3       = 0.3  # um, Metal3 wires
W4       = 0.3  # um, Metal4 wires
STRAP_W     = 2.0   # um, Metal1 straps from row 1 to the ring
STRAP_PITCH = 10.0  # um


@dataclass
class CascodeMirrorParams:
    k: int = 5  # nfet mirror ratio
    units: int = 2  # fingers of M1 in each half
    wf_n: float = 2.0  # um, finger width of M1, M2
    l_n: float = 4.0
    wf_c: float = 8.0  # um, finger width of MC1, MC2
    l_c: float = 4.0
    wf_p: float = 20.0  # um, finger width of MDP and MREP: Mbp's finger
    l_p: float = 2.0
    ng_dp: int = 4  # MDP fingers
    ng_rep: int = 2  # MREP fingers
    wf_rep: float = 10.0  # um, MREP finger width: MREP is one Mbp finger (20 um) in two
    rbias_l: float = 17.0  # um, rppd 0.5 um wide
    rvbg_l: float = 20.5  # um, rppd 0.5 um wide
    ring: bool = True  # guard ring round the mirror


def default(kit=None) -> CascodeMirrorParams:
    """The default size on `kit` (without one, the dataclass's)."""
    return naming.on_kit("cascode_mirror", CascodeMirrorParams(), kit)


def cell_name(p: CascodeMirrorParams, kit=None) -> str:
    return naming.name("cascode_mirror", p, default(kit))


def from_name(name: str, kit=None) -> CascodeMirrorParams:
    return naming.parse(name, "cascode_mirror", default(kit), lambda q: cell_name(q, kit))


def check(p: CascodeMirrorParams, kit) -> None:
    """Refuse a size the kit can't draw, naming the parameter and the rule."""
    if p.k < 1 or p.units < 1:
        raise SizeError(f"cascode_mirror k = {p.k}, units = {p.units}: each at least 1")
    if p.units % 2:
        raise SizeError(f"cascode_mirror units = {p.units}: each half of M1 and MC1 is one device of `units` fingers, and the source straps need an even count")
    c = "cascode_mirror "
    for device, sizes, names in ((kit.nfet, (p.wf_n * p.units, p.l_n, p.units), ("wf_n x units", "l_n", "units", "wf_n")),
                                 (kit.nfet, (p.wf_c * p.units, p.l_c, p.units), ("wf_c x units", "l_c", "units", "wf_c")),
                                 (kit.pfet, (p.wf_p * p.ng_dp, p.l_p, p.ng_dp), ("wf_p x ng_dp", "l_p", "ng_dp", "wf_p")),
                                 (kit.pfet, (p.wf_rep * p.ng_rep, p.l_p, p.ng_rep), ("wf_rep x ng_rep", "l_p", "ng_rep", "wf_rep"))):
        check_size(kit, device, *sizes, names=names, owner="cascode_mirror")
    for field in ("rbias_l", "rvbg_l"):
        value = getattr(p, field)
        kit.snap_check(c + field, value)
        if value < R_MIN - 1e-9:
            raise SizeError(f"kit {kit.name}: {c}{field} = {value:g} um is below the rppd PCell's {R_MIN} um")


def bench_params(p: CascodeMirrorParams, stack) -> dict:
    """The bias that the benches set from the generators: IREF, the ratio N into Mbp of the reuse
    stack `stack`, Mbp's and MDP's sizes (m, as SPICE takes them), and the currents they carry."""
    if abs(p.wf_p - stack.wbp / stack.ngbp) > 1e-9 or p.l_p != stack.lbp:
        raise SizeError(f"cascode_mirror wf_p = {p.wf_p:g} um, l_p = {p.l_p:g} um: MDP's fingers are Mbp's ({stack.wbp / stack.ngbp:g}/{stack.lbp:g} um)")
    n = p.k * stack.ngbp / p.ng_dp
    return {
        "iref": IREF, "mirror_n": n, "idiode": p.k * IREF, "ibranch": n * IREF,
        "mbp_w": stack.wbp * 1e-6, "mbp_l": stack.lbp * 1e-6, "mbp_ng": stack.ngbp,
        "mdp_w": p.wf_p * p.ng_dp * 1e-6, "mdp_l": p.l_p * 1e-6, "mdp_ng": p.ng_dp,
    }


def schematic(p: CascodeMirrorParams, kit, name: str) -> h.Module:
    m = h.Module(name=name)
    for port in PORTS:
        setattr(m, port, h.Port())
    m.y, m.a, m.b = h.Signal(), h.Signal(), h.Signal()
    ng1 = 2 * p.units
    ng2 = p.k * ng1
    m.M1 = kit.hdl21_mos("n", p.wf_n * ng1, p.l_n, ng1)(d=m.a, g=m.y, s=m.VSS, b=m.VSS)
    m.M2 = kit.hdl21_mos("n", p.wf_n * ng2, p.l_n, ng2)(d=m.b, g=m.y, s=m.VSS, b=m.VSS)
    m.MC1 = kit.hdl21_mos("n", p.wf_c * ng1, p.l_c, ng1)(d=m.y, g=m.IREF, s=m.a, b=m.VSS)
    m.MC2 = kit.hdl21_mos("n", p.wf_c * ng2, p.l_c, ng2)(d=m.VBP, g=m.IREF, s=m.b, b=m.VSS)
    m.MDP = kit.hdl21_mos("p", p.wf_p * p.ng_dp, p.l_p, p.ng_dp)(d=m.VBP, g=m.VBP, s=m.VDD, b=m.VDD)
    m.MREP = kit.hdl21_mos("p", p.wf_rep * p.ng_rep, p.l_p, p.ng_rep)(d=m.VBG, g=m.VBP, s=m.VDD, b=m.VDD)
    m.RBIAS = kit.hdl21_res("rppd", R_W, p.rbias_l)(p=m.IREF, n=m.y, b=m.VSS)
    m.RVBG = kit.hdl21_res("rppd", R_W, p.rvbg_l)(p=m.VBG, n=m.VSS, b=m.VSS)
    return m


def _straps(left: float, right: float, width: float = STRAP_W, pitch: float = STRAP_PITCH, grid: float = 0.005):
    """Spans of Metal1 straps along [left, right], one at each end, on the grid."""
    if right - left <= width + pitch:
        return [(left, right)] if right - left <= 2 * width else [(left, left + width), (right - width, right)]
    n = math.ceil((right - left - width) / pitch)
    step = (right - left - width) / n
    starts = [round((left + i * step) / grid) * grid for i in range(n + 1)]
    return [(x, x + width) for x in starts]


def _segment(ly, kit, flavour, wf, l, ng, name, tap=False):
    """One strapped device segment; landings at its +x end (s_up, g_up) and on its drain bar
    (d_up); `tap` puts a p-tap under a VSS source bar."""
    cell = ly.create_cell(name)
    dev = mos(cell, kit, flavour, wf * ng, l, ng, db.DPoint(0.0, 0.0))
    lands = landings(cell, kit, dev, sources=1)
    bbox = dev.bbox + lands["s_up"] + lands["g_up"]

    # substrate tie under the row, whatever the ring's distance (LU.b)
    if tap:
        s = dev.s
        t = tap_bar(cell, kit, db.DBox(s.left, s.bottom - 0.5, s.right, s.bottom - 0.14), "p")
        rect(cell, kit, "m1", db.DBox(s.left, t.top - 0.01, s.right, s.bottom + 0.01))
        bbox = bbox + t
    d_end = db.DBox(dev.d.right - 0.5, dev.d.bottom, dev.d.right, dev.d.top)
    return cell, dict(lands, s=dev.s, d_end=d_end, bbox=bbox, activ=dev.activ)


def _row(top, ly, kit, cells, y0):
    """Place segments [outer, inner] of each half left to right as outer|inner|inner|outer, the right
    half mirrored; returns the landings of [outer_left, inner_left, inner_right, outer_right]."""
    (co, to), (ci, ti) = cells
    # inner left: its right edge AXIS_GAP/2 left of the axis; outer left: SEG_GAP further left
    xi = -AXIS_GAP / 2 - ti["bbox"].right
    xo = xi + ti["bbox"].left - SEG_GAP - to["bbox"].right
    out = []
    for c, t, x in ((co, to, xo), (ci, ti, xi)):
        tr = db.DTrans(x, y0 - t["bbox"].bottom)
        top.insert(db.DCellInstArray(c.cell_index(), tr))
        out.append({k: v.transformed(tr) for k, v in t.items()})
    for c, t, x in ((ci, ti, xi), (co, to, xo)):
        tr = db.DTrans(db.DTrans.M90, -x, y0 - t["bbox"].bottom)
        top.insert(db.DCellInstArray(c.cell_index(), tr))
        out.append({k: v.transformed(tr) for k, v in t.items()})
    return out


def build(params: CascodeMirrorParams, kit) -> Part:
    p = params
    require(kit)
    check(p, kit)
    name = cell_name(p, kit)
    ly, top = tile(name)
    u = p.units
    # row 1: M2 | M1 | M1 | M2 (lower devices), row 2: MC2 | MC1 | MC1 | MC2 (cascodes)
    r1 = _row(top, ly, kit, [_segment(ly, kit, "n", p.wf_n, p.l_n, p.k * u, "m2_half", tap=True), _segment(ly, kit, "n", p.wf_n, p.l_n, u, "m1_half", tap=True)], 0.0)
    y2 = max(s["bbox"].top for s in r1) + ROW_GAP
    r2 = _row(top, ly, kit, [_segment(ly, kit, "n", p.wf_c, p.l_c, p.k * u, "mc2_half"), _segment(ly, kit, "n", p.wf_c, p.l_c, u, "mc1_half")], y2)

    # pfet row above, mirrored so its drain bars face the cascodes: MDP left of the axis, MREP right
    cdp, tdp = _segment(ly, kit, "p", p.wf_p, p.l_p, p.ng_dp, "mdp")
    crp, trp = _segment(ly, kit, "p", p.wf_rep, p.l_p, p.ng_rep, "mrep")
    y3 = max(s["bbox"].top for s in r2) + NW_GAP + 0.4
    tr_dp = db.DTrans(db.DTrans.M0, -AXIS_GAP / 2 - tdp["bbox"].right, y3 + tdp["bbox"].top)
    tr_rp = db.DTrans(db.DTrans.M0, AXIS_GAP / 2 - trp["bbox"].left, y3 + trp["bbox"].top)
    top.insert(db.DCellInstArray(cdp.cell_index(), tr_dp))
    top.insert(db.DCellInstArray(crp.cell_index(), tr_rp))
    dp = {k: v.transformed(tr_dp) for k, v in tdp.items()}
    rp = {k: v.transformed(tr_rp) for k, v in trp.items()}
    # n-tap above the pfets' source bars (VDD), joined to them; one n-well over the row
    s_top = max(dp["s"].top, rp["s"].top)
    tap = db.DBox(dp["s"].left, s_top + 0.14, rp["s"].right, s_top + 0.5)
    tap_m1 = tap_bar(top, kit, tap, "n")
    for t in (dp, rp):
        s = t["s"] + t["s_up"]  # the source bar with its landing
        rect(top, kit, "m1", db.DBox(s.left, s.bottom, s.right, tap_m1.bottom + 0.01))
    # n-taps down both sides of the pfet row, so that no p+ lies 20 um or more from a tie (LU.a)
    side_l = db.DBox(dp["bbox"].left - 0.6 - 0.36, dp["activ"].bottom, dp["bbox"].left - 0.6, tap.bottom - 0.3)
    side_r = db.DBox(rp["bbox"].right + 0.6, rp["activ"].bottom, rp["bbox"].right + 0.96, tap.bottom - 0.3)
    for side in (side_l, side_r):
        m1 = tap_bar(top, kit, side, "n")
        rect(top, kit, "m1", db.DBox(m1.left, m1.top - 0.01, m1.right, tap_m1.top))
    tap = tap + side_l + side_r
    nwell = (dp["bbox"] + rp["bbox"] + tap).enlarged(0.4, 0.4)
    rect(top, kit, "nwell", nwell)

    rows = r1 + r2
    core = nwell
    for s in rows:
        core = core + s["bbox"]

    # y: row-1 gates (Metal3 bus) + MC1 drains (Metal3 across the middle, Metal4 down the axis)
    y_g1 = r1[0]["g_up"].center().y
    for s in r1:
        via_stack(top, kit, s["g_up"], "m1", "m3")
    x_res = core.left - RES_GAP - 0.5
    wire(top, kit, "m3", [(x_res + 0.25, y_g1), (r1[3]["g_up"].center().x, y_g1)], W3)
    y_d2 = r2[1]["d_up"].center().y
    for s in (r2[1], r2[2]):
        via_stack(top, kit, s["d_up"], "m2", "m3")
    wire(top, kit, "m3", [(r2[1]["d_up"].center().x, y_d2), (r2[2]["d_up"].center().x, y_d2)], W3)
    via_stack(top, kit, db.DBox(-0.25, y_d2 - 0.15, 0.25, y_d2 + 0.15), "m3", "m4")
    via_stack(top, kit, db.DBox(-0.25, y_g1 - 0.15, 0.25, y_g1 + 0.15), "m3", "m4")
    wire(top, kit, "m4", [(0.0, y_g1), (0.0, y_d2)], W4)

    # a and b: each lower segment's drain up to a Metal3 line in the row gap, which joins the halves
    # and takes the cascode segments' sources up again; the inner net a runs below the outer b, so
    # that the Metal4 risers of the two never share a height at any widths
    row1_top = max(s["bbox"].top for s in r1)
    for (lows, highs), yl in ((((r1[1], r1[2]), (r2[1], r2[2])), row1_top + 1.0),
                             (((r1[0], r1[3]), (r2[0], r2[3])), row1_top + 2.0)):
        xs = []
        for lo, hi in zip(lows, highs):
            via_stack(top, kit, lo["d_end"], "m2", "m4")
            via_stack(top, kit, hi["s_up"], "m1", "m4")
            xd, xu = lo["d_end"].center().x, hi["s_up"].center().x
            wire(top, kit, "m4", [(xd, lo["d_end"].center().y), (xd, yl)], W4)
            wire(top, kit, "m4", [(xu, yl), (xu, hi["s_up"].center().y)], W4)
            # one via landing for two risers closer than a landing and its space (V3.b)
            if abs(xd - xu) < 1.0:
                feet = [(min(xd, xu), max(xd, xu))]
            else:
                feet = [(xd, xd), (xu, xu)]
            for x0, x1 in feet:
                via_stack(top, kit, db.DBox(x0 - 0.25, yl - 0.15, x1 + 0.25, yl + 0.15), "m3", "m4")
            xs += [xd, xu]
        wire(top, kit, "m3", [(min(xs), yl), (max(xs), yl)], W3)

    # x (IREF): row-2 gates on a Metal3 bus out to Rbias's upper end
    y_g2 = r2[0]["g_up"].center().y
    for s in r2:
        via_stack(top, kit, s["g_up"], "m1", "m3")
    wire(top, kit, "m3", [(x_res + 0.25, y_g2), (r2[3]["g_up"].center().x, y_g2)], W3)
    rb = rppd(top, kit, 0.5, p.rbias_l, db.DPoint(x_res, y_g1 + 0.43))
    via_stack(top, kit, rb.a, "m1", "m3")
    via_stack(top, kit, rb.b, "m1", "m4")
    via_stack(top, kit, db.DBox(x_res, y_g2 - 0.15, x_res + 0.5, y_g2 + 0.15), "m3", "m4")
    wire(top, kit, "m4", [(x_res + 0.25, rb.b.center().y), (x_res + 0.25, y_g2)], W4)
    pin(top, kit, "m3", db.DBox(x_res, y_g2 - 0.15, x_res + 0.5, y_g2 + 0.15), "IREF")

    # VBP: MC2 drains up on Metal4 to a Metal4 line under the pfet row; MDP drain and gate, MREP gate
    y_vbp = (max(s["bbox"].top for s in r2) + nwell.bottom) / 2
    for s in (r2[0], r2[3]):
        via_stack(top, kit, s["d_up"], "m2", "m4")
        wire(top, kit, "m4", [(s["d_up"].center().x, s["d_up"].center().y), (s["d_up"].center().x, y_vbp)], W4)
    via_stack(top, kit, dp["d_up"], "m2", "m4")
    via_stack(top, kit, dp["g_up"], "m1", "m4")
    via_stack(top, kit, rp["g_up"], "m1", "m4")
    for box in (dp["d_up"], dp["g_up"], rp["g_up"]):
        wire(top, kit, "m4", [(box.center().x, box.center().y), (box.center().x, y_vbp)], W4)
    xs = [b.center().x for b in (r2[0]["d_up"], r2[3]["d_up"], dp["d_up"], dp["g_up"], rp["g_up"])]
    wire(top, kit, "m4", [(min(xs), y_vbp), (max(xs), y_vbp)], W4)
    pin(top, kit, "m4", dp["d_up"], "VBP")

    # VBG: MREP drain on Metal3 out to Rvbg on the right; Rvbg's lower end to the guard ring
    x_rv = core.right + RES_GAP
    y_dr = rp["d_up"].center().y
    rv = rppd(top, kit, 0.5, p.rvbg_l, db.DPoint(x_rv, y_dr - p.rvbg_l - 0.43 - 0.6 + 0.3))
    via_stack(top, kit, rp["d_up"], "m2", "m3")
    via_stack(top, kit, rv.b, "m1", "m3")
    wire(top, kit, "m3", [(rp["d_up"].center().x, y_dr), (rv.b.center().x, y_dr), (rv.b.center().x, rv.b.center().y)], W3)
    pin(top, kit, "m3", rv.b, "VBG")
    pin(top, kit, "m1", tap_m1, "VDD")

    bound = core + rb.bbox + rv.bbox
    if p.ring:
        bound = guard_ring.around(top, kit, bound, 0.8)
        d = kit.rules.activ_enc_cont - kit.rules.m1_enc_cont
        ring_top = bound.bottom + 0.36 - d
        # VSS: row-1 sources and Rvbg's lower end down to the ring's bottom side on Metal1
        # straps a slit's width apart at most (Slt.c)
        for s in r1:
            for x0, x1 in _straps(s["s"].left, s["s"].right, grid=kit.rules.grid):
                rect(top, kit, "m1", db.DBox(x0, ring_top - 0.05, x1, s["s"].top))
        rect(top, kit, "m1", db.DBox(rv.a.left, ring_top - 0.05, rv.a.right, rv.a.top))
        pin(top, kit, "m1", db.DBox(bound.left + 1.0, bound.bottom + d, bound.right - 1.0, ring_top), "VSS")
    own_names(ly, top)
    return Part(name=name, module=schematic(p, kit, name), layout=ly, cell=top, ports=list(PORTS))
