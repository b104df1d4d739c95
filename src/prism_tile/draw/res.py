# ------------------------------------------------------------------------------------------------
# draw/res.py
# rppd resistors with Metal1 landing pads
# ------------------------------------------------------------------------------------------------
from dataclasses import dataclass

import klayout.db as db

from ..kits import KitError, SizeError
from .route import rect

PAD   = 0.6  # um, a terminal's Metal1 pad: 0.46 x 0.6 um takes a via stack (Mn.d 0.144 um2)
R_MIN = 0.5  # um, rppd's least width and length (the PCell's)


@dataclass
class Res:
    a: db.DBox  # Metal1 pad at the lower end
    b: db.DBox  # Metal1 pad at the upper end
    bbox: db.DBox


def rppd(cell, kit, w: float, l: float, at: db.DPoint, names=("w", "l")) -> Res:
    """An rppd of width w and length l (um), body vertical, its body's lower left corner at `at`;
    `names` are the parameters as the caller knows them."""
    for name, value in zip(names, (w, l)):
        kit.snap_check(f"rppd {name}", value)
        if value < R_MIN - 1e-9:
            raise SizeError(f"kit {kit.name}: rppd {name} = {value:g} um is below the PCell's {R_MIN} um")
    lib = kit.pcell_lib()
    dev = cell.layout().create_cell("rppd", lib.name(), {"w": f"{w:g}u", "l": f"{l:g}u"})
    cell.insert(db.DCellInstArray(dev.cell_index(), db.DTrans(at.x, at.y)))
    m1 = db.Region(dev.begin_shapes_rec(kit.layer(cell.layout(), "m1"))).merged()
    ends = sorted((p.bbox().to_dtype(cell.layout().dbu).moved(at.x, at.y) for p in m1.each()), key=lambda b: b.bottom)
    if len(ends) != 2:
        raise KitError(f"kit {kit.name}: rppd PCell gave {len(ends)} Metal1 terminals")
    lo, hi = ends
    a = db.DBox(lo.left, lo.top - PAD, lo.right, lo.top)
    b = db.DBox(hi.left, hi.bottom, hi.right, hi.bottom + PAD)
    rect(cell, kit, "m1", a)
    rect(cell, kit, "m1", b)
    return Res(a=a, b=b, bbox=dev.dbbox().moved(at.x, at.y) + a + b)
