# ------------------------------------------------------------------------------------------------
# guard_ring.py
# Closed contacted tap ring, p+ to VSS or n+ to VDD
# ------------------------------------------------------------------------------------------------
import math
from dataclasses import dataclass

import hdl21 as h
import klayout.db as db

from .. import Part, naming
from ..draw.cells import tile
from ..draw.pins import pin
from ..draw.taps import tap_ring
from ..kits import SizeError, finite, require


@dataclass
class GuardRingParams:
    inner_w: float = 10.0  # um, clear width inside the ring
    inner_h: float = 10.0  # um
    width: float = 0.36  # um, tap diffusion width
    kind: str = "p"  # "p": p+ in the substrate; "n": n+ in an n-well


def default(kind: str, kit=None) -> GuardRingParams:
    """The default ring of `kind` on `kit` (without one, the dataclass's)."""
    return naming.on_kit("guard_ring", GuardRingParams(kind=kind), kit)


def cell_name(p: GuardRingParams, kit=None) -> str:
    return naming.name("guard_ring", p, default(p.kind, kit), ["n"] if p.kind == "n" else [])


def from_name(name: str, kit=None) -> GuardRingParams:
    kind = "n" if "n" in name.split("_")[2:] else "p"
    return naming.parse(name, "guard_ring", default(kind, kit), lambda q: cell_name(q, kit), ("n",))


def check(p: GuardRingParams, kit) -> None:
    """Refuse a ring the kit's rules forbid, naming the parameter and the rule, then one outside the
    signed-off range, naming the bound."""
    finite(kit, "guard_ring", p)
    r = kit.rules
    tap = kit.name_of("tap")
    if p.kind not in ("p", "n"):
        raise SizeError(f"guard_ring kind = {p.kind!r}: 'p' or 'n'")
    for field in ("inner_w", "inner_h", "width"):
        kit.snap_check(f"guard_ring {field}", getattr(p, field))
    for field in ("inner_w", "inner_h"):
        if getattr(p, field) < r.activ_space - 1e-9:
            raise SizeError(f"guard_ring {field} = {getattr(p, field):g} um: the ring's inner {tap} edges need {r.activ_space} um ({r.rule('activ_space')})")
    if p.inner_w * p.inner_h < r.activ_hole_area - 1e-9:
        raise SizeError(f"guard_ring inner_w x inner_h = {p.inner_w * p.inner_h:g} um2: the ring's hole needs {r.activ_hole_area} um2 ({r.rule('activ_hole_area')})")
    d = r.activ_enc_cont - r.m1_enc_cont
    hole = (p.inner_w + 2 * d) * (p.inner_h + 2 * d)
    if hole < r.m1_hole_area - 1e-9:
        raise SizeError(f"guard_ring inner_w x inner_h = {p.inner_w:g} x {p.inner_h:g} um: the hole of its {kit.name_of('m1')} is {hole:.4g} um2, under {r.m1_hole_area} um2 ({r.rule('m1_hole_area')})")
    need = r.cont_w + 2 * r.activ_enc_cont
    if p.width < need - 1e-9:
        raise SizeError(f"guard_ring width = {p.width:g} um: a contact needs {need:g} um of tap ({r.rule('cont_w')}, {r.rule('activ_enc_cont')})")
    kit.within("guard_ring", p)


def around(cell, kit, contents: db.DBox, gap: float, width: float = 0.36, kind: str = "p") -> db.DBox:
    """A closed ring `gap` um clear of `contents`; returns the outer box of its tap diffusion.
    An n ring's NWell reaches NW.e further."""
    inner = contents.enlarged(gap, gap)
    g = kit.rules.grid
    snap = lambda v: round(v / g) * g  # noqa: E731
    outer = db.DBox(snap(inner.left - width), snap(inner.bottom - width), snap(inner.right + width), snap(inner.top + width))
    tap_ring(cell, kit, outer, width, kind)
    if kind == "n":
        # the n-well a narrow ring's width short of nwell.1 grows to it
        e = max(kit.rules.nwell_enc_ntap, _up((kit.rules.nwell_w - width) / 2, kit.rules.grid))
        dbu = cell.layout().dbu
        well = db.Region(outer.enlarged(e, e).to_itype(dbu))
        hole = outer.enlarged(-width - e, -width - e)
        # a hole narrower than NW.b would be a notch: fill it
        if min(hole.width(), hole.height()) >= kit.rules.nwell_space - 1e-9:
            well -= db.Region(hole.to_itype(dbu))
        cell.shapes(kit.layer(cell.layout(), "nwell")).insert(well)
    return outer


def _up(value: float, grid: float) -> float:
    return math.ceil(value / grid - 1e-9) * grid


def schematic(name: str) -> h.Module:
    m = h.Module(name=name)
    m.RING = h.Port()
    return m


def build(params: GuardRingParams, kit) -> Part:
    p = params
    require(kit)
    check(p, kit)
    name = cell_name(p, kit)
    ly, cell = tile(name)
    clear = db.DBox(0, 0, p.inner_w, p.inner_h)
    outer = around(cell, kit, clear, 0.0, p.width, p.kind)
    d = kit.rules.activ_enc_cont - kit.rules.m1_enc_cont
    label = db.DBox(outer.left + d, outer.bottom + d, outer.right - d, outer.bottom + p.width - d)
    pin(cell, kit, "m1", label, "RING")
    return Part(name=name, module=schematic(name), layout=ly, cell=cell, ports=["RING"])
