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
from ..draw import res
from ..draw.route import METALS, VIAS, rect, via_side, via_stack, wire
from ..draw.taps import implant, tap_bar
from ..kits import SizeError, finite, require
from . import guard_ring

IREF     = 15e-6  # A, the LNA's reference current
PORTS    = ["IREF", "VBP", "VBG", "VDD", "VSS"]
SEG_GAP  = 1.6  # um, between segments of a row
AXIS_GAP = 2.4  # um, between the two middle segments: the axis wire
ROW_GAP  = 3.0  # um, between rows
NW_GAP   = 2.0  # um, upper nfet row to the pfet row's n-well (NW.d 0.31; the VBP wire)
RES_GAP  = 2.0  # um, resistor columns from the rows
W3       = 0.3  # um, Metal3 wires, or the kit's wider
W4       = 0.3  # um, Metal4 wires, or the kit's wider
STRAP_W     = 2.0   # um, Metal1 straps from row 1 to the ring
STRAP_PITCH = 10.0  # um
TAP_W     = 0.36  # um, tap bars: one contact row
TAP_GAP   = 0.14  # um, a tap bar off the source or drain bar beside it
SIDE_GAP  = 0.6   # um, pfet row to its side n-taps
SIDE_END  = 0.3   # um, a side n-tap's top under the bar over the sources
NW_MARGIN = 0.4   # um, n-well round the pfet row and its taps (NW.c 0.31, NW.e 0.24)
RING_GAP  = 0.8   # um, contents to the guard ring
RES_PAD   = 0.43  # um, a resistor's body end to the middle of rppd's pad; the library's taller pads hold it too
# tap frames, where every point of a diffusion keeps within the kit's tie distance
FRAME_GAP = 0.3   # um, a row's drain side to the tap bar over it
END_GAP   = 0.6   # um, row ends to the Metal1 that joins the frame's bars
REACH_CUT = 0.1   # um, off the tie distance: Magic grows a tie's reach to 14.915 um of the 15
CIRCLE    = 128   # corners of the polygon that stands for a tie's reach in a straight line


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
    l_rep: float = 0.0  # um, MREP's L; 0 takes l_p
    ng_dp: int = 4  # MDP fingers
    ng_rep: int = 2  # MREP fingers
    wf_rep: float = 10.0  # um, MREP finger width: MREP is one Mbp finger (20 um) in two
    rbias_l: float = 17.0  # um, rppd 0.5 um wide
    rvbg_l: float = 20.5  # um, rppd 0.5 um wide
    cascodes: bool = True  # MC1, MC2 and RBIAS; off, M1 is a diode on IREF and M2 drives VBP
    rep_diode: bool = False  # MREP's gate on its drain: VBG one VSG under VDD, not on VBP
    ring: bool = True  # guard ring round the mirror


def default(kit=None) -> CascodeMirrorParams:
    """The default size on `kit` (without one, the dataclass's)."""
    return naming.on_kit("cascode_mirror", CascodeMirrorParams(), kit)


def cell_name(p: CascodeMirrorParams, kit=None) -> str:
    return naming.name("cascode_mirror", p, default(kit))


def from_name(name: str, kit=None) -> CascodeMirrorParams:
    return naming.parse(name, "cascode_mirror", default(kit), lambda q: cell_name(q, kit))


def rep_l(p: CascodeMirrorParams) -> float:
    """MREP's L: l_rep, or l_p where l_rep is 0."""
    return p.l_rep if p.l_rep else p.l_p


def check(p: CascodeMirrorParams, kit) -> None:
    """Refuse a size the kit can't draw, naming the parameter and the rule, then one outside the
    signed-off range, naming the bound."""
    finite(kit, "cascode_mirror", p)
    if p.k < 1 or p.units < 1:
        raise SizeError(f"cascode_mirror k = {p.k}, units = {p.units}: each at least 1")
    if p.units % 2:
        raise SizeError(f"cascode_mirror units = {p.units}: each half of M1 and MC1 is one device of `units` fingers, and the source straps need an even count")
    if p.l_rep < 0:
        raise SizeError(f"cascode_mirror l_rep = {p.l_rep:g} um: MREP's L is a length, or 0 to take l_p's")
    c = "cascode_mirror "
    for device, sizes, names in ((kit.nfet, (p.wf_n * p.units, p.l_n, p.units), ("wf_n x units", "l_n", "units", "wf_n")),
                                 (kit.nfet, (p.wf_c * p.units, p.l_c, p.units), ("wf_c x units", "l_c", "units", "wf_c")),
                                 (kit.pfet, (p.wf_p * p.ng_dp, p.l_p, p.ng_dp), ("wf_p x ng_dp", "l_p", "ng_dp", "wf_p")),
                                 (kit.pfet, (p.wf_rep * p.ng_rep, rep_l(p), p.ng_rep), ("wf_rep x ng_rep", "l_rep" if p.l_rep else "l_p", "ng_rep", "wf_rep"))):
        check_size(kit, device, *sizes, names=names, owner="cascode_mirror")
    res.check(kit, kit.res_narrow, p.rbias_l, ("width", c + "rbias_l"))
    res.check(kit, kit.res_narrow, p.rvbg_l, ("width", c + "rvbg_l"))
    kit.within("cascode_mirror", p)


