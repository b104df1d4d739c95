# ------------------------------------------------------------------------------------------------
# cases/layout_cases.py
# Test layouts and netlists for check-layout
# ------------------------------------------------------------------------------------------------
# Implants (pSD, nSD, psdm, nsdm, npc) are not drawn: the check does not read them.
import os

import klayout.db as db

from prism_tile.kits import kit as get_kit

K      = get_kit("ihp-sg13g2")
R      = K.rules
SKY130 = get_kit("sky130")

W         = 1.0   # um, device width of every case
GAT_C     = 0.18  # Gat.c: GatPoly extension over Activ
CNT_F     = 0.11  # Cnt.f: Cont on Activ to GatPoly
RING_W    = 0.36  # um, guard ring tap width: Cnt.a with Cnt.c each side, and room (licon.1 with licon.5a on SKY130)
RING_GAP  = 0.6   # um, contents to guard ring (NBL.f 0.5 from nBuLay, with room)
WELL_ROOM = 1.0   # um, device to the inner edge of the n-well ring
PITCH     = 4.0   # um, between the two devices of two_nfets

# per kit: poly past the diffusion, diffusion contact to the gate, size unit in the netlist
GATE = {
    K.name:      (GAT_C,                     CNT_F,                      "u"),
    SKY130.name: (SKY130.rules.poly_endcap,  SKY130.rules.cont_to_gate,  ""),   # poly.8, licon.11
}


def _box(cell, name, box: db.DBox, kit=K):
    cell.shapes(kit.layer(cell.layout(), name)).insert(box)


def _label(cell, metal: str, box: db.DBox, text: str, kit=K):
    at = db.DTrans(box.center().x, box.center().y)
    cell.shapes(kit.layer(cell.layout(), metal + ".text")).insert(db.DText(text, at))


def _centred(at: db.DPoint, w: float, h: float) -> db.DBox:
    return db.DBox(at.x - w / 2, at.y - h / 2, at.x + w / 2, at.y + h / 2)


def _contact(cell, at: db.DPoint, kit=K) -> db.DBox:
    """A contact at `at` up to the first metal; returns the first metal's box."""
    r = kit.rules
    _box(cell, "cont", _centred(at, r.cont_w, r.cont_w), kit)

    # SG13G2: Metal1 over Cont (M1.c1)
    if "li" not in kit.layers:
        m1 = _centred(at, r.cont_w + 2 * r.m1_enc_cont, r.cont_w + 2 * r.m1_enc_cont)
        _box(cell, "m1", m1, kit)
        return m1

    # SKY130: li1 over licon1 (li.5), mcon on li1, met1 over mcon (met1.4, met1.5)
    _box(cell, "li", _centred(at, max(r.li_w, r.cont_w), r.cont_w + 2 * r.li_enc_cont_end), kit)
    _box(cell, "mcon", _centred(at, r.mcon_w, r.mcon_w), kit)
    m1 = _centred(at, r.mcon_w + 2 * r.m1_enc_mcon, r.mcon_w + 2 * r.m1_enc_mcon_end)
    _box(cell, "m1", m1, kit)
    return m1


def finger(cell, x: float, y: float, g: str | None, s: str | None, d: str | None, kit=K) -> db.DBox:
    """One finger (n or p: implants are not drawn) with its diffusion's lower left corner at (x, y).

    Terminals are labelled on the first metal; a None name leaves that net unlabelled. Returns the
    extent of the drawing."""
    r = kit.rules
    endcap, to_gate, _ = GATE[kit.name]
    sd = r.activ_enc_cont + r.cont_w + to_gate  # Cnt.c + Cnt.a + Cnt.f
    gx = x + sd
    activ = db.DBox(x, y, gx + r.mos_l_min + sd, y + W)
    _box(cell, "diff", activ, kit)

    cy = y + W + r.cont_poly_to_activ + r.cont_w / 2  # Cnt.e: gate contact clear of Activ
    pad = r.cont_w / 2 + max(r.poly_enc_cont, r.poly_enc_cont_end)  # Cnt.d, licon.8a
    gc = gx + r.mos_l_min / 2
    _box(cell, "poly", db.DBox(gx, y - endcap, gx + r.mos_l_min, cy), kit)
    _box(cell, "poly", db.DBox(gc - pad, cy - pad, gc + pad, cy + pad), kit)

    c = r.activ_enc_cont + r.cont_w / 2  # Cnt.c
    for name, m1 in (
        (g, _contact(cell, db.DPoint(gc, cy), kit)),
        (s, _contact(cell, db.DPoint(x + c, y + W / 2), kit)),
        (d, _contact(cell, db.DPoint(activ.right - c, y + W / 2), kit)),
    ):
        if name:
            _label(cell, "m1", m1, name, kit)
    return db.DBox(activ.left, y - endcap, activ.right, cy + pad)


