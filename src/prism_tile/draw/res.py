# ------------------------------------------------------------------------------------------------
# draw/res.py
# Poly resistors with first-metal landing pads
# ------------------------------------------------------------------------------------------------
import math
from dataclasses import dataclass

import klayout.db as db

from ..kits import KitError, SizeError
from .route import cut_array, rect

PAD   = 0.6  # um, a terminal's Metal1 pad: 0.46 x 0.6 um takes a via stack (Mn.d 0.144 um2)
R_MIN = 0.5  # um, rppd's least width and length (the PCell's)

# res_high_po, drawn by the library
HEAD      = 2.08  # um, poly past the body at each end: the 2.0 um licon slot and its 0.08 um end
SLOT_W    = 0.19  # um, licon.1b
SLOT_L    = 2.0   # um, licon.1c
SLOT_ENC  = 0.08  # um, poly round a slot (licon.8a)
SLOT_GAP  = 0.52  # um, between slots, for the slot count (licon.2b is 0.35)
NPC_ENC   = 0.095 # um, npc round the poly
PSD_ENC   = 0.11  # um, psdm round the poly
RPM_ENC   = 0.2   # um, rpm round the poly
RPM_W     = 1.27  # um, rpm.1a
PAD_W     = 0.5   # um, least width of a terminal's first metal: a via stack lands on it


@dataclass
class Res:
    a: db.DBox  # first metal at the lower end
    b: db.DBox  # first metal at the upper end
    bbox: db.DBox


def check(kit, w: float, l: float, names=("w", "l")) -> None:
    """Refuse a resistor the kit can't draw, naming the parameter as the caller knows it and the
    rule: on SKY130 the widths are the kit's fixed ones."""
    nw, nl = names
    for name, value in zip(names, (w, l)):
        kit.snap_check(name, value)
    if kit.res_widths:
        if not any(abs(w - fixed) < 1e-9 for fixed in kit.res_widths):
            widths = ", ".join(f"{x:g}" for x in kit.res_widths)
            raise SizeError(f"kit {kit.name}: {nw} = {w:g} um is none of {kit.resistor}'s fixed widths ({widths} um)")
        if l < kit.res_l_min - 1e-9:
            raise SizeError(f"kit {kit.name}: {nl} = {l:g} um is below {kit.resistor}'s least length, {kit.res_l_min} um")
        return
    for name, value in zip(names, (w, l)):
        if value < R_MIN - 1e-9:
            raise SizeError(f"kit {kit.name}: {name} = {value:g} um is below the {kit.resistor} PCell's {R_MIN} um")


def margin(kit, w: float) -> float:
    """How far a resistor's drawing reaches past its body on either side (um)."""
    if not kit.res_widths:
        return 0.0
    return max(RPM_ENC, (RPM_W - w) / 2, (PAD_W - w) / 2)


def resistor(cell, kit, w: float, l: float, at: db.DPoint, names=("w", "l")) -> Res:
    """The kit's resistor of body width w and length l (um), body vertical, its body's lower left
    corner at `at`; `names` are the parameters as the caller knows them."""
    check(kit, w, l, names)
    if kit.pcell_lib is None:
        return _high_po(cell, kit, w, l, at)
    return rppd(cell, kit, w, l, at)


def rppd(cell, kit, w: float, l: float, at: db.DPoint) -> Res:
    """An rppd from the kit's PCell."""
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


def _slots(x: float, w: float, grid: float) -> list[float]:
    """Left edges of the licon slots across a head of width w, centred."""
    n = max(1, math.floor((w - 2 * SLOT_ENC + SLOT_GAP) / (SLOT_W + SLOT_GAP) + 1e-9))
    span = n * SLOT_W + (n - 1) * SLOT_GAP
    start = round((x + (w - span) / 2) / grid) * grid
    return [start + i * (SLOT_W + SLOT_GAP) for i in range(n)]


def _high_po(cell, kit, w: float, l: float, at: db.DPoint) -> Res:
    """A res_high_po: p+ poly under rpm, psdm and npc, poly.res over the body, a head of licon
    slots, li1 and mcon at each end."""
    r = kit.rules
    g = r.grid
    x, y = at.x, at.y
    poly = db.DBox(x, y - HEAD, x + w, y + l + HEAD)
    rect(cell, kit, "poly", poly)
    rect(cell, kit, "polyres", db.DBox(x, y, x + w, y + l))
    rect(cell, kit, "npc", poly.enlarged(NPC_ENC, NPC_ENC))
    rect(cell, kit, "pimp", poly.enlarged(PSD_ENC, PSD_ENC))
    grow = max(RPM_ENC, (RPM_W - w) / 2)
    rect(cell, kit, "rpm", db.DBox(x - grow, poly.bottom - RPM_ENC, x + w + grow, poly.top + RPM_ENC))

    pads = []
    for lo, hi in ((y - SLOT_L, y), (y + l, y + l + SLOT_L)):
        for sx in _slots(x, w, g):
            rect(cell, kit, "cont", db.DBox(sx, lo, sx + SLOT_W, hi))
        # li1 a licon end past the slots toward the body (li.5)
        li = db.DBox(x, lo - (SLOT_ENC if lo < y else r.li_enc_cont_end), x + w, hi + (r.li_enc_cont_end if lo < y else SLOT_ENC))
        rect(cell, kit, "li", li)
        cut_array(cell, kit, "mcon", li, r.mcon_w, r.mcon_space, r.m1_enc_mcon_end)
        half = max(w, PAD_W) / 2
        pad = db.DBox(x + w / 2 - half, li.bottom, x + w / 2 + half, li.top)
        rect(cell, kit, "m1", pad)
        pads.append(pad)
    a, b = pads
    bbox = db.DBox(x - grow, poly.bottom - RPM_ENC, x + w + grow, poly.top + RPM_ENC) + a + b
    return Res(a=a, b=b, bbox=bbox)
