# ------------------------------------------------------------------------------------------------
# draw/taps.py
# Contacted tap bars and closed tap rings
# ------------------------------------------------------------------------------------------------
import klayout.db as db

from .route import cut_array, rect


def contacts(cell, kit, box: db.DBox):
    """Contacts on the tap `box`; where the kit has local interconnect, with li1 over them and mcon
    up to the first metal, which the caller draws `activ_enc_cont - m1_enc_cont` inside the tap."""
    r = kit.rules
    if "li" not in kit.layers:
        cut_array(cell, kit, "cont", box, r.cont_w, r.cont_space, r.activ_enc_cont)
        return
    d = r.activ_enc_cont - r.m1_enc_cont
    along_x = box.width() >= box.height()

    def enc(end, side):
        return (end, side) if along_x else (side, end)

    cut_array(cell, kit, "cont", box, r.cont_w, r.cont_space, *enc(r.tap_enc_cont_end, r.activ_enc_cont), spread=True)
    trim = r.tap_enc_cont_end - r.li_enc_cont_end
    li = box.enlarged(*((-trim, 0) if along_x else (0, -trim)))
    rect(cell, kit, "li", li)
    cut_array(cell, kit, "mcon", box, r.mcon_w, r.mcon_space, *enc(d + r.m1_enc_mcon_end, d + r.m1_enc_mcon), spread=True)


def implant(kit, kind: str):
    """The implant layer of a tap of `kind`, or None where the kit needs none."""
    if kind == "p":
        return "pimp"
    return "nimp" if kit.n_implant else None


def tap_bar(cell, kit, box: db.DBox, kind: str = "p"):
    """A tap of Activ `box`, contacted, with Metal1 over it; kind 'p' adds pSD, kind 'n' (n+ is
    Activ without pSD on SG13G2) must lie in an n-well drawn by the caller."""
    r = kit.rules
    if kind not in ("p", "n"):
        raise ValueError(f"tap kind {kind!r}: 'p' or 'n'")
    rect(cell, kit, "tap", box)
    if implant(kit, kind):
        rect(cell, kit, implant(kit, kind), box.enlarged(r.psd_enc_activ, r.psd_enc_activ))
    contacts(cell, kit, box)
    m1 = box.enlarged(-(r.activ_enc_cont - r.m1_enc_cont), -(r.activ_enc_cont - r.m1_enc_cont))
    rect(cell, kit, "m1", m1)
    return m1


def tap_ring(cell, kit, outer: db.DBox, width: float, kind: str = "p"):
    """A closed ring of tap diffusion of `width` just inside `outer`, contacted on every side;
    returns its Metal1 as a Region.

    The top and bottom bars run the full width and hold the corner contacts; the sides' Activ and
    Metal1 run the full height, so that each layer is one closed annulus."""
    r = kit.rules
    o = outer
    dbu = cell.layout().dbu
    d = r.activ_enc_cont - r.m1_enc_cont
    for bar in (db.DBox(o.left, o.bottom, o.right, o.bottom + width), db.DBox(o.left, o.top - width, o.right, o.top)):
        tap_bar(cell, kit, bar, kind)
    for x in (o.left, o.right - width):
        side = db.DBox(x, o.bottom + width, x + width, o.top - width)
        full = db.DBox(x, o.bottom, x + width, o.top)
        rect(cell, kit, "tap", full)
        rect(cell, kit, "m1", full.enlarged(-d, -d))
        if "li" in kit.layers:
            rect(cell, kit, "li", full.enlarged(0, -(r.tap_enc_cont_end - r.li_enc_cont_end)))
        # side contacts a contact space clear of the bars'; a short side has the corners' only
        clear = side.enlarged(0, -r.cont_space)
        end = r.tap_enc_cont_end if "li" in kit.layers else r.activ_enc_cont
        if clear.height() >= r.cont_w + 2 * end - 1e-9:
            contacts(cell, kit, clear)
    if implant(kit, kind):
        e = r.psd_enc_activ
        region = db.Region(o.enlarged(e, e).to_itype(dbu))
        hole = o.enlarged(-width - e, -width - e)
        # fill a hole narrower than pSD.b or smaller than pSD.l
        if min(hole.width(), hole.height()) >= r.psd_space - 1e-9 and hole.area() >= r.psd_hole_area - 1e-9:
            region -= db.Region(hole.to_itype(dbu))
        cell.shapes(kit.layer(cell.layout(), implant(kit, kind))).insert(region)
    inner = o.enlarged(-width, -width)
    return db.Region(o.enlarged(-d, -d).to_itype(dbu)) - db.Region(inner.enlarged(d, d).to_itype(dbu))
