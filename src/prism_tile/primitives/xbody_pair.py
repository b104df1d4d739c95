"""xbody_pair: two nfets (or two pfets), each in its own well, with cross-coupled bodies.

The back-gate coupling of the reference paper (section III.C): the body of M1 is tied to the
source of M2 (S2) and the body of M2 to S1, so that in the balanced LNA each body carries the
opposite input and the device works as a dual-gate transistor, gm -> gm + gmb.
`body="self"` draws the uncoupled twin (each body on its own source), for the back-gate study.

nfet flavour: each nfet sits in its own isolated p-well (the kit's isolbox: nBuLay under the
p-well, a closed NWell ring over its edge, tied to VDD), with a p-tap inside tied to the body net.
Ports D1 D2 G1 G2 S1 S2 VDD VSS.
pfet flavour: each pfet sits in its own n-well, with an n-tap tied to the body net. There is no
VDD net in it. Ports D1 D2 G1 G2 S1 S2 VSS.
VSS ties the guard ring (`ring=True`, the default) in the substrate. With `ring=False` nothing
ties the substrate: that tile exists to test the layout check, and a parent that draws one ring
around all its contents.

Default size (nfet): W = 20 um in 8 fingers of 2.5 um, L = 0.13 um, the LNA's input nfet MN as
first estimated (design review, finding 5: MN 20/0.13 um carried about 155 uA at ss, 1.08 V, -40 C).
The pfet MP of the reuse stack is 40/0.13 um in 8 fingers (reuse_stack.py).

Layout: island A (M1) on the left, island B (M2) its mirror image on the right. In each island the
body tap is on the outer side, the device beside it; the source bar runs under the device and out
towards the axis, where a via stack takes it to the cross-coupling wires: S1 to the body tap of M2
on Metal2, S2 to the body tap of M1 on Metal3, both along the bottom. Each island also offers a
parent three landings free of the tile's own Metal2 and Metal3 (`Part.landings`): the source bar's
far end (s_up), the gate strap's end (g_up) and the drain bar's middle (d_up).
"""
from dataclasses import dataclass

import hdl21 as h
import klayout.db as db

from .. import Part
from ..draw.mos import landings, mos
from ..draw.pins import pin
from ..draw.route import rect, via_stack, wire
from ..draw.taps import tap_bar
from ..draw.wells import isolated_pwell
from . import guard_ring


@dataclass
class XbodyPairParams:
    w: float = 20.0  # um, total width of each device
    l: float = 0.13  # um
    ng: int = 8  # fingers of each device (even)
    flavour: str = "n"  # "n": nfets in isolated p-wells; "p": pfets in their own n-wells
    body: str = "cross"  # "cross": body of 1 on S2, body of 2 on S1; "self": each on its own source
    ring: bool = True  # guard ring around the pair


TAP_W = 0.36  # um, body tap diffusion (one contact column)
TAP_GAP = 0.45  # um, body tap to device Activ (pSD.d and Act.b with room)
WELL_MARGIN = 0.6  # um, isolated p-well: drawing to the n-well ring's inner edge (nmosi.b: nBuLay 1.24 um around Activ, and nBuLay lies 0.65 um outside that edge)
NWELL_MARGIN = 0.4  # um, pfet n-well: drawing to the n-well edge (NW.c 0.31 for the pfet's p+, NW.e 0.24 for the n-tap)
ISLAND_GAP = {"n": 1.0, "p": 1.9}  # um, between the islands' wells (n: NW.b 0.62, nBuLay 1.8 apart > NBL.b 1.5; p: NW.b1 1.8, different nets)
RING_GAP = 0.6  # um, well to guard ring (nBuLay 1.0 clear of it, NBL.f 0.5)
TRUNK_W = 0.3  # um, cross-coupling wires


def ports(flavour: str) -> list[str]:
    return ["D1", "D2", "G1", "G2", "S1", "S2", "VDD", "VSS"] if flavour == "n" else ["D1", "D2", "G1", "G2", "S1", "S2", "VSS"]


def cell_name(p: XbodyPairParams) -> str:
    return "xbody_pair" + ("" if p.flavour == "n" else "_p") + ("" if p.body == "cross" else "_self")


def schematic(p: XbodyPairParams, kit, name: str) -> h.Module:
    """Two kit MOS devices; bodies cross-coupled (or each on its own source for the twin)."""
    m = h.Module(name=name)
    for port in ports(p.flavour):
        setattr(m, port, h.Port())
    b1, b2 = (m.S2, m.S1) if p.body == "cross" else (m.S1, m.S2)
    m.M1 = kit.hdl21_mos(p.flavour, p.w, p.l, p.ng)(d=m.D1, g=m.G1, s=m.S1, b=b1)
    m.M2 = kit.hdl21_mos(p.flavour, p.w, p.l, p.ng)(d=m.D2, g=m.G2, s=m.S2, b=b2)
    return m


