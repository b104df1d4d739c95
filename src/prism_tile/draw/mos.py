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
        raise SizeError(f"{where}: {nl} = {l} um is below the minimum {r.mos_l_min} um ({r.rule('mos_l_min')})")
    kit.snap_check(f"{label} {nl}", l)
    kit.snap_check(f"{label} {nw}", w)
    wf = w / ng
    if wf < r.finger_w_min - 1e-9:
        raise SizeError(f"{where}: finger width {nf} = {wf:g} um is below the minimum {r.finger_w_min} um ({r.rule('finger_w_min')})")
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
    if kit.pcell_lib is None:
        return _drawn(cell, kit, flavour, w, l, ng, at)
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

    activ = moved(dev.dbbox_per_layer(kit.layer(ly, "diff")))
    polys = [moved(b) for b in _boxes(dev, kit, "poly")]
    strips = [moved(b) for b in _boxes(dev, kit, "m1")]
    if len(polys) != ng or len(strips) != ng + 1:
        raise KitError(f"kit {kit.name}: {pcell} PCell gave {len(polys)} gates and {len(strips)} strips for ng = {ng}")

    # gate: a poly bar over the fingers' top ends, contacted, with a Metal1 strap
    # a narrow finger's strips reach past its gates' ends: the strap keeps M1.b from them
    ptop = max(p.top for p in polys)
    e = r.poly_enc_cont - r.m1_enc_cont
    g_bottom = max(ptop + e, max(st.top for st in strips) + r.m1_space)
    g = db.DBox(polys[0].left + e, g_bottom, polys[-1].right - e, g_bottom + GATE_BAR - 2 * e)
    gbar = db.DBox(polys[0].left, ptop, polys[-1].right, g.top + e)
    rect(cell, kit, "poly", gbar)
    cut_array(cell, kit, "cont", db.DBox(gbar.left, g.bottom - e, gbar.right, gbar.top), r.cont_w, r.cont_space, r.poly_enc_cont)
    rect(cell, kit, "m1", g)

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
    rect(cell, kit, "m1", s)
    for st in strips[0::2]:
        rect(cell, kit, "m1", db.DBox(st.left, s.bottom, st.right, st.bottom))

    # drain: each strip carries Metal2 with a Via1 column, joined by a Metal2 bar over the gate strap
    dbar_bottom = g.top + r.mn_space
    d = db.DBox(strips[1].left, dbar_bottom, strips[-2].right, dbar_bottom + 0.3)
    for st in strips[1::2]:
        c = st.center().x
        strip = db.DBox(c - half, bottom, c + half, top)
        rect(cell, kit, "m1", strip)
        half2 = max(r.mn_w / 2, half)
        rect(cell, kit, "m2", db.DBox(c - half2, strip.bottom, c + half2, d.top))
        col = db.DBox(c - r.via_w / 2, strip.bottom + r.m1_enc_via_end, c + r.via_w / 2, strip.top - r.m1_enc_via_end)
        cut_array(cell, kit, "via1", col, r.via_w, r.via_space, 0.0)
    rect(cell, kit, "m2", d)
    bbox = db.DBox(activ.left, s.bottom, activ.right, d.top) + gbar
    return Mos(g=g, s=s, d=d, bbox=bbox, activ=activ)


def _column(lo: float, hi: float, size: float, space: float, grid: float) -> list[float]:
    """Lower edges of as many cuts of `size` as fit between lo and hi, centred on the grid."""
    n = max(1, math.floor((hi - lo + space) / (size + space) + 1e-9))
    span = n * size + (n - 1) * space
    start = round(((lo + hi) / 2 - span / 2) / grid) * grid
    return [start + i * (size + space) for i in range(n)]


