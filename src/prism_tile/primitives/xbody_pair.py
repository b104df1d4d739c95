# ------------------------------------------------------------------------------------------------
# xbody_pair.py
# Two MOS devices in own wells, bodies cross-coupled
# ------------------------------------------------------------------------------------------------
from dataclasses import dataclass

import hdl21 as h
import klayout.db as db

from .. import Part, naming
from ..draw.cells import own_names, tile
from ..draw.mos import check_size, landings, mos
from ..draw.pins import pin
from ..draw.route import rect, via_side, via_stack, wire
from ..draw.taps import implant, tap_bar
from ..draw.wells import isolated_pwell
from ..kits import SizeError, finite, require
from . import guard_ring


@dataclass
class XbodyPairParams:
    w: float = 20.0  # um, total width of each device (the pfet pair's cell xbody_pair_p: 40 um)
    l: float = 0.13  # um
    ng: int = 8  # fingers of each device, even
    flavour: str = "n"  # "n": nfets in isolated p-wells; "p": pfets in own n-wells
    body: str = "cross"  # "cross": body of 1 on S2, of 2 on S1; "self": each on its own source
    ring: bool = True  # guard ring around the pair


TAP_W        = 0.36  # um, body tap diffusion: one contact column
TAP_GAP      = 0.45  # um, body tap to device Activ (pSD.d, Act.b)
WELL_MARGIN  = 0.6   # um, drawing to the isolated p-well's ring (nmosi.b: nBuLay 1.24 um round Activ)
NWELL_MARGIN = 0.4   # um, drawing to the pfet's n-well edge (NW.c 0.31, NW.e 0.24)
ISLAND_GAP   = {"n": 1.0, "p": 1.9}  # um, between the islands' wells (NW.b, NBL.b; NW.b1 1.8), or the kit's more
RING_GAP     = 0.6   # um, well to guard ring (NBL.f 0.5)
TRUNK_W      = 0.3   # um, cross-coupling wires
TRACK_PITCH  = 1.2   # um, between the cross-coupling tracks: S1 and S2 are opposite inputs
TRACK_DROP   = 0.5   # um, well edge to the upper track
CROSS_X      = 0.3   # um, each wire's turn down, either side of the axis
CROSS_CLEAR  = 0.6   # um, S2's Metal3 hop clear of its turn


def default(p: XbodyPairParams, kit=None) -> XbodyPairParams:
    """The default size of p's flavour and body mode on `kit` (without one, the dataclass's): the
    cells xbody_pair(_p)(_self)."""
    base = XbodyPairParams(w=20.0 if p.flavour == "n" else 40.0, flavour=p.flavour, body=p.body)
    return naming.on_kit("xbody_pair", base, kit)


def cell_name(p: XbodyPairParams, kit=None) -> str:
    """xbody_pair, xbody_pair_self, xbody_pair_p, xbody_pair_p_self at the default sizes;
    otherwise the flavour, the body mode and each changed parameter, as xbody_pair_n_w10_ng4."""
    words = (["p"] if p.flavour == "p" else []) + (["self"] if p.body == "self" else [])
    if p == default(p, kit):
        return naming.name("xbody_pair", p, p, words)
    if p.flavour == "n":
        words = ["n"] + words
    return naming.name("xbody_pair", p, default(p, kit), words)


def from_name(name: str, kit=None) -> XbodyPairParams:
    """The parameters of a cell name that `cell_name` gives; anything else is a ValueError."""
    words = name.split("_")[2:]
    start = XbodyPairParams(flavour="p" if "p" in words else "n", body="self" if "self" in words else "cross")
    return naming.parse(name, "xbody_pair", default(start, kit), lambda q: cell_name(q, kit), ("n", "p", "self"))


def ports(flavour: str) -> list[str]:
    base = ["D1", "D2", "G1", "G2", "S1", "S2"]
    return base + (["VDD", "VSS"] if flavour == "n" else ["VSS"])


def check(p: XbodyPairParams, kit) -> None:
    """Refuse a size the kit can't draw, naming the parameter and the rule, then one outside the
    signed-off range, naming the bound."""
    finite(kit, "xbody_pair", p)
    if p.flavour not in ("n", "p"):
        raise SizeError(f"xbody_pair flavour = {p.flavour!r}: 'n' or 'p'")
    if p.body not in ("cross", "self"):
        raise SizeError(f"xbody_pair body = {p.body!r}: 'cross' or 'self'")
    device = kit.nfet if p.flavour == "n" else kit.pfet
    check_size(kit, device, p.w, p.l, p.ng, owner="xbody_pair")
    kit.within("xbody_pair", p)