def tap_ring(cell, inner: db.DBox, slit: float = 0.0, label: str | None = None, sides: str = "btlr",
             kit=K) -> db.DBox:
    """A tap annulus of width RING_W around `inner`, a contact on each of `sides` (b, t, l, r),
    the first metal (and li1 where the kit has it) over it.

    `slit` > 0 cuts a gap that wide through all its layers on the left side, a quarter of the way
    up. Returns the outer box."""
    r = kit.rules
    ly = cell.layout()
    outer = inner.enlarged(RING_W, RING_W)
    e = r.activ_enc_cont - r.m1_enc_cont  # first metal inset from the tap edges (Cnt.c - M1.c1)

    def annulus(inset: float) -> db.Region:
        hole = db.Region(inner.enlarged(inset, inset).to_itype(ly.dbu))
        return db.Region(outer.enlarged(-inset, -inset).to_itype(ly.dbu)) - hole

    layers = {"tap": annulus(0.0), "m1": annulus(e)}
    if "li" in kit.layers:
        layers["li"] = annulus(0.0)
    if slit > 0:
        y = inner.bottom + inner.height() / 4
        cut = db.Region(db.DBox(outer.left - 1, y, inner.left + 1, y + slit).to_itype(ly.dbu))
        layers = {name: region - cut for name, region in layers.items()}
    for name, region in layers.items():
        cell.shapes(kit.layer(ly, name)).insert(region)

    h = RING_W / 2
    c = outer.center()
    for side, at in (
        ("b", db.DPoint(c.x, outer.bottom + h)),
        ("t", db.DPoint(c.x, outer.top - h)),
        ("l", db.DPoint(outer.left + h, c.y)),
        ("r", db.DPoint(outer.right - h, c.y)),
    ):
        if side in sides:
            _contact(cell, at, kit)
    if label:
        _label(cell, "m1", db.DBox(c.x - h, outer.bottom, c.x + h, outer.bottom + RING_W), label, kit)
    return outer


def isolation(cell, inner: db.DBox, nbl: db.DBox | None, kit=K) -> db.DBox:
    """An isolated p-well around `inner`: a closed n-well ring (isolbox wellwidth; nwell.5a and
    nwell.7 on SKY130) carrying an n+ tap ring labelled VDD, and the deep n-well over `nbl`.
    Returns the n-well ring's outer box."""
    w = kit.rules.well_ring_w
    outer = inner.enlarged(w, w)
    ly = cell.layout()
    ring = db.Region(outer.to_itype(ly.dbu)) - db.Region(inner.to_itype(ly.dbu))
    cell.shapes(kit.layer(ly, "nwell")).insert(ring)
    m = (w - RING_W) / 2  # the tap ring in the middle of the n-well ring
    tap_ring(cell, inner.enlarged(m, m), label="VDD", kit=kit)
    if nbl is not None:
        _box(cell, "dnwell", nbl, kit)
    return outer


def spice(cell: str, ports: list[str], devices: list[tuple], model: str | None = None, counts: str | None = None,
          kit=K) -> str:
    """A netlist as Hdl21 writes it; devices are (name, d, g, s, b) of `model` (the kit's nfet
    when None), W x the least L, with `counts` after the size (one finger when None)."""
    model = kit.nfet if model is None else model
    counts = f"{kit.finger_param}='1' m='1'" if counts is None else counts
    unit = GATE[kit.name][2]
    text = [f".SUBCKT {cell}", "+ " + " ".join(ports) + " ", "* No parameters", ""]
    for name, d, g, s, b in devices:
        size = f"+ w='{W:g}{unit}' l='{kit.rules.mos_l_min:g}{unit}' {counts} "
        text += [f"x{name}", f"+ {d} {g} {s} {b} ", f"+ {model}", size, ""]
    return "\n".join(text + [".ENDS", ""])


def write(ly, cell_name: str, netlist: str, out: str, drop: tuple = (), kit=K) -> tuple[str, str]:
    """Write out/gds/CELL.gds and out/netlist/CELL.spice; layers of the roles in `drop` are cleared."""
    for name in drop:
        ly.clear_layer(kit.layer(ly, name))
    for sub in ("gds", "netlist"):
        os.makedirs(os.path.join(out, sub), exist_ok=True)
    gds = os.path.join(out, "gds", cell_name + ".gds")
    sp = os.path.join(out, "netlist", cell_name + ".spice")
    ly.write(gds)
    with open(sp, "w") as f:
        f.write(netlist)
    return gds, sp