def _drawn(cell, kit, flavour: str, w: float, l: float, ng: int, at: db.DPoint) -> Mos:
    """A device the library draws itself, on a kit with local interconnect: vertical fingers,
    a licon column, li1 and mcon on every source and drain, the gates joined by a contacted poly
    bar over their top ends under npc; terminals as mos() gives them."""
    r = kit.rules
    g = r.grid
    wf = w / ng
    x0, y0 = at.x, at.y
    pitch = l + 2 * r.cont_to_gate + r.cont_w
    end = max(r.cont_to_gate + r.cont_w + r.diff_enc_cont_end, r.diff_past_gate)
    activ = db.DBox(x0, y0, x0 + 2 * end + ng * l + (ng - 1) * (pitch - l), y0 + wf)
    top = activ.top
    rect(cell, kit, "diff", activ)
    e = r.implant_enc_diff
    rect(cell, kit, "nimp" if flavour == "n" else "pimp", activ.enlarged(e, e))

    # gate row: poly contacts clear of the diffusion (licon.14; licon.9 and psd.5a for a pfet)
    pc_bottom = top + 0.31
    pc_top = pc_bottom + r.cont_w
    gates = [x0 + end + k * pitch for k in range(ng)]
    bar = db.DBox(gates[0], pc_bottom - r.poly_enc_cont_end, gates[-1] + l, pc_top + r.poly_enc_cont_end)
    for x in gates:
        rect(cell, kit, "poly", db.DBox(x, y0 - r.poly_endcap, x + l, bar.bottom + 0.01))
    rect(cell, kit, "poly", bar)
    xs = _column(bar.left + r.poly_enc_cont, bar.right - r.poly_enc_cont, r.cont_w, r.cont_space, g)
    for x in xs:
        rect(cell, kit, "cont", db.DBox(x, pc_bottom, x + r.cont_w, pc_top))
    n = r.npc_enc_cont
    rect(cell, kit, "npc", db.DBox(xs[0] - n, pc_bottom - n, xs[-1] + r.cont_w + n, pc_top + n))
    li_len = max(xs[-1] + r.cont_w - xs[0] + 2 * r.li_enc_cont_end, _up(r.li_area / r.li_w, g) + g)
    li_len = _up(li_len, 2 * g)
    li_left = round(((xs[0] + xs[-1] + r.cont_w) / 2 - li_len / 2) / g) * g
    gate_li = db.DBox(li_left, pc_bottom, li_left + li_len, pc_top)
    rect(cell, kit, "li", gate_li)
    for x in _column(gate_li.left, gate_li.right, r.mcon_w, r.mcon_space, g):
        rect(cell, kit, "mcon", db.DBox(x, pc_bottom, x + r.mcon_w, pc_top))
    half = 0.16  # um, the strap's half height: a via1 with its enclosures on two sides
    gy = (pc_bottom + pc_top) / 2
    g_box = db.DBox(min(activ.left, gate_li.left - r.m1_enc_mcon_end), gy - half, max(activ.right, gate_li.right + r.m1_enc_mcon_end), gy + half)
    rect(cell, kit, "m1", g_box)

    # sources and drains: licon column, li1, mcon column, first metal
    centres = [x0 + end - r.cont_to_gate - r.cont_w / 2 + j * pitch for j in range(ng + 1)]
    ys = _column(y0 + r.diff_enc_cont_end, top - r.diff_enc_cont_end, r.cont_w, r.cont_space, g)
    li_top = ys[-1] + r.cont_w + r.li_enc_cont_end
    li_bottom = min(ys[0] - r.li_enc_cont_end, li_top - _up(r.li_area / r.li_w, g) - g)
    ms = _column(li_bottom, li_top, r.mcon_w, r.mcon_space, g)
    m1_top = ms[-1] + r.mcon_w + r.m1_enc_mcon_end
    if m1_top > g_box.bottom - r.m1_space + 1e-9:
        raise KitError(f"kit {kit.name}: source and drain strips reach the gate strap")
    via_len = r.via_w + 2 * r.m1_enc_via_end
    strip_bottom = min(ms[0] - r.m1_enc_mcon_end, m1_top - max(via_len, _up(r.m1_area / (r.via_w + 2 * r.m1_enc_via), g)))
    sbar_top = strip_bottom - r.m1_space
    s_box = db.DBox(centres[0] - r.cont_w / 2 - r.m1_enc_mcon, sbar_top - 0.36, centres[-1] + r.cont_w / 2 + r.m1_enc_mcon, sbar_top)
    rect(cell, kit, "m1", s_box)
    d_bottom = g_box.top + r.mn_space
    d_box = db.DBox(centres[1] - 0.15, d_bottom, centres[-2] + 0.15, d_bottom + 0.3)
    for j, c in enumerate(centres):
        for y in ys:
            rect(cell, kit, "cont", db.DBox(c - r.cont_w / 2, y, c + r.cont_w / 2, y + r.cont_w))
        rect(cell, kit, "li", db.DBox(c - r.li_w / 2, li_bottom, c + r.li_w / 2, li_top))
        for y in ms:
            rect(cell, kit, "mcon", db.DBox(c - r.mcon_w / 2, y, c + r.mcon_w / 2, y + r.mcon_w))
        if j % 2 == 0:
            hw = r.mcon_w / 2 + r.m1_enc_mcon
            rect(cell, kit, "m1", db.DBox(c - hw, s_box.top - 0.01, c + hw, m1_top))
            continue
        hw = r.via_w / 2 + r.m1_enc_via
        strip = db.DBox(c - hw, strip_bottom, c + hw, m1_top)
        rect(cell, kit, "m1", strip)
        rect(cell, kit, "m2", db.DBox(c - hw, strip.bottom, c + hw, d_box.top))
        col = db.DBox(c - r.via_w / 2, strip.bottom + r.m1_enc_via_end, c + r.via_w / 2, strip.top - r.m1_enc_via_end)
        cut_array(cell, kit, "via1", col, r.via_w, r.via_space, 0.0)
    rect(cell, kit, "m2", d_box)
    bbox = db.DBox(activ.left, s_box.bottom, activ.right, d_box.top) + bar + g_box
    return Mos(g=g_box, s=s_box, d=d_box, bbox=bbox, activ=activ)


LAND = 0.5  # um, a landing's length along its bar
LAND_STEP = 0.8  # um, from one source landing to the next


def landings(cell, kit, dev: Mos, sources: int = 1) -> dict:
    """Run the gate strap and the source bar out past the device's +x edge (the drain strips stay
    inside the device, so Metal2 there is free) and return where a via stack may land:
    g_up on the gate strap, s_up (and s_up2, ...) on the source bar, d_up on the drain bar."""
    r = dev.activ.right
    out = {"g_up": db.DBox(r + 0.15, dev.g.bottom, r + 0.15 + LAND, dev.g.top)}
    rect(cell, kit, "m1", db.DBox(dev.g.right - 0.01, dev.g.bottom, out["g_up"].right, dev.g.top))
    for i in range(sources):
        x = r + 0.15 + i * LAND_STEP
        out["s_up" + ("" if i == 0 else str(i + 1))] = db.DBox(x, dev.s.bottom, x + LAND, dev.s.top)
    if sources:
        rect(cell, kit, "m1", db.DBox(dev.s.right - 0.01, dev.s.bottom, r + 0.15 + (sources - 1) * LAND_STEP + LAND, dev.s.top))
    c = dev.d.center().x
    out["d_up"] = db.DBox(c - LAND / 2, dev.d.bottom, c + LAND / 2, dev.d.top)
    return out