def bench_params(p: CascodeMirrorParams, stack, iref: float = IREF) -> dict:
    """The bias that the benches set from the generators: IREF, the ratio N into Mbp of the reuse
    stack `stack`, Mbp's and MDP's sizes (m, as SPICE takes them), and the currents they carry."""
    if abs(p.wf_p - stack.wbp / stack.ngbp) > 1e-9 or p.l_p != stack.lbp:
        raise SizeError(f"cascode_mirror wf_p = {p.wf_p:g} um, l_p = {p.l_p:g} um: MDP's fingers are Mbp's ({stack.wbp / stack.ngbp:g}/{stack.lbp:g} um)")
    n = p.k * stack.ngbp / p.ng_dp
    return {
        "iref": iref, "mirror_n": n, "idiode": p.k * iref, "ibranch": n * iref,
        "mbp_w": stack.wbp * 1e-6, "mbp_l": stack.lbp * 1e-6, "mbp_ng": stack.ngbp,
        "mdp_w": p.wf_p * p.ng_dp * 1e-6, "mdp_l": p.l_p * 1e-6, "mdp_ng": p.ng_dp,
    }


# devices that must be saturated, as the benches name them
SATURATED = ("m1", "m2", "mc1", "mc2", "mdp", "mbp", "mp", "mn")


def bench_devices(p: CascodeMirrorParams, stack, kit) -> list:
    """Subcircuits d g s b for the benches: `mbp`, the stack's Mbp with every finger as the
    schematic writes it, and `one_<device>`, one finger of each device that must be saturated."""
    if abs(p.wf_p - stack.wbp / stack.ngbp) > 1e-9 or p.l_p != stack.lbp:
        raise SizeError(f"cascode_mirror wf_p = {p.wf_p:g} um, l_p = {p.l_p:g} um: MDP's fingers are Mbp's ({stack.wbp / stack.ngbp:g}/{stack.lbp:g} um)")
    fingers = {
        "m1":  ("n", p.wf_n,                 p.l_n),
        "m2":  ("n", p.wf_n,                 p.l_n),
        "mc1": ("n", p.wf_c,                 p.l_c),
        "mc2": ("n", p.wf_c,                 p.l_c),
        "mdp": ("p", p.wf_p,                 p.l_p),
        "mbp": ("p", stack.wbp / stack.ngbp, stack.lbp),
        "mp":  ("p", stack.wp / stack.ng,    stack.l),
        "mn":  ("n", stack.wn / stack.ng,    stack.l),
    }
    modules = [_device_module("mbp", kit.hdl21_mos("p", stack.wbp, stack.lbp, stack.ngbp))]
    for name in SATURATED:
        flavour, w, l = fingers[name]
        modules.append(_device_module("one_" + name, kit.hdl21_mos(flavour, w, l, 1)))
    return modules


def _device_module(name: str, device) -> h.Module:
    m = h.Module(name=name)
    m.d, m.g, m.s, m.b = h.Port(), h.Port(), h.Port(), h.Port()
    m.M = device(d=m.d, g=m.g, s=m.s, b=m.b)
    return m


def schematic(p: CascodeMirrorParams, kit, name: str) -> h.Module:
    m = h.Module(name=name)
    for port in PORTS:
        setattr(m, port, h.Port())
    ng1 = 2 * p.units
    ng2 = p.k * ng1
    if p.cascodes:
        m.y, m.a, m.b = h.Signal(), h.Signal(), h.Signal()
        m.M1 = kit.hdl21_mos("n", p.wf_n * ng1, p.l_n, ng1)(d=m.a, g=m.y, s=m.VSS, b=m.VSS)
        m.M2 = kit.hdl21_mos("n", p.wf_n * ng2, p.l_n, ng2)(d=m.b, g=m.y, s=m.VSS, b=m.VSS)
        m.MC1 = kit.hdl21_mos("n", p.wf_c * ng1, p.l_c, ng1)(d=m.y, g=m.IREF, s=m.a, b=m.VSS)
        m.MC2 = kit.hdl21_mos("n", p.wf_c * ng2, p.l_c, ng2)(d=m.VBP, g=m.IREF, s=m.b, b=m.VSS)
    else:
        m.M1 = kit.hdl21_mos("n", p.wf_n * ng1, p.l_n, ng1)(d=m.IREF, g=m.IREF, s=m.VSS, b=m.VSS)
        m.M2 = kit.hdl21_mos("n", p.wf_n * ng2, p.l_n, ng2)(d=m.VBP, g=m.IREF, s=m.VSS, b=m.VSS)
    m.MDP = kit.hdl21_mos("p", p.wf_p * p.ng_dp, p.l_p, p.ng_dp)(d=m.VBP, g=m.VBP, s=m.VDD, b=m.VDD)
    rep_gate = m.VBG if p.rep_diode else m.VBP
    m.MREP = kit.hdl21_mos("p", p.wf_rep * p.ng_rep, rep_l(p), p.ng_rep)(d=m.VBG, g=rep_gate, s=m.VDD, b=m.VDD)
    if p.cascodes:
        m.RBIAS = kit.hdl21_res(kit.resistor, kit.res_narrow, p.rbias_l)(p=m.IREF, n=m.y, b=m.VSS)
    m.RVBG = kit.hdl21_res(kit.resistor, kit.res_narrow, p.rvbg_l)(p=m.VBG, n=m.VSS, b=m.VSS)
    return m


