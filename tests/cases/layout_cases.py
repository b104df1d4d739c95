# ------------------------------------------------------------------------------------------------
# cases/layout_cases.py
# Test layouts and netlists for check-layout
# ------------------------------------------------------------------------------------------------
# Implants (pSD, nSD) are not drawn: the check does not read them.
import os

import klayout.db as db

from prism_tile.kits import kit

K = kit("ihp-sg13g2")
R = K.rules

W = 1.0  # um, device width of every case
GAT_C = 0.18  # Gat.c: GatPoly extension over Activ
CNT_F = 0.11  # Cnt.f: Cont on Activ to GatPoly
RING_W = 0.36  # um, guard ring tap width: Cnt.a with Cnt.c each side, and room
RING_GAP = 0.6  # um, contents to guard ring (NBL.f 0.5 from nBuLay, with room)
NW_E = 0.24  # NW.e: NWell enclosure of an n+ tap
WELL_ROOM = 1.0  # um, device to the inner edge of the n-well ring
PITCH = 4.0  # um, between the two devices of two_nfets


def _box(cell, name, box: db.DBox):
    cell.shapes(K.layer(cell.layout(), name)).insert(box)


def _label(cell, metal: str, box: db.DBox, text: str):
    at = db.DTrans(box.center().x, box.center().y)
    cell.shapes(K.layer(cell.layout(), metal + ".text")).insert(db.DText(text, at))


def _contact(cell, at: db.DPoint) -> db.DBox:
    """A Cont (Cnt.a) at `at` with Metal1 over it (M1.c1); returns the Metal1 box."""
    c = R.cont_w / 2
    _box(cell, "cont", db.DBox(at.x - c, at.y - c, at.x + c, at.y + c))
    m = c + R.m1_enc_cont
    m1 = db.DBox(at.x - m, at.y - m, at.x + m, at.y + m)
    _box(cell, "m1", m1)
    return m1


def finger(cell, x: float, y: float, g: str | None, s: str | None, d: str | None) -> db.DBox:
    """One finger (n or p: implants are not drawn) with its Activ's lower left corner at (x, y).

    Terminals are labelled on Metal1; a None name leaves that net unlabelled. Returns the extent
    of the drawing."""
    sd = R.activ_enc_cont + R.cont_w + CNT_F  # Cnt.c + Cnt.a + Cnt.f
    gx = x + sd
    activ = db.DBox(x, y, gx + R.mos_l_min + sd, y + W)
    _box(cell, "diff", activ)
    cy = y + W + R.cont_poly_to_activ + R.cont_w / 2  # Cnt.e: gate contact clear of Activ
    pad = R.cont_w / 2 + R.poly_enc_cont  # Cnt.d
    gc = gx + R.mos_l_min / 2
    _box(cell, "poly", db.DBox(gx, y - GAT_C, gx + R.mos_l_min, cy))
    _box(cell, "poly", db.DBox(gc - pad, cy - pad, gc + pad, cy + pad))
    c = R.activ_enc_cont + R.cont_w / 2  # Cnt.c
    for name, m1 in (
        (g, _contact(cell, db.DPoint(gc, cy))),
        (s, _contact(cell, db.DPoint(x + c, y + W / 2))),
        (d, _contact(cell, db.DPoint(activ.right - c, y + W / 2))),
    ):
        if name:
            _label(cell, "m1", m1, name)
    return db.DBox(activ.left, y - GAT_C, activ.right, cy + pad)


def tap_ring(cell, inner: db.DBox, slit: float = 0.0, label: str | None = None, sides: str = "btlr") -> db.DBox:
    """A tap annulus of width RING_W around `inner`, a contact on each of `sides` (b, t, l, r),
    Metal1 over it.

    `slit` > 0 cuts a gap that wide through its Activ and Metal1 on the left side, a quarter of
    the way up. Returns the outer box."""
    ly = cell.layout()
    outer = inner.enlarged(RING_W, RING_W)
    e = R.activ_enc_cont - R.m1_enc_cont  # Cnt.c - M1.c1: Metal1 inset from the Activ edges
    activ = db.Region(outer.to_itype(ly.dbu)) - db.Region(inner.to_itype(ly.dbu))
    metal = db.Region(outer.enlarged(-e, -e).to_itype(ly.dbu)) - db.Region(inner.enlarged(e, e).to_itype(ly.dbu))
    if slit > 0:
        y = inner.bottom + inner.height() / 4
        cut = db.Region(db.DBox(outer.left - 1, y, inner.left + 1, y + slit).to_itype(ly.dbu))
        activ -= cut
        metal -= cut
    cell.shapes(K.layer(ly, "diff")).insert(activ)
    cell.shapes(K.layer(ly, "m1")).insert(metal)
    h = RING_W / 2
    c = outer.center()
    for side, at in (
        ("b", db.DPoint(c.x, outer.bottom + h)),
        ("t", db.DPoint(c.x, outer.top - h)),
        ("l", db.DPoint(outer.left + h, c.y)),
        ("r", db.DPoint(outer.right - h, c.y)),
    ):
        if side in sides:
            _contact(cell, at)
    if label:
        _label(cell, "m1", db.DBox(c.x - h, outer.bottom, c.x + h, outer.bottom + RING_W), label)
    return outer


