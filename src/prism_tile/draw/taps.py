# ------------------------------------------------------------------------------------------------
# draw/taps.py
# Contacted tap bars and closed tap rings
# ------------------------------------------------------------------------------------------------
import klayout.db as db

from .route import cut_array, rect


def tap_bar(cell, kit, box: db.DBox, kind: str = "p"):
    """A tap of Activ `box`, contacted, with Metal1 over it; kind 'p' adds pSD, kind 'n' (n+ is
    Activ without pSD on SG13G2) must lie in an n-well drawn by the caller."""
    r = kit.rules
    if kind not in ("p", "n"):
        raise ValueError(f"tap kind {kind!r}: 'p' or 'n'")
    rect(cell, kit, "Activ", box)
    if kind == "p":
        rect(cell, kit, "pSD", box.enlarged(r.psd_enc_activ, r.psd_enc_activ))
    cut_array(cell, kit, "Cont", box, r.cont_w, r.cont_space, r.activ_enc_cont)
    m1 = box.enlarged(-(r.activ_enc_cont - r.m1_enc_cont), -(r.activ_enc_cont - r.m1_enc_cont))
    rect(cell, kit, "Metal1", m1)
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
        rect(cell, kit, "Activ", full)
        rect(cell, kit, "Metal1", full.enlarged(-d, -d))
        # side contacts a contact space clear of the bars'; a short side has the corners' only
        clear = side.enlarged(0, -r.cont_space)
        if clear.height() >= r.cont_w + 2 * r.activ_enc_cont - 1e-9:
            cut_array(cell, kit, "Cont", clear, r.cont_w, r.cont_space, r.activ_enc_cont)
    if kind == "p":
        e = r.psd_enc_activ
        implant = db.Region(o.enlarged(e, e).to_itype(dbu))
        hole = o.enlarged(-width - e, -width - e)
        # fill a hole narrower than pSD.b or smaller than pSD.l
        if min(hole.width(), hole.height()) >= r.psd_space - 1e-9 and hole.area() >= r.psd_hole_area - 1e-9:
            implant -= db.Region(hole.to_itype(dbu))
        cell.shapes(kit.layer(cell.layout(), "pSD")).insert(implant)
    inner = o.enlarged(-width, -width)
    return db.Region(o.enlarged(-d, -d).to_itype(dbu)) - db.Region(inner.enlarged(d, d).to_itype(dbu))