def _straps(left: float, right: float, width: float = STRAP_W, pitch: float = STRAP_PITCH, grid: float = 0.005):
    """Spans of Metal1 straps along [left, right], one at each end, on the grid."""
    if right - left <= width + pitch:
        return [(left, right)] if right - left <= 2 * width else [(left, left + width), (right - width, right)]
    n = math.ceil((right - left - width) / pitch)
    step = (right - left - width) / n
    starts = [round((left + i * step) / grid) * grid for i in range(n + 1)]
    return [(x, x + width) for x in starts]


def _land(kit, box: db.DBox, lower: str, upper: str, grow: int = 0) -> db.DBox:
    """`box`, grown where the via stack from `lower` to `upper` needs more: a cut of each via with
    its enclosures, and the area of a Metal3 that the stack passes (Mn.d); its height grows up
    (`grow` +1), down (-1) or about its middle (0), its width about its middle."""
    r = kit.rules
    g = r.grid
    i0, i1 = METALS.index(lower), METALS.index(upper)
    side = max(via_side(kit, VIAS[pair]) for pair in zip(METALS[i0:i1], METALS[i0 + 1 : i1 + 1]))
    w, h = max(box.width(), side), max(box.height(), side)
    if i0 < METALS.index("m3") < i1 and w * h < r.mn_area - 1e-9:
        w = r.mn_area / h
    dx = math.ceil((w - box.width()) / 2 / g - 1e-9) * g
    dy = math.ceil((h - box.height()) / (1 if grow else 2) / g - 1e-9) * g
    if dx <= 0 and dy <= 0:
        return box
    return db.DBox(box.left - dx, box.bottom - (dy if grow <= 0 else 0), box.right + dx, box.top + (dy if grow >= 0 else 0))


def _stack(cell, kit, box: db.DBox, lower: str, upper: str, grow: int = 0) -> db.DBox:
    """A via stack from `lower` to `upper` on `box`, grown to take its vias."""
    return via_stack(cell, kit, _land(kit, box, lower, upper, grow), lower, upper)


def _bus(kit, gate: db.DBox, lands: list, width: float) -> float:
    """The height of a wire along a gate strap: its middle, or lower, a space clear of the via
    landings on the drain bar beside the strap."""
    return min(gate.center().y, min(b.bottom for b in lands) - kit.rules.mn_space - width / 2)


def _inset(kit) -> float:
    """How far inside a tap bar its reach starts: at its contacts where Magic holds every point of
    a diffusion (SKY130), at its edge where KLayout grows the tie's diffusion (SG13G2)."""
    return (TAP_W - kit.rules.cont_w) / 2 if kit.rules.tie_every_point else 0.0


def _reach(kit, flavour: str, activs: list, below: float, above: float, name: str, value: float, across: float = math.inf) -> None:
    """Refuse fingers whose middle lies out of reach of the tap bars below and above them, and
    `across` um or more from a side bar's reach."""
    r = kit.rules
    mid = (below + above) / 2
    far = max(min(y - below, above - y) for y in (min(max(mid, a.bottom), a.top) for a in activs))
    far = min(far + _inset(kit), across)
    limit = r.tie_distance - (REACH_CUT if r.tie_every_point else 0.0)
    taps = "tap contacts" if r.tie_every_point else "taps"
    if far > limit + 1e-9:
        raise SizeError(f"kit {kit.name}: cascode_mirror {name} = {value:g} um: its fingers' middle lies {far:.3f} um from the "
                        f"{taps} above, below and beside it, over {limit:g} um ({r.rule('tie_distance_' + flavour)})")


def _beyond(ties: list, activs: list, reach: float, dbu: float) -> db.Region:
    """The parts of `activs` over `reach` from every box of `ties`, each grown with square corners
    as KLayout grows an n-tie through its n-well (LU.a)."""
    grown, left = db.Region(), db.Region()
    for t in ties:
        grown.insert(t.enlarged(reach, reach).to_itype(dbu))
    for a in activs:
        left.insert(a.to_itype(dbu))
    return left - grown