def schematic(p: XbodyPairParams, kit, name: str) -> h.Module:
    m = h.Module(name=name)
    for port in ports(p.flavour):
        setattr(m, port, h.Port())
    b1, b2 = (m.S2, m.S1) if p.body == "cross" else (m.S1, m.S2)
    m.M1 = kit.hdl21_mos(p.flavour, p.w, p.l, p.ng)(d=m.D1, g=m.G1, s=m.S1, b=b1)
    m.M2 = kit.hdl21_mos(p.flavour, p.w, p.l, p.ng)(d=m.D2, g=m.G2, s=m.S2, b=b2)
    return m


def _island(ly, kit, p: XbodyPairParams, name: str):
    """One device with its body tap in its own well; terminal boxes in the island's frame."""
    cell = ly.create_cell(name)
    dev = mos(cell, kit, p.flavour, p.w, p.l, p.ng, db.DPoint(TAP_W + TAP_GAP, 0.0))

    # source bar out to two landings: cross-coupling, parent
    lands = landings(cell, kit, dev, sources=2)
    s_land, s_up, g_up, d_up = lands["s_up"], lands["s_up2"], lands["g_up"], lands["d_up"]

    # body tap beside the device; a pfet's also runs under its source bar (LU.a), and so does
    # an nfet's where its far end is out of the side tap's reach (LU.b, LU.2.1)
    kind = "p" if p.flavour == "n" else "n"
    tap = db.DBox(0.0, dev.s.bottom, TAP_W, dev.activ.top)
    if p.flavour == "n" and dev.activ.right < kit.rules.tie_distance - 1.0:
        b = tap_bar(cell, kit, tap, kind)
    else:
        # side tap's contacts a contact space above the lower bar's
        low = db.DBox(0.0, dev.s.bottom - 0.22 - TAP_W, dev.activ.right, dev.s.bottom - 0.22)
        low_m1 = tap_bar(cell, kit, low, kind)
        side = db.DBox(0.0, low.top + kit.rules.cont_space, TAP_W, dev.activ.top)
        b = tap_bar(cell, kit, side, kind)
        joint = rect(cell, kit, "tap", db.DBox(0.0, low.top - 0.01, TAP_W, side.bottom + 0.01))
        if implant(kit, kind):
            e = kit.rules.psd_enc_activ
            rect(cell, kit, implant(kit, kind), joint.enlarged(e, e))
        b = db.DBox(b.left, low_m1.bottom, b.right, b.top)
        rect(cell, kit, "m1", b)
        tap = tap + low
    b_land = db.DBox(b.left, b.bottom, b.right, b.bottom + 0.6)
    drawn = dev.bbox + tap + s_up + g_up

    # own well
    if p.flavour == "n":
        well = isolated_pwell(cell, kit, drawn.enlarged(WELL_MARGIN, WELL_MARGIN))
        outer, vdd = well.outer, well.ring_m1
    else:
        outer = drawn.enlarged(NWELL_MARGIN, NWELL_MARGIN)
        rect(cell, kit, "nwell", outer)
        vdd = None
    t = dict(g=dev.g, s=dev.s, d=dev.d, b=b, s_land=s_land, b_land=b_land, s_up=s_up, g_up=g_up, d_up=d_up, outer=outer)
    if vdd is not None:
        t["ring"] = vdd
    return cell, t


def _landing(kit, x: float, y: float) -> db.DBox:
    h_ = max(TRUNK_W, via_side(kit, "via2")) / 2
    return db.DBox(x - h_, y - h_, x + h_, y + h_)


def _cross(top, kit, A: dict, B: dict, y_top: float):
    """S1 to the body of M2 and S2 to the body of M1, on the same metals with the same lengths.

    S1 runs on the top track, S2 on the middle one, and both end on the bottom track, S1 to the
    right of the axis and S2 to the left; S1's turn down crosses S2's track on Metal3, and S2
    carries a Metal3 hop of the same length, so that the two differ only by one crossing."""
    y_a, y_b, y_low = y_top, y_top - TRACK_PITCH, y_top - 2 * TRACK_PITCH
    xs_a, xb_a = A["s_land"].center().x, A["b_land"].center().x
    xs_b, xb_b = B["s_land"].center().x, B["b_land"].center().x
    for box in (A["s_land"], A["b_land"], B["s_land"], B["b_land"]):
        via_stack(top, kit, box, "m1", "m2")

    # S1: top track, down on Metal3 over S2's track, bottom track to the body of M2
    wire(top, kit, "m2", [(xs_a, A["s_land"].center().y), (xs_a, y_a), (CROSS_X, y_a)], TRUNK_W)
    wire(top, kit, "m3", [(CROSS_X, y_a), (CROSS_X, y_low)], TRUNK_W)
    wire(top, kit, "m2", [(CROSS_X, y_low), (xb_b, y_low), (xb_b, B["b_land"].center().y)], TRUNK_W)
    for y in (y_a, y_low):
        via_stack(top, kit, _landing(kit, CROSS_X, y), "m2", "m3")

    # S2: middle track, down, bottom track with a Metal3 hop to the body of M1
    hop = y_a - y_low
    x1 = -CROSS_X - CROSS_CLEAR
    x0 = x1 - hop
    if x0 - CROSS_CLEAR < xb_a:
        raise SizeError("xbody_pair: no room for the Metal3 hop on the bottom track")
    wire(top, kit, "m2", [(xs_b, B["s_land"].center().y), (xs_b, y_b), (-CROSS_X, y_b), (-CROSS_X, y_low), (x1, y_low)], TRUNK_W)
    wire(top, kit, "m3", [(x1, y_low), (x0, y_low)], TRUNK_W)
    wire(top, kit, "m2", [(x0, y_low), (xb_a, y_low), (xb_a, A["b_land"].center().y)], TRUNK_W)
    for x in (x0, x1):
        via_stack(top, kit, _landing(kit, x, y_low), "m2", "m3")
    return db.DBox(xb_a - TRUNK_W / 2, y_low - TRUNK_W / 2, xb_b + TRUNK_W / 2, y_a + TRUNK_W / 2)


