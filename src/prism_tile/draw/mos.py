# ------------------------------------------------------------------------------------------------
# draw/mos.py
# Strapped MOS devices from the kit's PCells
# ------------------------------------------------------------------------------------------------
import math
from dataclasses import dataclass

import klayout.db as db

from ..kits import KitError, SizeError
from .route import cut_array, rect


@dataclass
class Mos:
    """Terminal boxes (um) of a drawn device, and the extent of its drawing."""

    g: db.DBox  # Metal1
    s: db.DBox  # Metal1
    d: db.DBox  # Metal2
    bbox: db.DBox
    activ: db.DBox


def check_size(kit, device: str, w: float, l: float, ng: int, names=("w", "l", "ng"), owner: str = ""):
    """Raise a SizeError naming kit, device, parameter and rule when the kit can't draw the size;
    `names` are the parameters as `owner`, the primitive, knows them."""
    r = kit.rules
    nw, nl, nn = names[:3]
    nf = names[3] if len(names) > 3 else f"{nw}/{nn}"  # the finger width
    label = f"{owner} ({device})" if owner else device
    where = f"kit {kit.name}: {label}"
    if ng < 2 or ng % 2:
        raise SizeError(f"{where}: {nn} = {ng}: the source straps need an even finger count of 2 or more")
    if l < r.mos_l_min - 1e-9:
        raise SizeError(f"{where}: {nl} = {l} um is below the minimum {r.mos_l_min} um (Gat.a)")
    kit.snap_check(f"{label} {nl}", l)
    kit.snap_check(f"{label} {nw}", w)
    wf = w / ng
    if wf < r.finger_w_min - 1e-9:
        raise SizeError(f"{where}: finger width {nf} = {wf:g} um is below the minimum {r.finger_w_min} um")
    kit.snap_check(f"{label} finger width {nf}", wf)
    if wf < r.finger_w_fine - 1e-9:
        steps = round(wf / r.finger_w_step)
        if abs(steps * r.finger_w_step - wf) > 1e-9:
            raise SizeError(
                f"{where}: finger width {nf} = {wf:g} um is under {r.finger_w_fine} um "
                f"and no multiple of {r.finger_w_step * 1000:g} nm (the PCell draws no contacts)"
            )


def _boxes(cell, kit, layer):
    li = kit.layer(cell.layout(), layer)
    reg = db.Region(cell.begin_shapes_rec(li)).merged()
    dbu = cell.layout().dbu
    return sorted((p.bbox().to_dtype(dbu) for p in reg.each()), key=lambda b: b.left)


def _up(value: float, grid: float) -> float:
    return math.ceil(value / grid - 1e-9) * grid


GATE_BAR = 0.40  # um, poly bar over the gate ends: its Metal1 strap takes a Via1 with 0.05 um all round