def _unreached(ties: list, activs: list, reach: float, dbu: float) -> db.Region:
    """The parts of `activs` over `reach` in a straight line from every box of `ties` (LU.b)."""
    # grow by a polygon inside the circle: a part past the reach is never taken in it
    radius = reach / dbu
    circle = db.Polygon([db.Point(math.trunc(radius * math.cos(2 * math.pi * i / CIRCLE)),
                                  math.trunc(radius * math.sin(2 * math.pi * i / CIRCLE))) for i in range(CIRCLE)])
    grown, left = db.Region(), db.Region()
    for t in ties:
        grown.insert(t.to_itype(dbu))
    for a in activs:
        left.insert(a.to_itype(dbu))
    return left if grown.is_empty() else left - grown.minkowski_sum(circle)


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
        t = tap_bar(cell, kit, db.DBox(s.left, s.bottom - TAP_GAP - TAP_W, s.right, s.bottom - TAP_GAP), "p")
        rect(cell, kit, "m1", db.DBox(s.left, t.top - 0.01, s.right, s.bottom + 0.01))
        bbox = bbox + t
        lands = dict(lands, tap=t)
    d_end = db.DBox(dev.d.right - 0.5, dev.d.bottom, dev.d.right, dev.d.top)
    return cell, dict(lands, s=dev.s, d_end=d_end, bbox=bbox, activ=dev.activ)


def _row(cells, y0):
    """Places of segments [outer, inner] of each half left to right as outer|inner|inner|outer, the
    right half mirrored: (cell, transformation, landings) of [outer_left, inner_left, inner_right,
    outer_right]."""
    (co, to), (ci, ti) = cells
    # inner left: its right edge AXIS_GAP/2 left of the axis; outer left: SEG_GAP further left
    xi = -AXIS_GAP / 2 - ti["bbox"].right
    xo = xi + ti["bbox"].left - SEG_GAP - to["bbox"].right
    out = []
    for c, t, x in ((co, to, xo), (ci, ti, xi)):
        tr = db.DTrans(x, y0 - t["bbox"].bottom)
        out.append((c, tr, {k: v.transformed(tr) for k, v in t.items()}))
    for c, t, x in ((ci, ti, xi), (co, to, xo)):
        tr = db.DTrans(db.DTrans.M90, -x, y0 - t["bbox"].bottom)
        out.append((c, tr, {k: v.transformed(tr) for k, v in t.items()}))
    return out


def _rows(lows: list, highs: list):
    """Row 1 of the segments `lows` and row 2 of `highs` ROW_GAP over it, each as `_row` places it;
    no row 2 without `highs`."""
    r1 = _row(lows, 0.0)
    if not highs:
        return r1, []
    return r1, _row(highs, max(t["bbox"].top for *_, t in r1) + ROW_GAP)


def _pfets(tdp: dict, trp: dict, y3: float):
    """Places of MDP left of the axis and MREP right, mirrored so that their drain bars face down,
    their lower edges at `y3`: (transformation, landings) of each."""
    tr_dp = db.DTrans(db.DTrans.M0, -AXIS_GAP / 2 - tdp["bbox"].right, y3 + tdp["bbox"].top)
    tr_rp = db.DTrans(db.DTrans.M0, AXIS_GAP / 2 - trp["bbox"].left, y3 + trp["bbox"].top)
    return [(tr, {k: v.transformed(tr) for k, v in t.items()}) for tr, t in ((tr_dp, tdp), (tr_rp, trp))]


def _open_taps(dp: dict, rp: dict) -> list:
    """The open pfet row's n-taps: a bar over both source bars, and one down each side."""
    s_top = max(dp["s"].top, rp["s"].top)
    tap = db.DBox(dp["s"].left, s_top + TAP_GAP, rp["s"].right, s_top + TAP_GAP + TAP_W)
    side_l = db.DBox(dp["bbox"].left - SIDE_GAP - TAP_W, dp["activ"].bottom, dp["bbox"].left - SIDE_GAP, tap.bottom - SIDE_END)
    side_r = db.DBox(rp["bbox"].right + SIDE_GAP, rp["activ"].bottom, rp["bbox"].right + SIDE_GAP + TAP_W, tap.bottom - SIDE_END)
    return [tap, side_l, side_r]


def _side_bar(cell, kit, x: float, low: db.DBox, high: db.DBox, kind: str) -> None:
    """A tap bar of TAP_W at `x` from the bar `low` up to the bar `high`: its contacts a contact
    space clear of theirs, tap and implant bridging the gaps, Metal1 the full length."""
    r = kit.rules
    d = r.activ_enc_cont - r.m1_enc_cont
    e = r.psd_enc_activ
    side = db.DBox(x, low.top + r.cont_space, x + TAP_W, high.bottom - r.cont_space)
    tap_bar(cell, kit, side, kind)
    for joint in (db.DBox(x, low.top - 0.01, x + TAP_W, side.bottom + 0.01), db.DBox(x, side.top - 0.01, x + TAP_W, high.bottom + 0.01)):
        rect(cell, kit, "tap", joint)
        if implant(kit, kind):
            rect(cell, kit, implant(kit, kind), joint.enlarged(e, e))
    rect(cell, kit, "m1", db.DBox(x + d, low.top - d - 0.01, x + TAP_W - d, high.bottom + d + 0.01))


