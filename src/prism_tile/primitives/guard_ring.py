"""guard_ring: a closed ring of tap diffusion with contacts to Metal1.

kind "p": p+ in the substrate, tied to VSS; kind "n": n+ in an n-well, tied to VDD. Port RING.
The tile is the ring itself: its boundary is the ring's outer edge. Transistor primitives call
`around()` to draw the same ring around their contents (`ring=True`, the default).
"""
from dataclasses import dataclass

import hdl21 as h
import klayout.db as db

from .. import Part
from ..draw.pins import pin
from ..draw.taps import tap_ring


@dataclass
class GuardRingParams:
    inner_w: float = 10.0  # um, clear width inside the ring
    inner_h: float = 10.0  # um
    width: float = 0.36  # um, tap diffusion width (one contact, Cnt.c each side)
    kind: str = "p"


def around(cell, kit, contents: db.DBox, gap: float, width: float = 0.36, kind: str = "p") -> db.DBox:
    """Draw a closed ring `gap` um clear of `contents`; return the outer box of its tap diffusion
    (um). An n ring's NWell reaches 0.24 um (NW.e) further."""
    inner = contents.enlarged(gap, gap)
    g = kit.rules.grid
    snap = lambda v: round(v / g) * g  # noqa: E731
    outer = db.DBox(snap(inner.left - width), snap(inner.bottom - width), snap(inner.right + width), snap(inner.top + width))
    tap_ring(cell, kit, outer, width, kind)
    if kind == "n":
        e = 0.24  # NW.e: NWell enclosure of an n-well tie
        nw = db.Region(outer.enlarged(e, e).to_itype(cell.layout().dbu))
        nw -= db.Region(outer.enlarged(-width - e, -width - e).to_itype(cell.layout().dbu))
        cell.shapes(kit.layer(cell.layout(), "NWell")).insert(nw)
    return outer


def schematic(name: str = "guard_ring") -> h.Module:
    m = h.Module(name=name)
    m.RING = h.Port()
    return m


def build(params: GuardRingParams, kit, name: str = "guard_ring") -> Part:
    if params.kind not in ("p", "n"):
        raise ValueError(f"guard_ring kind {params.kind!r}: 'p' or 'n'")
    ly = db.Layout()
    ly.dbu = 0.001
    cell = ly.create_cell(name)
    clear = db.DBox(0, 0, params.inner_w, params.inner_h)
    outer = around(cell, kit, clear, 0.0, params.width, params.kind)
    d = kit.rules.activ_enc_cont - kit.rules.m1_enc_cont
    label = db.DBox(outer.left + d, outer.bottom + d, outer.right - d, outer.bottom + params.width - d)
    pin(cell, kit, "Metal1", label, "RING")
    return Part(name=name, module=schematic(name), layout=ly, cell=cell, ports=["RING"])
