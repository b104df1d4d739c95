"""xbody_pair: two nfets, each in its own isolated p-well, with cross-coupled bodies.

The back-gate coupling of the reference paper (section III.C): the body of M1 is tied to the
source of M2 (S2) and the body of M2 to S1, so that in the balanced LNA each body carries the
opposite input and the device works as a dual-gate transistor, gm -> gm + gmb.
`body="self"` draws the uncoupled twin (each body on its own source), for the back-gate study.

Ports: D1 D2 G1 G2 S1 S2 VDD VSS. VDD ties the n-well rings of the isolated p-wells; VSS ties the
guard ring (`ring=True`, the default) in the substrate.

Default size: W = 20 um in 8 fingers of 2.5 um, L = 0.13 um, the LNA's input nfet MN as first
estimated (design review, finding 5: MN 20/0.13 um carried about 155 uA at ss, 1.08 V, -40 C).

Layout: island A (M1) on the left, island B (M2) its mirror image on the right, 1.0 um apart.
In each island the body tap is on the outer side, the device beside it; the source bar runs under
the device and out towards the axis, where a via stack takes it to the cross-coupling wires:
S1 to the body tap of M2 on Metal2, S2 to the body tap of M1 on Metal3, both along the bottom.
Only the nfet flavour is drawn yet.
"""
from dataclasses import dataclass

import hdl21 as h
import klayout.db as db

from .. import Part
from ..draw.mos import nmos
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
    flavour: str = "n"
    body: str = "cross"  # "cross": body of 1 on S2, body of 2 on S1; "self": each on its own source
    ring: bool = True  # guard ring around the pair


PORTS = ["D1", "D2", "G1", "G2", "S1", "S2", "VDD", "VSS"]

TAP_W = 0.36  # um, body tap diffusion (one contact column)
TAP_GAP = 0.45  # um, body tap to device Activ (pSD.d and Act.b with room)
WELL_MARGIN = 0.6  # um, drawing to the inner edge of the n-well ring (nmosi.b: nBuLay 1.24 um around Activ, and nBuLay lies 0.65 um outside that edge)
ISLAND_GAP = 1.0  # um, between the two n-well rings (NW.b 0.62; nBuLay 1.8 apart, NBL.b 1.5)
RING_GAP = 0.6  # um, n-well ring to guard ring (nBuLay 1.0 clear of it, NBL.f 0.5)
TRUNK_W = 0.3  # um, cross-coupling wires


def schematic(p: XbodyPairParams, kit, name: str) -> h.Module:
    """Two kit nfets; bodies cross-coupled (or each on its own source for the twin)."""
    m = h.Module(name=name)
    for port in PORTS:
        setattr(m, port, h.Port())
    b1, b2 = (m.S2, m.S1) if p.body == "cross" else (m.S1, m.S2)
    m.M1 = kit.hdl21_mos(p.flavour, p.w, p.l, p.ng)(d=m.D1, g=m.G1, s=m.S1, b=b1)
    m.M2 = kit.hdl21_mos(p.flavour, p.w, p.l, p.ng)(d=m.D2, g=m.G2, s=m.S2, b=b2)
    return m


def _island(ly, kit, p: XbodyPairParams, name: str):
    """One device with its body tap in an isolated p-well, as a cell; terminal boxes in its frame."""
    cell = ly.create_cell(name)
    dev = nmos(cell, kit, p.w, p.l, p.ng, db.DPoint(TAP_W + TAP_GAP, 0.0))
    # source bar runs out towards the axis (+x here) to a via landing clear of the drain strips
    s_land = db.DBox(dev.activ.right + 0.15, dev.s.bottom, dev.activ.right + 0.65, dev.s.top)
    rect(cell, kit, "Metal1", db.DBox(dev.s.right - 0.01, dev.s.bottom, s_land.right, dev.s.top))
    tap = db.DBox(0.0, dev.s.bottom, TAP_W, dev.g.top)
    b = tap_bar(cell, kit, tap, "p")
    contents = (dev.bbox + tap + s_land).enlarged(WELL_MARGIN, WELL_MARGIN)
    well = isolated_pwell(cell, kit, contents)
    b_land = db.DBox(b.left, b.bottom, b.right, b.bottom + 0.6)  # 0.19 um2 of Metal2 (Mn.d 0.144)
    return cell, dict(g=dev.g, s=dev.s, d=dev.d, b=b, s_land=s_land, b_land=b_land, ring=well.ring_m1, outer=well.outer)


