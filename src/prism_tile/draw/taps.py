"""Tap diffusion with contacts: p-taps (p+ in p-well or substrate) and n-taps (n+ in n-well),
as bars and as closed rings."""
import klayout.db as db

from .route import cut_array, rect


def tap_bar(cell, kit, box: db.DBox, kind: str = "p"):
    """A tap of Activ `box` with a contact array and Metal1 over it. kind 'p' adds pSD around it;
    kind 'n' is n+ (no implant layer on SG13G2) and must lie in an n-well drawn by the caller."""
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
    """A closed ring of tap diffusion of `width` just inside `outer`, contacted all round.

    The four sides are drawn as bars that overlap at the corners, so the Activ, implant and Metal1
    rings are each one closed annulus. Returns the ring's Metal1 as a Region.
    """
    o = outer
    sides = [
        db.DBox(o.left, o.bottom, o.right, o.bottom + width),
        db.DBox(o.left, o.top - width, o.right, o.top),
        db.DBox(o.left, o.bottom + width, o.left + width, o.top - width),
        db.DBox(o.right - width, o.bottom + width, o.right, o.top - width),
    ]
    for s in sides[:2]:
        tap_bar(cell, kit, s, kind)
    for s in sides[2:]:
        # the vertical sides' Activ and Metal1 run the whole height, so the corners close
        full = db.DBox(s.left, o.bottom, s.right, o.top)
        rect(cell, kit, "Activ", full)
        if kind == "p":
            e = kit.rules.psd_enc_activ
            rect(cell, kit, "pSD", full.enlarged(e, e))
        d = kit.rules.activ_enc_cont - kit.rules.m1_enc_cont
        rect(cell, kit, "Metal1", full.enlarged(-d, -d))
        # keep the side's contacts a contact space clear of the top and bottom bars' contacts
        c = kit.rules.cont_space
        cut_array(cell, kit, "Cont", s.enlarged(0, -c), kit.rules.cont_w, kit.rules.cont_space, kit.rules.activ_enc_cont)
    d = kit.rules.activ_enc_cont - kit.rules.m1_enc_cont
    inner = o.enlarged(-width, -width)
    dbu = cell.layout().dbu
    ring = db.Region(o.enlarged(-d, -d).to_itype(dbu)) - db.Region(inner.enlarged(d, d).to_itype(dbu))
    return ring