def _new(name: str):
    ly = db.Layout()
    ly.dbu = 0.001
    return ly, ly.create_cell(name)


def ringed_nfet(out: str, slit: float = 0.0, drop: tuple = (), sides: str = "btlr", kit=K) -> tuple[str, str]:
    """Cell `ringed`: one nfet, body VSS, in a p+ guard ring labelled VSS; `slit` opens the ring;
    `sides` says which sides of the ring carry a contact."""
    ly, cell = _new("ringed")
    dev = finger(cell, 0.0, 0.0, "G", "S", "D", kit)
    tap_ring(cell, dev.enlarged(RING_GAP, RING_GAP), slit, "VSS", sides, kit)
    net = spice("ringed", ["D", "G", "S", "VSS"], [("M1", "D", "G", "S", "VSS")], kit=kit)
    return write(ly, "ringed", net, out, drop, kit)


def isolated_nfet(out: str, nbl_past_gate: float, labels=("G", "S", "D"), drop: tuple = (), kit=K) -> tuple[str, str]:
    """Cell `isolated`: one nfet with body B in an isolated p-well, in a p+ guard ring.

    The deep n-well covers the n-well ring's extent except on the right, where its edge lies
    `nbl_past_gate` um right of the gate's right edge: 0 puts the gate just inside it, minus one
    grid step leaves the gate that far outside. (A real deep n-well reaches under the n-well ring;
    this one is cut short to place its edge at the gate.)"""
    r = kit.rules
    ly, cell = _new("isolated")
    g, s, d = labels
    dev = finger(cell, 0.0, 0.0, g, s, d, kit)
    gate_right = r.activ_enc_cont + r.cont_w + GATE[kit.name][1] + r.mos_l_min
    inner = dev.enlarged(WELL_ROOM, WELL_ROOM)
    w = r.well_ring_w
    nbl = db.DBox(inner.left - w, inner.bottom - w, gate_right + nbl_past_gate, inner.top + w)
    outer = isolation(cell, inner, nbl, kit)
    tap_ring(cell, outer.enlarged(RING_GAP, RING_GAP), label="VSS", kit=kit)
    net = spice("isolated", ["B", "D", "G", "S", "VDD", "VSS"], [("M1", "D", "G", "S", "B")], kit=kit)
    return write(ly, "isolated", net, out, drop, kit)


def two_nfets(out: str, order: tuple[str, str], ringed: str | None, pitch: float = PITCH, kit=K) -> tuple[str, str]:
    """Cell `pair`: nfets M1 and M2 (body VSS) drawn left to right in `order`, `pitch` apart;
    only `ringed` (None: neither) has a guard ring."""
    ly, cell = _new("pair")
    for i, name in enumerate(order):
        n = name[-1]
        dev = finger(cell, i * pitch, 0.0, "G" + n, "S" + n, "D" + n, kit)
        if name == ringed:
            tap_ring(cell, dev.enlarged(RING_GAP, RING_GAP), label="VSS", kit=kit)
    devices = [(m, "D" + m[-1], "G" + m[-1], "S" + m[-1], "VSS") for m in ("M1", "M2")]
    net = spice("pair", ["D1", "D2", "G1", "G2", "S1", "S2", "VSS"], devices, kit=kit)
    return write(ly, "pair", net, out, kit=kit)


def pfet_in_nwell(out: str, guard_ring: bool, kit=K) -> tuple[str, str]:
    """Cell `pwell_ring`: one pfet (body VDD) in an n-well with its own n+ tap ring labelled VDD;
    `guard_ring` adds a p+ ring labelled VSS around the whole n-well."""
    ly, cell = _new("pwell_ring")
    dev = finger(cell, 0.0, 0.0, "G", "S", "D", kit)
    tap = tap_ring(cell, dev.enlarged(RING_GAP, RING_GAP), label="VDD", kit=kit)
    well = tap.enlarged(kit.rules.nwell_enc_ntap, kit.rules.nwell_enc_ntap)
    _box(cell, "nwell", well, kit)
    if guard_ring:
        tap_ring(cell, well.enlarged(RING_GAP, RING_GAP), label="VSS", kit=kit)
    net = spice("pwell_ring", ["D", "G", "S", "VDD", "VSS"], [("M1", "D", "G", "S", "VDD")], kit.pfet, kit=kit)
    return write(ly, "pwell_ring", net, out, kit=kit)