def build(p: XbodyPairParams = XbodyPairParams(), kit=None, name: str | None = None) -> Part:
    if p.flavour != "n":
        raise ValueError(f"xbody_pair flavour {p.flavour!r}: only 'n' is drawn yet")
    if p.body not in ("cross", "self"):
        raise ValueError(f"xbody_pair body {p.body!r}: 'cross' or 'self'")
    name = name or ("xbody_pair" if p.body == "cross" else "xbody_pair_self")
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(name)
    isl, t = _island(ly, kit, p, name + "_island")

    # A on the left with its ring's outer edge ISLAND_GAP/2 left of the axis; B its mirror image
    ax = -ISLAND_GAP / 2 - t["outer"].right
    ta = db.DTrans(ax, 0.0)
    tb = db.DTrans(db.DTrans.M90, -ax, 0.0)
    top.insert(db.DCellInstArray(isl.cell_index(), ta))
    top.insert(db.DCellInstArray(isl.cell_index(), tb))
    A = {k: v.transformed(ta) for k, v in t.items()}
    B = {k: v.transformed(tb) for k, v in t.items()}

    # body ties: cross (body of M1 = S2, body of M2 = S1) or self
    y_trunk = A["outer"].bottom + 0.5
    if p.body == "cross":
        routes = [(A["s_land"], B["b_land"], "Metal2"), (B["s_land"], A["b_land"], "Metal3")]
    else:
        routes = [(A["s_land"], A["b_land"], "Metal2"), (B["s_land"], B["b_land"], "Metal2")]
    for src, dst, metal in routes:
        via_stack(top, kit, src, "Metal1", metal)
        via_stack(top, kit, dst, "Metal1", metal)
        xs, xd = src.center().x, dst.center().x
        wire(top, kit, metal, [(xs, src.center().y), (xs, y_trunk), (xd, y_trunk), (xd, dst.center().y)], TRUNK_W)

    # VDD: join the two n-well rings across the gap on Metal1
    mid = A["ring"].center().y
    rect(top, kit, "Metal1", db.DBox(A["ring"].right - 0.3, mid - 0.5, B["ring"].left + 0.3, mid + 0.5))

    bound = A["outer"] + B["outer"]
    if p.ring:
        bound = guard_ring.around(top, kit, bound, RING_GAP)
        d = kit.rules.activ_enc_cont - kit.rules.m1_enc_cont
        vss = db.DBox(bound.left + 1.0, bound.bottom + d, bound.right - 1.0, bound.bottom + 0.36 - d)
    else:
        # without a ring the substrate is tied by a tap bar below the pair, so VSS still exists
        vss = db.DBox(bound.left, bound.bottom - 1.2, bound.right, bound.bottom - 0.84)
        tap_bar(top, kit, vss, "p")
        vss = vss.enlarged(-0.02, -0.02)

    pin(top, kit, "Metal1", A["g"], "G1")
    pin(top, kit, "Metal1", B["g"], "G2")
    pin(top, kit, "Metal1", A["s"], "S1")
    pin(top, kit, "Metal1", B["s"], "S2")
    pin(top, kit, "Metal2", A["d"], "D1")
    pin(top, kit, "Metal2", B["d"], "D2")
    pin(top, kit, "Metal1", db.DBox(A["ring"].right - 0.3, mid - 0.5, B["ring"].left + 0.3, mid + 0.5), "VDD")
    pin(top, kit, "Metal1", vss, "VSS")

    return Part(
        name=name,
        module=schematic(p, kit, name),
        layout=ly,
        cell=top,
        ports=list(PORTS),
        body_nets={"M1": "S2" if p.body == "cross" else "S1", "M2": "S1" if p.body == "cross" else "S2"},
        isolated=["M1", "M2"],
    )