def isolation(cell, inner: db.DBox, nbl: db.DBox | None) -> db.DBox:
    """An isolated p-well around `inner`: a closed NWell ring (isolbox wellwidth) carrying an n+
    tap ring labelled VDD, and nBuLay over `nbl`. Returns the NWell ring's outer box."""
    w = R.well_ring_w
    outer = inner.enlarged(w, w)
    ly = cell.layout()
    ring = db.Region(outer.to_itype(ly.dbu)) - db.Region(inner.to_itype(ly.dbu))
    cell.shapes(K.layer(ly, "nwell")).insert(ring)
    m = (w - RING_W) / 2  # the tap ring in the middle of the NWell ring
    tap_ring(cell, inner.enlarged(m, m), label="VDD")
    if nbl is not None:
        _box(cell, "dnwell", nbl)
    return outer


def spice(cell: str, ports: list[str], devices: list[tuple], model: str = K.nfet, counts: str = "ng='1' m='1'") -> str:
    """A netlist as Hdl21 writes it; devices are (name, d, g, s, b) of `model`, W x 0.13 um, with
    `counts` after the size."""
    text = [f".SUBCKT {cell}", "+ " + " ".join(ports) + " ", "* No parameters", ""]
    for name, d, g, s, b in devices:
        size = f"+ w='{W:g}u' l='{R.mos_l_min:g}u' {counts} "
        text += [f"x{name}", f"+ {d} {g} {s} {b} ", f"+ {model}", size, ""]
    return "\n".join(text + [".ENDS", ""])


def write(ly, cell_name: str, netlist: str, out: str, drop: tuple = ()) -> tuple[str, str]:
    """Write out/gds/CELL.gds and out/netlist/CELL.spice; layers named in `drop` are cleared."""
    for name in drop:
        ly.clear_layer(K.layer(ly, name))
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


def ringed_nfet(out: str, slit: float = 0.0, drop: tuple = (), sides: str = "btlr") -> tuple[str, str]:
    """Cell `ringed`: one nfet, body VSS, in a p+ guard ring labelled VSS; `slit` opens the ring;
    `sides` says which sides of the ring carry a contact."""
    ly, cell = _new("ringed")
    dev = finger(cell, 0.0, 0.0, "G", "S", "D")
    tap_ring(cell, dev.enlarged(RING_GAP, RING_GAP), slit, "VSS", sides)
    net = spice("ringed", ["D", "G", "S", "VSS"], [("M1", "D", "G", "S", "VSS")])
    return write(ly, "ringed", net, out, drop)


def isolated_nfet(out: str, nbl_past_gate: float, labels=("G", "S", "D"), drop: tuple = ()) -> tuple[str, str]:
    """Cell `isolated`: one nfet with body B in an isolated p-well, in a p+ guard ring.

    nBuLay covers the NWell ring's extent except on the right, where its edge lies
    `nbl_past_gate` um right of the gate's right edge: 0 puts the gate just inside nBuLay, minus
    one grid step leaves the gate that far outside. (A real nBuLay reaches under the NWell ring;
    this one is cut short to place its edge at the gate.)"""
    ly, cell = _new("isolated")
    g, s, d = labels
    dev = finger(cell, 0.0, 0.0, g, s, d)
    gate_right = R.activ_enc_cont + R.cont_w + CNT_F + R.mos_l_min
    inner = dev.enlarged(WELL_ROOM, WELL_ROOM)
    w = R.well_ring_w
    nbl = db.DBox(inner.left - w, inner.bottom - w, gate_right + nbl_past_gate, inner.top + w)
    outer = isolation(cell, inner, nbl)
    tap_ring(cell, outer.enlarged(RING_GAP, RING_GAP), label="VSS")
    net = spice("isolated", ["B", "D", "G", "S", "VDD", "VSS"], [("M1", "D", "G", "S", "B")])
    return write(ly, "isolated", net, out, drop)


def two_nfets(out: str, order: tuple[str, str], ringed: str | None, pitch: float = PITCH) -> tuple[str, str]:
    """Cell `pair`: nfets M1 and M2 (body VSS) drawn left to right in `order`, `pitch` apart;
    only `ringed` (None: neither) has a guard ring."""
    ly, cell = _new("pair")
    for i, name in enumerate(order):
        n = name[-1]
        dev = finger(cell, i * pitch, 0.0, "G" + n, "S" + n, "D" + n)
        if name == ringed:
            tap_ring(cell, dev.enlarged(RING_GAP, RING_GAP), label="VSS")
    devices = [(m, "D" + m[-1], "G" + m[-1], "S" + m[-1], "VSS") for m in ("M1", "M2")]
    net = spice("pair", ["D1", "D2", "G1", "G2", "S1", "S2", "VSS"], devices)
    return write(ly, "pair", net, out)