def gate_gap_pitch(gap: float, kit=K) -> float:
    """The pitch of two_nfets that leaves `gap` um between the two gates."""
    return gap + kit.rules.mos_l_min


def two_pfets(out: str, order: tuple[str, str], well_gap: float, kit=K) -> tuple[str, str]:
    """Cell `pfets`: pfets M1 and M2 (body VDD) drawn left to right in `order`, each in its own
    n-well with its own n+ tap ring, the two n-wells `well_gap` um apart; no guard ring."""
    ly, cell = _new("pfets")
    x = 0.0
    for name in order:
        n = name[-1]
        dev = finger(cell, x, 0.0, "G" + n, "S" + n, "D" + n, kit)
        tap = tap_ring(cell, dev.enlarged(RING_GAP, RING_GAP), label="VDD", kit=kit)
        well = tap.enlarged(kit.rules.nwell_enc_ntap, kit.rules.nwell_enc_ntap)
        _box(cell, "nwell", well, kit)
        x += well.width() + well_gap
    devices = [(m, "D" + m[-1], "G" + m[-1], "S" + m[-1], "VDD") for m in ("M1", "M2")]
    net = spice("pfets", ["D1", "D2", "G1", "G2", "S1", "S2", "VDD"], devices, kit.pfet, kit=kit)
    return write(ly, "pfets", net, out, kit=kit)


def located_and_not(out: str, order: tuple[str, str], ringed: tuple[str, ...], kit=K) -> tuple[str, str]:
    """Cell `mixed`: nfet M1 on labelled nets and nfet M2 on the inner net A, which the layout
    leaves unlabelled, drawn left to right in `order`; `ringed` names the devices in one guard
    ring (two names: one ring round both)."""
    ly, cell = _new("mixed")
    labels = {"M1": ("G1", "S1", "D1"), "M2": ("G2", None, "D2")}
    inside = db.DBox()
    for i, name in enumerate(order):
        dev = finger(cell, i * PITCH, 0.0, *labels[name], kit)
        if name in ringed:
            inside += dev
    if not inside.empty():
        tap_ring(cell, inside.enlarged(RING_GAP, RING_GAP), label="VSS", kit=kit)
    devices = [("M1", "D1", "G1", "S1", "VSS"), ("M2", "D2", "G2", "A", "VSS")]
    net = spice("mixed", ["D1", "D2", "G1", "G2", "S1", "VSS"], devices, kit=kit)
    return write(ly, "mixed", net, out, kit=kit)


def fingers_in_ring(out: str, labels: list[tuple], devices: list[tuple], counts: str | None = None, kit=K):
    """Cell `row`: one finger per (g, s, d) of `labels`, left to right, all in one guard ring;
    the netlist holds `devices` (name, d, g, s, b), each with `counts` (one finger when None)."""
    ly, cell = _new("row")
    inside = db.DBox()
    for i, (g, s, d) in enumerate(labels):
        inside += finger(cell, i * PITCH, 0.0, g, s, d, kit)
    tap_ring(cell, inside.enlarged(RING_GAP, RING_GAP), label="VSS", kit=kit)
    ports = sorted({n for _, d, g, s, b in devices for n in (d, g, s, b)} | {"VSS"})
    net = spice("row", ports, devices, counts=counts, kit=kit)
    return write(ly, "row", net, out, kit=kit)


def ringed_with_stray_gate(out: str, kit=K) -> tuple[str, str]:
    """Cell `ringed`: ringed_nfet's finger and, in the same ring, a gate over the end of a second
    diffusion, with diffusion on one side only (the extractor makes no device of it)."""
    ly, cell = _new("ringed")
    endcap = GATE[kit.name][0]
    dev = finger(cell, 0.0, 0.0, "G", "S", "D", kit)
    stub = db.DBox(PITCH, 0.0, PITCH + W, W)
    _box(cell, "diff", stub, kit)
    _box(cell, "poly", db.DBox(stub.right - kit.rules.mos_l_min * 3, -endcap, stub.right + endcap, W + endcap), kit)
    tap_ring(cell, (dev + stub).enlarged(RING_GAP, RING_GAP), label="VSS", kit=kit)
    net = spice("ringed", ["D", "G", "S", "VSS"], [("M1", "D", "G", "S", "VSS")], kit=kit)
    return write(ly, "ringed", net, out, kit=kit)