def _row_frame(top, kit, p: CascodeMirrorParams, r1: list, r2: list) -> dict:
    """p-tap bars under row 1, between the rows and over row 2 (over row 1 without row 2), full
    width, joined by Metal1 down both ends; row 1's sources tie to the bar under them."""
    r = kit.rules
    g = r.grid
    d = r.activ_enc_cont - r.m1_enc_cont
    rows = r1 + r2
    left = min(s["bbox"].left for s in rows) - END_GAP - TAP_W
    right = max(s["bbox"].right for s in rows) + END_GAP + TAP_W
    s1 = min(s["s"].bottom for s in r1)
    top1 = max(s["bbox"].top for s in r1)
    bars = [db.DBox(left, s1 - TAP_GAP - TAP_W, right, s1 - TAP_GAP)]
    if r2:
        bottom2, top2 = min(s["bbox"].bottom for s in r2), max(s["bbox"].top for s in r2)
        mid = round(((top1 + bottom2) / 2 - TAP_W / 2) / g) * g
        bars += [db.DBox(left, mid, right, mid + TAP_W), db.DBox(left, top2 + FRAME_GAP, right, top2 + FRAME_GAP + TAP_W)]
    else:
        bars += [db.DBox(left, top1 + FRAME_GAP, right, top1 + FRAME_GAP + TAP_W)]
    m1 = [tap_bar(top, kit, b, "p") for b in bars]
    for s in r1:
        # take the landing down too where the notch under it would be under a Metal1 space
        src = s["s"] + s["s_up"] if s["s"].bottom - m1[0].top < r.m1_space - 1e-9 else s["s"]
        rect(top, kit, "m1", db.DBox(src.left, m1[0].top - 0.01, src.right, s["s"].bottom + 0.01))
    ends = [db.DBox(x + d, m1[0].bottom, x + TAP_W - d, m1[-1].top) for x in (left, right - TAP_W)]
    for e in ends:
        rect(top, kit, "m1", e)

    # every finger in reach of the bars on either side, where the kit holds every point (LU)
    if r.tie_every_point:
        _reach(kit, "n", [s["activ"] for s in r1], bars[0].top, bars[1].bottom, "wf_n", p.wf_n)
        if r2:
            _reach(kit, "n", [s["activ"] for s in r2], bars[1].top, bars[2].bottom, "wf_c", p.wf_c)
    return dict(bbox=db.DBox(left, bars[0].bottom, right, bars[-1].top), ends=ends)


def _pfet_frame(top, kit, p: CascodeMirrorParams, dp: dict, rp: dict) -> dict:
    """n-tap bars over each pfet's source bar and one under both drain bars, joined by side bars;
    the sources tie to the bars over them."""
    low_y = min(dp["bbox"].bottom, rp["bbox"].bottom) - TAP_GAP
    left = dp["bbox"].left - SIDE_GAP - TAP_W
    right = rp["bbox"].right + SIDE_GAP + TAP_W
    low = db.DBox(left, low_y - TAP_W, right, low_y)
    sd, sr = dp["s"] + dp["s_up"], rp["s"] + rp["s_up"]
    high_dp = db.DBox(left, sd.top + TAP_GAP, sd.right, sd.top + TAP_GAP + TAP_W)
    high_rp = db.DBox(sr.left, sr.top + TAP_GAP, right, sr.top + TAP_GAP + TAP_W)
    tap_bar(top, kit, low, "n")
    vdd = tap_bar(top, kit, high_dp, "n")
    for s, m1 in ((sd, vdd), (sr, tap_bar(top, kit, high_rp, "n"))):
        rect(top, kit, "m1", db.DBox(s.left, s.bottom, s.right, m1.bottom + 0.01))
    _side_bar(top, kit, left, low, high_dp, "n")
    _side_bar(top, kit, right - TAP_W, low, high_rp, "n")

    # every finger in reach of the bars over and under it or of its side bar (LU)
    inset = _inset(kit)
    _reach(kit, "p", [dp["activ"]], low.top, high_dp.bottom, "wf_p", p.wf_p, dp["activ"].right - (left + TAP_W - inset))
    _reach(kit, "p", [rp["activ"]], low.top, high_rp.bottom, "wf_rep", p.wf_rep, right - TAP_W + inset - rp["activ"].left)
    return dict(vdd=vdd, bbox=low + high_dp + high_rp)