def _island(ly, kit, p: XbodyPairParams, name: str):
    """One device with its body tap in its own well, as a cell; terminal boxes in its frame."""
    cell = ly.create_cell(name)
    dev = mos(cell, kit, p.flavour, p.w, p.l, p.ng, db.DPoint(TAP_W + TAP_GAP, 0.0))
    # the source bar runs out towards the axis (+x here) to two landings, the first for the
    # cross-coupling, the second for a parent; the gate strap to one
    lands = landings(cell, kit, dev, sources=2)
    s_land, s_up, g_up, d_up = lands["s_up"], lands["s_up2"], lands["g_up"], lands["d_up"]
    tap = db.DBox(0.0, dev.s.bottom, TAP_W, dev.activ.top)
    b = tap_bar(cell, kit, tap, "p" if p.flavour == "n" else "n")
    b_land = db.DBox(b.left, b.bottom, b.right, b.bottom + 0.6)  # 0.19 um2 of Metal2 (Mn.d 0.144)
    drawn = dev.bbox + tap + s_up + g_up
    if p.flavour == "n":
        well = isolated_pwell(cell, kit, drawn.enlarged(WELL_MARGIN, WELL_MARGIN))
        outer, vdd = well.outer, well.ring_m1
    else:
        outer = drawn.enlarged(NWELL_MARGIN, NWELL_MARGIN)
        rect(cell, kit, "NWell", outer)
        vdd = None
    t = dict(g=dev.g, s=dev.s, d=dev.d, b=b, s_land=s_land, b_land=b_land, s_up=s_up, g_up=g_up, d_up=d_up, outer=outer)
    if vdd is not None:
        t["ring"] = vdd
    return cell, t


def build(p: XbodyPairParams = XbodyPairParams(), kit=None, name: str | None = None, layout=None, labels=True) -> Part:
    """The pair as a tile. With `layout` given, the cell is made in it (for a parent); with
    `labels=False` it carries no pin labels (a parent labels its own ports)."""
    if p.flavour not in ("n", "p"):
        raise ValueError(f"xbody_pair flavour {p.flavour!r}: 'n' or 'p'")
    if p.body not in ("cross", "self"):
        raise ValueError(f"xbody_pair body {p.body!r}: 'cross' or 'self'")
    name = name or cell_name(p)
    ly = layout if layout is not None else db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(name)
    isl, t = _island(ly, kit, p, name + "_island")

    # A on the left with its well's outer edge half the gap left of the axis; B its mirror image
    ax = -ISLAND_GAP[p.flavour] / 2 - t["outer"].right
    ta = db.DTrans(ax, 0.0)
    tb = db.DTrans(db.DTrans.M90, -ax, 0.0)
    top.insert(db.DCellInstArray(isl.cell_index(), ta))
    top.insert(db.DCellInstArray(isl.cell_index(), tb))
    A = {k: v.transformed(ta) for k, v in t.items()}
    B = {k: v.transformed(tb) for k, v in t.items()}

    # body ties: cross (body of M1 = S2, body of M2 = S1) or self
    y_trunk = A["s"].bottom - 0.6  # clear of the source bars and their landings
    if p.body == "cross":
        routes = [(A["s_land"], B["b_land"], "Metal2"), (B["s_land"], A["b_land"], "Metal3")]
    else:
        routes = [(A["s_land"], A["b_land"], "Metal2"), (B["s_land"], B["b_land"], "Metal2")]
    for src, dst, metal in routes:
        via_stack(top, kit, src, "Metal1", metal)
        via_stack(top, kit, dst, "Metal1", metal)
        xs, xd = src.center().x, dst.center().x
        wire(top, kit, metal, [(xs, src.center().y), (xs, y_trunk), (xd, y_trunk), (xd, dst.center().y)], TRUNK_W)

    vdd = None
    if p.flavour == "n":
        # VDD: join the two n-well rings across the gap on Metal1
        mid = A["ring"].center().y
        vdd = db.DBox(A["ring"].right - 0.3, mid - 0.5, B["ring"].left + 0.3, mid + 0.5)
        rect(top, kit, "Metal1", vdd)

    bound = A["outer"] + B["outer"]
    vss = None
    if p.ring:
        bound = guard_ring.around(top, kit, bound, RING_GAP)
        d = kit.rules.activ_enc_cont - kit.rules.m1_enc_cont
        vss = db.DBox(bound.left + 1.0, bound.bottom + d, bound.right - 1.0, bound.bottom + 0.36 - d)

    if labels:
        for net, box, metal in [
            ("G1", A["g"], "Metal1"), ("G2", B["g"], "Metal1"), ("S1", A["s"], "Metal1"), ("S2", B["s"], "Metal1"),
            ("D1", A["d"], "Metal2"), ("D2", B["d"], "Metal2"), ("VDD", vdd, "Metal1"), ("VSS", vss, "Metal1"),
        ]:
            if box is not None:
                pin(top, kit, metal, box, net)

    landings = {}
    for side, T in (("1", A), ("2", B)):
        for k in ("s_up", "g_up", "d_up"):
            landings[k[0].upper() + side] = T[k]
    landings["outer1"], landings["outer2"] = A["outer"], B["outer"]
    if vdd is not None:
        landings["VDD"] = vdd
    return Part(
        name=name,
        module=schematic(p, kit, name),
        layout=ly,
        cell=top,
        ports=ports(p.flavour),
        body_nets={"M1": "S2" if p.body == "cross" else "S1", "M2": "S1" if p.body == "cross" else "S2"},
        isolated=["M1", "M2"] if p.flavour == "n" else [],
        landings=landings,
    )
