# ------------------------------------------------------------------------------------------------
# tests/cases/rings.py
# Guard rings drawn at test time
# ------------------------------------------------------------------------------------------------
import klayout.db as db

from prism_tile.cli import write_part
from prism_tile.kits import kit
from prism_tile.primitives import guard_ring

K = kit("ihp-sg13g2")


def clean(out: str) -> str:
    part = guard_ring.build(guard_ring.GuardRingParams(), K)
    return write_part(part, out)[1]


def with_slit(out: str, width_um: float) -> str:
    """The clean ring with a slit `width_um` wide cut through its diffusion and metal on the left side."""
    part = guard_ring.build(guard_ring.GuardRingParams(), K)
    ly, cell = part.layout, part.cell
    bb = cell.dbbox()
    y = round(bb.center().y, 3)
    slit = db.Region(db.DBox(bb.left - 1, y, bb.left + 2, y + width_um).to_itype(ly.dbu))
    for name in ("diff", "pimp", "m1", "cont"):
        li = K.layer(ly, name)
        reg = db.Region(cell.shapes(li)) - slit
        cell.shapes(li).clear()
        cell.shapes(li).insert(reg)
    return write_part(part, out)[1]


def with_second_label(out: str) -> str:
    part = guard_ring.build(guard_ring.GuardRingParams(), K)
    li = K.layer(part.layout, "m1.text")
    bb = part.cell.dbbox()
    part.cell.shapes(li).insert(db.DText("VSS", db.DTrans(bb.left + 0.18, bb.center().y)))
    return write_part(part, out)[1]