def _diode_net(top, kit, r1: list, y_g1: float) -> None:
    """IREF without cascodes: M1's drains (Metal3 across the middle, Metal4 down the axis) to the
    row-1 gate bus, which is the pin."""
    w3, w4 = max(W3, kit.rules.mn_w), max(W4, kit.rules.mn_w)
    wire(top, kit, "m3", [(r1[0]["g_up"].center().x, y_g1), (r1[3]["g_up"].center().x, y_g1)], w3)
    y_d1 = r1[1]["d_up"].center().y
    for s in (r1[1], r1[2]):
        _stack(top, kit, s["d_up"], "m2", "m3", 1)
    wire(top, kit, "m3", [(r1[1]["d_up"].center().x, y_d1), (r1[2]["d_up"].center().x, y_d1)], w3)
    _stack(top, kit, db.DBox(-0.25, y_d1 - 0.15, 0.25, y_d1 + 0.15), "m3", "m4", 1)
    iref = _stack(top, kit, db.DBox(-0.25, y_g1 - 0.15, 0.25, y_g1 + 0.15), "m3", "m4", -1)
    wire(top, kit, "m4", [(0.0, y_g1), (0.0, y_d1)], w4)
    pin(top, kit, "m3", iref, "IREF")


def _cascode_nets(top, kit, p: CascodeMirrorParams, r1: list, r2: list, core: db.DBox, y_g1: float):
    """y from the row-1 gate bus out to Rbias and up to MC1's drains, a and b between the rows, and
    IREF on the row-2 gates; returns Rbias."""
    r = kit.rules
    w3, w4 = max(W3, r.mn_w), max(W4, r.mn_w)
    w_res = kit.res_narrow
    x_res = core.left - RES_GAP - w_res - res.margin(kit, w_res)
    x_rb = x_res + w_res / 2
    wire(top, kit, "m3", [(x_rb, y_g1), (r1[3]["g_up"].center().x, y_g1)], w3)
    y_d2 = r2[1]["d_up"].center().y
    for s in (r2[1], r2[2]):
        _stack(top, kit, s["d_up"], "m2", "m3", 1)
    wire(top, kit, "m3", [(r2[1]["d_up"].center().x, y_d2), (r2[2]["d_up"].center().x, y_d2)], w3)
    _stack(top, kit, db.DBox(-0.25, y_d2 - 0.15, 0.25, y_d2 + 0.15), "m3", "m4", 1)
    _stack(top, kit, db.DBox(-0.25, y_g1 - 0.15, 0.25, y_g1 + 0.15), "m3", "m4", -1)
    wire(top, kit, "m4", [(0.0, y_g1), (0.0, y_d2)], w4)

    # a and b: each lower segment's drain up to a Metal3 line in the row gap, which joins the halves
    # and takes the cascode segments' sources up again; the inner net a runs below the outer b, so
    # that the Metal4 risers of the two never share a height at any widths
    row1_top = max(s["bbox"].top for s in r1)
    for (lows, highs), yl in ((((r1[1], r1[2]), (r2[1], r2[2])), row1_top + 1.0),
                             (((r1[0], r1[3]), (r2[0], r2[3])), row1_top + 2.0)):
        xs = []
        for lo, hi in zip(lows, highs):
            _stack(top, kit, lo["d_end"], "m2", "m4", 1)
            _stack(top, kit, hi["s_up"], "m1", "m4", -1)
            xd, xu = lo["d_end"].center().x, hi["s_up"].center().x
            wire(top, kit, "m4", [(xd, lo["d_end"].center().y), (xd, yl)], w4)
            wire(top, kit, "m4", [(xu, yl), (xu, hi["s_up"].center().y)], w4)
            # one via landing for two risers closer than a landing and its space (V3.b)
            if abs(xd - xu) < 1.0:
                feet = [(min(xd, xu), max(xd, xu))]
            else:
                feet = [(xd, xd), (xu, xu)]
            for x0, x1 in feet:
                _stack(top, kit, db.DBox(x0 - 0.25, yl - 0.15, x1 + 0.25, yl + 0.15), "m3", "m4")
            xs += [xd, xu]
        wire(top, kit, "m3", [(min(xs), yl), (max(xs), yl)], w3)

    # x (IREF): row-2 gates on a Metal3 bus out to Rbias's upper end
    y_g2 = _bus(kit, r2[0]["g_up"], [_land(kit, s["d_up"], "m2", "m4", 1) for s in r2], w3)
    for s in r2:
        _stack(top, kit, s["g_up"], "m1", "m3", -1)
    wire(top, kit, "m3", [(x_rb, y_g2), (r2[3]["g_up"].center().x, y_g2)], w3)
    rb = res.resistor(top, kit, w_res, p.rbias_l, db.DPoint(x_res, y_g1 + RES_PAD))
    _stack(top, kit, rb.a, "m1", "m3")
    # Rbias's upper end up or down to the bus on Metal4, or on Metal3 where its pad comes within a
    # space of the bus's landing: two via arrays there would overlap
    iref = db.DBox(x_rb - 0.25, y_g2 - 0.15, x_rb + 0.25, y_g2 + 0.15)
    top_b, land = _land(kit, rb.b, "m1", "m4"), _land(kit, iref, "m3", "m4")
    if max(top_b.bottom - land.top, land.bottom - top_b.top) < r.mn_space - 1e-9:
        _stack(top, kit, rb.b, "m1", "m3")
        rect(top, kit, "m3", top_b + land)
        iref = db.DBox(x_rb - w3 / 2, y_g2 - w3 / 2, x_rb + w3 / 2, y_g2 + w3 / 2)
    else:
        _stack(top, kit, rb.b, "m1", "m4")
        iref = _stack(top, kit, iref, "m3", "m4")
        wire(top, kit, "m4", [(x_rb, rb.b.center().y), (x_rb, y_g2)], w4)
    pin(top, kit, "m3", iref, "IREF")
    return rb