def pfet_in_nwell(out: str, guard_ring: bool) -> tuple[str, str]:
    """Cell `pwell_ring`: one pfet (body VDD) in an NWell with its own n+ tap ring labelled VDD;
    `guard_ring` adds a p+ ring labelled VSS around the whole NWell."""
    ly, cell = _new("pwell_ring")
    dev = finger(cell, 0.0, 0.0, "G", "S", "D")
    tap = tap_ring(cell, dev.enlarged(RING_GAP, RING_GAP), label="VDD")
    well = tap.enlarged(NW_E, NW_E)
    _box(cell, "nwell", well)
    if guard_ring:
        tap_ring(cell, well.enlarged(RING_GAP, RING_GAP), label="VSS")
    net = spice("pwell_ring", ["D", "G", "S", "VDD", "VSS"], [("M1", "D", "G", "S", "VDD")], K.pfet)
    return write(ly, "pwell_ring", net, out)


def gate_gap_pitch(gap: float) -> float:
    """The pitch of two_nfets that leaves `gap` um between the two gates."""
    return gap + R.mos_l_min


def two_pfets(out: str, order: tuple[str, str], well_gap: float) -> tuple[str, str]:
    """Cell `pfets`: pfets M1 and M2 (body VDD) drawn left to right in `order`, each in its own
    NWell with its own n+ tap ring, the two NWells `well_gap` um apart; no guard ring."""
    ly, cell = _new("pfets")
    x = 0.0
    for name in order:
        n = name[-1]
        dev = finger(cell, x, 0.0, "G" + n, "S" + n, "D" + n)
        tap = tap_ring(cell, dev.enlarged(RING_GAP, RING_GAP), label="VDD")
        well = tap.enlarged(NW_E, NW_E)
        _box(cell, "nwell", well)
        x += well.width() + well_gap
    devices = [(m, "D" + m[-1], "G" + m[-1], "S" + m[-1], "VDD") for m in ("M1", "M2")]
    net = spice("pfets", ["D1", "D2", "G1", "G2", "S1", "S2", "VDD"], devices, K.pfet)
    return write(ly, "pfets", net, out)


def located_and_not(out: str, order: tuple[str, str], ringed: tuple[str, ...]) -> tuple[str, str]:
    """Cell `mixed`: nfet M1 on labelled nets and nfet M2 on the inner net A, which the layout
    leaves unlabelled, drawn left to right in `order`; `ringed` names the devices in one guard
    ring (two names: one ring round both)."""
    ly, cell = _new("mixed")
    labels = {"M1": ("G1", "S1", "D1"), "M2": ("G2", None, "D2")}
    inside = db.DBox()
    for i, name in enumerate(order):
        dev = finger(cell, i * PITCH, 0.0, *labels[name])
        if name in ringed:
            inside += dev
    if not inside.empty():
        tap_ring(cell, inside.enlarged(RING_GAP, RING_GAP), label="VSS")
    devices = [("M1", "D1", "G1", "S1", "VSS"), ("M2", "D2", "G2", "A", "VSS")]
    net = spice("mixed", ["D1", "D2", "G1", "G2", "S1", "VSS"], devices)
    return write(ly, "mixed", net, out)


def fingers_in_ring(out: str, labels: list[tuple], devices: list[tuple], counts: str = "ng='1' m='1'"):
    """Cell `row`: one finger per (g, s, d) of `labels`, left to right, all in one guard ring;
    the netlist holds `devices` (name, d, g, s, b), each with `counts`."""
    ly, cell = _new("row")
    inside = db.DBox()
    for i, (g, s, d) in enumerate(labels):
        inside += finger(cell, i * PITCH, 0.0, g, s, d)
    tap_ring(cell, inside.enlarged(RING_GAP, RING_GAP), label="VSS")
    ports = sorted({n for _, d, g, s, b in devices for n in (d, g, s, b)} | {"VSS"})
    net = spice("row", ports, devices, counts=counts)
    return write(ly, "row", net, out)


def ringed_with_stray_gate(out: str) -> tuple[str, str]:
    """Cell `ringed`: ringed_nfet's finger and, in the same ring, a gate over the end of a second
    Activ, with diffusion on one side only (the extractor makes no device of it)."""
    ly, cell = _new("ringed")
    dev = finger(cell, 0.0, 0.0, "G", "S", "D")
    stub = db.DBox(PITCH, 0.0, PITCH + W, W)
    _box(cell, "diff", stub)
    _box(cell, "poly", db.DBox(stub.right - R.mos_l_min * 3, -GAT_C, stub.right + GAT_C, W + GAT_C))
    tap_ring(cell, (dev + stub).enlarged(RING_GAP, RING_GAP), label="VSS")
    net = spice("ringed", ["D", "G", "S", "VSS"], [("M1", "D", "G", "S", "VSS")])
    return write(ly, "ringed", net, out)