def _own(top, kit, A: dict, B: dict, y_hi: float):
    """Each body on its own source, one track a side."""
    for T in (A, B):
        via_stack(top, kit, T["s_land"], "m1", "m2")
        via_stack(top, kit, T["b_land"], "m1", "m2")
        xs, xb = T["s_land"].center().x, T["b_land"].center().x
        wire(top, kit, "m2", [(xs, T["s_land"].center().y), (xs, y_hi), (xb, y_hi), (xb, T["b_land"].center().y)], TRUNK_W)
    return db.DBox(A["b_land"].left, y_hi - TRUNK_W / 2, B["b_land"].right, y_hi + TRUNK_W / 2)


def build(params: XbodyPairParams, kit) -> Part:
    p = params
    require(kit)
    check(p, kit)
    name = cell_name(p, kit)
    ly, top = tile(name)
    isl, t = _island(ly, kit, p, "island")

    # A left of the axis, B its mirror image
    gap = max(ISLAND_GAP[p.flavour], kit.rules.iso_well_space if p.flavour == "n" else kit.rules.nwell_space_diff)
    ax = -gap / 2 - t["outer"].right
    ta = db.DTrans(ax, 0.0)
    tb = db.DTrans(db.DTrans.M90, -ax, 0.0)
    top.insert(db.DCellInstArray(isl.cell_index(), ta))
    top.insert(db.DCellInstArray(isl.cell_index(), tb))
    A = {k: v.transformed(ta) for k, v in t.items()}
    B = {k: v.transformed(tb) for k, v in t.items()}

    # body ties below the wells, over the substrate alone, so that both see the same ground
    y_hi = A["outer"].bottom - TRACK_DROP
    tracks = (_cross if p.body == "cross" else _own)(top, kit, A, B, y_hi)

    # VDD: the two n-well rings joined across the gap
    vdd = None
    if p.flavour == "n":
        g = kit.rules.grid
        mid = round(A["ring"].center().y / g) * g  # a ring of an odd number of grid steps centres off grid
        vdd = db.DBox(A["ring"].right - 0.3, mid - 0.5, B["ring"].left + 0.3, mid + 0.5)
        rect(top, kit, "m1", vdd)

    # guard ring
    bound = A["outer"] + B["outer"] + tracks
    vss = None
    if p.ring:
        bound = guard_ring.around(top, kit, bound, RING_GAP)
        d = kit.rules.activ_enc_cont - kit.rules.m1_enc_cont
        vss = db.DBox(bound.left + 1.0, bound.bottom + d, bound.right - 1.0, bound.bottom + 0.36 - d)

    # pins
    for net, box, metal in [
        ("G1", A["g"], "m1"), ("G2", B["g"], "m1"), ("S1", A["s"], "m1"), ("S2", B["s"], "m1"),
        ("D1", A["d"], "m2"), ("D2", B["d"], "m2"), ("VDD", vdd, "m1"), ("VSS", vss, "m1"),
    ]:
        if box is not None:
            pin(top, kit, metal, box, net)
    own_names(ly, top)

    spots = {}
    for side, T in (("1", A), ("2", B)):
        for k in ("s_up", "g_up", "d_up"):
            spots[k[0].upper() + side] = T[k]
    spots["outer1"], spots["outer2"] = A["outer"], B["outer"]
    spots["bound"] = bound
    if vdd is not None:
        spots["VDD"] = vdd
    return Part(
        name=name,
        module=schematic(p, kit, name),
        layout=ly,
        cell=top,
        ports=ports(p.flavour),
        body_nets={"M1": "S2" if p.body == "cross" else "S1", "M2": "S1" if p.body == "cross" else "S2"},
        isolated=["M1", "M2"] if p.flavour == "n" else [],
        landings=spots,
    )