def build(params: CascodeMirrorParams, kit) -> Part:
    p = params
    require(kit)
    check(p, kit)
    r = kit.rules
    name = cell_name(p, kit)
    ly, top = tile(name)
    u = p.units
    w3, w4 = max(W3, r.mn_w), max(W4, r.mn_w)
    # a kit that holds its tie distance at every point of a diffusion takes tap frames round the rows
    framed = r.tie_every_point

    # row 1: M2 | M1 | M1 | M2 (lower devices), row 2: MC2 | MC1 | MC1 | MC2 (cascodes), if any
    lows = [_segment(ly, kit, "n", p.wf_n, p.l_n, p.k * u, "m2_half", tap=not framed),
            _segment(ly, kit, "n", p.wf_n, p.l_n, u, "m1_half", tap=not framed)]
    highs = []
    if p.cascodes:
        highs = [_segment(ly, kit, "n", p.wf_c, p.l_c, p.k * u, "mc2_half"), _segment(ly, kit, "n", p.wf_c, p.l_c, u, "mc1_half")]
    r1, r2 = _rows(lows, highs)

    # frame the rows too where any part of either row lies over the tie distance from every tap of
    # row 1, rather than count on the ring (LU.b)
    taps = [t["tap"] for *_, t in r1 if "tap" in t]
    rows_framed = framed or not _unreached(taps, [t["activ"] for *_, t in r1 + r2], r.tie_distance, ly.dbu).is_empty()
    if rows_framed and not framed:
        for c, _ in lows:
            ly.prune_cell(c.cell_index(), -1)
        lows = [_segment(ly, kit, "n", p.wf_n, p.l_n, p.k * u, "m2_half"), _segment(ly, kit, "n", p.wf_n, p.l_n, u, "m1_half")]
        r1, r2 = _rows(lows, highs)
    for c, tr, _ in r1 + r2:
        top.insert(db.DCellInstArray(c.cell_index(), tr))
    r1, r2 = [t for *_, t in r1], [t for *_, t in r2]
    frame = _row_frame(top, kit, p, r1, r2) if rows_framed else None

    # pfet row above, mirrored so its drain bars face the nfet rows: MDP left of the axis, MREP right
    cdp, tdp = _segment(ly, kit, "p", p.wf_p, p.l_p, p.ng_dp, "mdp")
    crp, trp = _segment(ly, kit, "p", p.wf_rep, rep_l(p), p.ng_rep, "mrep")
    upper = r2 or r1  # the nfet row under the pfets
    y3 = max(s["bbox"].top for s in upper) + NW_GAP + NW_MARGIN
    if framed:
        y3 += TAP_GAP + TAP_W
    (tr_dp, dp), (tr_rp, rp) = _pfets(tdp, trp, y3)

    # every point of a pfet's diffusion keeps the tie distance on both kits: frame the pfet row too
    # where the open row's taps leave a point out of reach (LU.a)
    pfets_framed = framed or not _beyond(_open_taps(dp, rp), [dp["activ"], rp["activ"]], r.tie_distance, ly.dbu).is_empty()
    if pfets_framed and not framed:
        (tr_dp, dp), (tr_rp, rp) = _pfets(tdp, trp, y3 + TAP_GAP + TAP_W)
    top.insert(db.DCellInstArray(cdp.cell_index(), tr_dp))
    top.insert(db.DCellInstArray(crp.cell_index(), tr_rp))
    if pfets_framed:
        pf = _pfet_frame(top, kit, p, dp, rp)
        tap_m1, tap = pf["vdd"], pf["bbox"]
    else:
        # n-tap above the pfets' source bars (VDD), joined to them; one n-well over the row
        tap, side_l, side_r = _open_taps(dp, rp)
        tap_m1 = tap_bar(top, kit, tap, "n")
        for t in (dp, rp):
            s = t["s"] + t["s_up"]  # the source bar with its landing
            rect(top, kit, "m1", db.DBox(s.left, s.bottom, s.right, tap_m1.bottom + 0.01))
        # n-taps down both sides of the pfet row, so that no p+ lies 20 um or more from a tie (LU.a)
        for side in (side_l, side_r):
            m1 = tap_bar(top, kit, side, "n")
            rect(top, kit, "m1", db.DBox(m1.left, m1.top - 0.01, m1.right, tap_m1.top))
        tap = tap + side_l + side_r
    nwell = (dp["bbox"] + rp["bbox"] + tap).enlarged(NW_MARGIN, NW_MARGIN)
    rect(top, kit, "nwell", nwell)

    rows = r1 + r2
    core = nwell
    for s in rows:
        core = core + s["bbox"]
    if frame:
        core = core + frame["bbox"]

    # y: row-1 gates on a Metal3 bus, and the net's drains: MC1's, or M1's without cascodes
    y_g1 = _bus(kit, r1[0]["g_up"], [_land(kit, s["d_end"], "m2", "m4", 1) for s in r1], w3)
    for s in r1:
        _stack(top, kit, s["g_up"], "m1", "m3", -1)
    rb = _cascode_nets(top, kit, p, r1, r2, core, y_g1) if p.cascodes else _diode_net(top, kit, r1, y_g1)

    # VBP: MC2 drains (M2's without cascodes) up on Metal4 to a Metal4 line under the pfet row;
    # MDP drain and gate, MREP gate unless it is a diode
    y_vbp = (max(s["bbox"].top for s in upper) + nwell.bottom) / 2
    outs = [upper[0]["d_up"], upper[3]["d_up"]]
    for box in outs:
        _stack(top, kit, box, "m2", "m4", 1)
        wire(top, kit, "m4", [(box.center().x, box.center().y), (box.center().x, y_vbp)], w4)
    _stack(top, kit, dp["d_up"], "m2", "m4", -1)
    _stack(top, kit, dp["g_up"], "m1", "m4", 1)
    rp_g = _stack(top, kit, rp["g_up"], "m1", "m3" if p.rep_diode else "m4", 1)
    gates = [dp["d_up"], dp["g_up"]] + ([] if p.rep_diode else [rp["g_up"]])
    for box in gates:
        wire(top, kit, "m4", [(box.center().x, box.center().y), (box.center().x, y_vbp)], w4)
    xs = [b.center().x for b in outs + gates]
    wire(top, kit, "m4", [(min(xs), y_vbp), (max(xs), y_vbp)], w4)
    pin(top, kit, "m4", dp["d_up"], "VBP")

    # VBG: MREP drain on Metal3 out to Rvbg on the right, a space clear of MREP's gate landing;
    # Rvbg's lower end to the guard ring
    w_res = kit.res_narrow
    x_rv = core.right + RES_GAP + res.margin(kit, w_res)
    y_dr = rp["d_up"].center().y
    y_vbg = min(y_dr, rp_g.bottom - r.mn_space - w3 / 2)
    y_rv = y_dr - p.rvbg_l - RES_PAD - res.PAD + res.PAD / 2
    # without cascodes Rvbg stands on the core's bottom rather than hang under the one row, where
    # it alone would set the tile's height
    if not p.cascodes:
        scratch = db.Layout()
        depth = -res.resistor(scratch.create_cell("depth"), kit, w_res, p.rvbg_l, db.DPoint(0.0, 0.0)).bbox.bottom
        y_rv = max(y_rv, math.ceil((core.bottom + depth) / r.grid - 1e-9) * r.grid)
    rv = res.resistor(top, kit, w_res, p.rvbg_l, db.DPoint(x_rv, y_rv))
    _stack(top, kit, rp["d_up"], "m2", "m3", -1)
    _stack(top, kit, rv.b, "m1", "m3")
    xd = rp["d_up"].center().x
    drop = [(xd, y_vbg)] if y_vbg < y_dr - 1e-9 else []
    wire(top, kit, "m3", [(xd, y_dr)] + drop + [(rv.b.center().x, y_vbg), (rv.b.center().x, rv.b.center().y)], w3)
    # MREP as a diode: its gate landing down to the VBG wire under it
    if p.rep_diode:
        xg = rp_g.center().x
        wire(top, kit, "m3", [(xg, rp_g.center().y), (xg, y_vbg)], w3)
    pin(top, kit, "m3", rv.b, "VBG")
    pin(top, kit, "m1", tap_m1, "VDD")

    bound = core + rv.bbox
    if rb is not None:
        bound = bound + rb.bbox
    if p.ring:
        bound = guard_ring.around(top, kit, bound, RING_GAP, TAP_W)
        d = r.activ_enc_cont - r.m1_enc_cont
        ring_top = bound.bottom + TAP_W - d
        # VSS: row 1 and Rvbg's lower end down to the ring's bottom side on Metal1: a frame's
        # ends, or straps from row 1's sources a slit's width apart at most (Slt.c)
        if frame:
            for e in frame["ends"]:
                rect(top, kit, "m1", db.DBox(e.left, ring_top - 0.05, e.right, e.bottom + 0.01))
        else:
            for s in r1:
                for x0, x1 in _straps(s["s"].left, s["s"].right, grid=r.grid):
                    rect(top, kit, "m1", db.DBox(x0, ring_top - 0.05, x1, s["s"].top))
        rect(top, kit, "m1", db.DBox(rv.a.left, ring_top - 0.05, rv.a.right, rv.a.top))
        pin(top, kit, "m1", db.DBox(bound.left + 1.0, bound.bottom + d, bound.right - 1.0, ring_top), "VSS")
    own_names(ly, top)
    return Part(name=name, module=schematic(p, kit, name), layout=ly, cell=top, ports=list(PORTS))