def mos(cell, kit, flavour: str, w: float, l: float, ng: int, at: db.DPoint) -> Mos:
    """Place an nfet (flavour "n") or a pfet ("p", its PCell draws its own NWell and pSD) of total
    width w (um), length l (um) and ng fingers with its Activ's lower left corner at `at`, and
    strap its terminals."""
    if flavour not in ("n", "p"):
        raise KitError(f"kit {kit.name}: MOS flavour {flavour!r} is not 'n' or 'p'")
    model, pcell = (kit.nfet, "nmos") if flavour == "n" else (kit.pfet, "pmos")
    check_size(kit, model, w, l, ng)
    r = kit.rules
    ly = cell.layout()
    lib = kit.pcell_lib()
    decl = lib.layout().pcell_declaration(pcell)
    if decl is None:
        raise KitError(f"kit {kit.name}: the PCell library has no {pcell}")
    dev = ly.create_cell(pcell, lib.name(), {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng), "model": model})
    dx, dy = at.x, at.y
    cell.insert(db.DCellInstArray(dev.cell_index(), db.DTrans(dx, dy)))

    def moved(b):
        return b.moved(dx, dy)

    activ = moved(dev.dbbox_per_layer(kit.layer(ly, "Activ")))
    polys = [moved(b) for b in _boxes(dev, kit, "GatPoly")]
    strips = [moved(b) for b in _boxes(dev, kit, "Metal1")]
    if len(polys) != ng or len(strips) != ng + 1:
        raise KitError(f"kit {kit.name}: {pcell} PCell gave {len(polys)} gates and {len(strips)} strips for ng = {ng}")

    # gate: a poly bar over the fingers' top ends, contacted, with a Metal1 strap
    # a narrow finger's strips reach past its gates' ends: the strap keeps M1.b from them
    ptop = max(p.top for p in polys)
    e = r.poly_enc_cont - r.m1_enc_cont
    g_bottom = max(ptop + e, max(st.top for st in strips) + r.m1_space)
    g = db.DBox(polys[0].left + e, g_bottom, polys[-1].right - e, g_bottom + GATE_BAR - 2 * e)
    gbar = db.DBox(polys[0].left, ptop, polys[-1].right, g.top + e)
    rect(cell, kit, "GatPoly", gbar)
    cut_array(cell, kit, "Cont", db.DBox(gbar.left, g.bottom - e, gbar.right, gbar.top), r.cont_w, r.cont_space, r.poly_enc_cont)
    rect(cell, kit, "Metal1", g)

    # drain strips: over the Activ, clear of the gate strap, long enough for a Via1 (V1.c1) and
    # wide enough for their area (M1.d); a narrow finger's strip reaches below its Activ
    top = min(activ.top, g.bottom - r.m1_space)
    bottom = min(activ.bottom, top - (r.via_w + 2 * r.m1_enc_via_end))
    half = max(r.via_w / 2 + r.m1_enc_via, strips[1].width() / 2, _up(r.m1_area / (top - bottom) / 2, r.grid))
    pitch = strips[1].center().x - strips[0].center().x
    if pitch - half - strips[0].width() / 2 < r.m1_space - 1e-9:
        raise SizeError(f"kit {kit.name}: {model} w/ng = {w / ng:g} um: its drain strip can't reach {r.m1_area} um2 (M1.d)")

    # source: even strips run down to a Metal1 bar below the device
    sbar_top = bottom - r.m1_space - 0.02
    s = db.DBox(strips[0].left, sbar_top - 0.36, strips[-1].right, sbar_top)
    rect(cell, kit, "Metal1", s)
    for st in strips[0::2]:
        rect(cell, kit, "Metal1", db.DBox(st.left, s.bottom, st.right, st.bottom))

    # drain: each strip carries Metal2 with a Via1 column, joined by a Metal2 bar over the gate strap
    dbar_bottom = g.top + r.mn_space
    d = db.DBox(strips[1].left, dbar_bottom, strips[-2].right, dbar_bottom + 0.3)
    for st in strips[1::2]:
        c = st.center().x
        strip = db.DBox(c - half, bottom, c + half, top)
        rect(cell, kit, "Metal1", strip)
        half2 = max(r.mn_w / 2, half)
        rect(cell, kit, "Metal2", db.DBox(c - half2, strip.bottom, c + half2, d.top))
        col = db.DBox(c - r.via_w / 2, strip.bottom + r.m1_enc_via_end, c + r.via_w / 2, strip.top - r.m1_enc_via_end)
        cut_array(cell, kit, "Via1", col, r.via_w, r.via_space, 0.0)
    rect(cell, kit, "Metal2", d)
    bbox = db.DBox(activ.left, s.bottom, activ.right, d.top) + gbar
    return Mos(g=g, s=s, d=d, bbox=bbox, activ=activ)


LAND = 0.5  # um, a landing's length along its bar
LAND_STEP = 0.8  # um, from one source landing to the next


def landings(cell, kit, dev: Mos, sources: int = 1) -> dict:
    """Run the gate strap and the source bar out past the device's +x edge (the drain strips stay
    inside the device, so Metal2 there is free) and return where a via stack may land:
    g_up on the gate strap, s_up (and s_up2, ...) on the source bar, d_up on the drain bar."""
    r = dev.activ.right
    out = {"g_up": db.DBox(r + 0.15, dev.g.bottom, r + 0.15 + LAND, dev.g.top)}
    rect(cell, kit, "Metal1", db.DBox(dev.g.right - 0.01, dev.g.bottom, out["g_up"].right, dev.g.top))
    for i in range(sources):
        x = r + 0.15 + i * LAND_STEP
        out["s_up" + ("" if i == 0 else str(i + 1))] = db.DBox(x, dev.s.bottom, x + LAND, dev.s.top)
    if sources:
        rect(cell, kit, "Metal1", db.DBox(dev.s.right - 0.01, dev.s.bottom, r + 0.15 + (sources - 1) * LAND_STEP + LAND, dev.s.top))
    c = dev.d.center().x
    out["d_up"] = db.DBox(c - LAND / 2, dev.d.bottom, c + LAND / 2, dev.d.top)
    return out
