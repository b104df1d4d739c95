"""check-layout: guard rings and isolated p-wells, from the built views only.

Intent comes from the schematic netlist (SPICE from Hdl21), geometry from the GDS. No generator
is read. Two rules are held:

  guard ring missing: every transistor gate lies in the hole of a closed guard ring, and that
    hole holds the whole of every n-well that holds or touches the gate. A guard ring is an Activ
    annulus that no GatPoly crosses and that carries contacts landed on Metal1 on each of its four
    sides. The n+ tap ring
    of an isolated p-well, or the n-tap ring of a pfet's own n-well, lies inside its n-well: its
    hole cannot hold the whole n-well, so it is no guard ring.

  isolated p-well missing: an nfet whose body is not the substrate net lies in the hole of a
    closed NWell ring and wholly over nBuLay.

Gates are GatPoly & Activ: nfet gates lie outside NWell, pfet gates inside. Layout devices and
their nets come from klayout.db.LayoutToNetlist on the flattened cell; nets take the names of
the labels on the metal text layers. A schematic device maps to the layout devices of its flavour
whose gate net carries its gate name and whose source and drain nets carry its {s, d} names.

An input that cannot be read, a missing layer, an unparsed netlist line or a device that needs
isolation and cannot be mapped is a failure, never a pass.
"""
import argparse
import os
import re
import sys
from dataclasses import dataclass, field

import klayout.db as db

from ..kits import KitError, kit as get_kit

# wiring from diffusion and poly up to Metal4, with the text layer of each metal
CONDUCTORS = ("Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4")
LABELS = {"Metal1": "Metal1.text", "Metal2": "Metal2.text", "Metal3": "Metal3.text", "Metal4": "Metal4.text"}
LAYERS = ("Activ", "GatPoly", "NWell", "nBuLay") + CONDUCTORS + tuple(LABELS.values())


@dataclass
class Mos:
    """A schematic transistor: flavour 'n' or 'p', its model and its d g s b nets."""

    name: str
    flavour: str
    model: str
    d: str
    g: str
    s: str
    b: str


@dataclass
class Verdict:
    cell: str
    ok: bool
    findings: list[str] = field(default_factory=list)
    notes: list[str] = field(default_factory=list)  # what the check did not look at
    found: list[str] = field(default_factory=list)  # what the check saw, device by device

    def summary(self) -> str:
        if self.ok:
            return f"check-layout {self.cell}: PASS"
        n = len(self.findings)
        return f"check-layout {self.cell}: FAIL ({n} finding{'s' if n != 1 else ''})"

    def __str__(self):
        return "\n".join(
            [f"found: {f}" for f in self.found] + self.findings + [f"note: {n}" for n in self.notes] + [self.summary()]
        )


class InputError(ValueError):
    """An input the check cannot read."""


# --- schematic ---------------------------------------------------------------------------------


def _logical_lines(path: str):
    """(line number, text) of each SPICE statement; '+' lines join the statement before them."""
    out = []
    with open(path) as f:
        for n, raw in enumerate(f, 1):
            line = raw.strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+"):
                if not out:
                    raise InputError(f"cannot parse {path} line {n}: a continuation with no statement before it")
                out[-1] = (out[-1][0], out[-1][1] + " " + line[1:].strip())
            else:
                out.append((n, line))
    return out


def _subckts(path: str) -> dict:
    """Each .SUBCKT of the file: NAME -> (ports, [(line, instance name, nets, model)])."""
    subs, cur = {}, None
    for n, line in _logical_lines(path):
        tokens = re.sub(r"\s*=\s*", "=", line).split()
        head = tokens[0].upper()
        if head == ".SUBCKT":
            if cur is not None or len(tokens) < 2:
                raise InputError(f"cannot parse {path} line {n}: {line}")
            cur = tokens[1].upper()
            subs[cur] = ([t.upper() for t in tokens[2:] if "=" not in t], [])
        elif head == ".ENDS":
            if cur is None:
                raise InputError(f"cannot parse {path} line {n}: .ENDS with no .SUBCKT")
            cur = None
        elif head == ".END":
            break
        elif head.startswith("X") and cur is not None:
            positional = [t for t in tokens[1:] if "=" not in t]
            if not positional:
                raise InputError(f"cannot parse {path} line {n}: an instance with no model: {line}")
            subs[cur][1].append((n, tokens[0], [t.upper() for t in positional[:-1]], positional[-1]))
        else:
            raise InputError(f"cannot parse {path} line {n}: {line}")
    if cur is not None:
        raise InputError(f"cannot parse {path}: .SUBCKT {cur} has no .ENDS")
    return subs


def read_netlist(path: str, cell_name: str, kit) -> tuple[list[Mos], list[str]]:
    """The transistors of `cell_name`, flattened, and the names of its other devices.

    Nets inside a subcircuit instance are named `instance/net`. An unknown model is listed as
    another device; a kit MOS with other than four nets is a parse failure.
    """
    if not os.path.isfile(path):
        raise InputError(f"no netlist file {path}")
    try:
        subs = _subckts(path)
    except UnicodeDecodeError as e:
        raise InputError(f"cannot read {path}: not text ({e.reason})") from None
    if cell_name.upper() not in subs:
        raise InputError(f"{path} has no .SUBCKT {cell_name}")
    flavours = {kit.nfet.upper(): "n", kit.pfet.upper(): "p"}
    mos, others = [], []

    def expand(sub: str, nets: dict, prefix: str, depth: int):
        if depth > 32:
            raise InputError(f"{path}: .SUBCKT {sub} instantiates itself")
        for n, inst, pins, model in subs[sub][1]:
            name = prefix + (inst[1:] if inst[:1] in "xX" else inst)
            mapped = [nets.get(p, prefix + p) for p in pins]
            if model.upper() in subs:
                ports = subs[model.upper()][0]
                if len(ports) != len(mapped):
                    raise InputError(f"{path} line {n}: {inst} has {len(mapped)} nets, {model} {len(ports)} ports")
                expand(model.upper(), dict(zip(ports, mapped)), name + "/", depth + 1)
            elif model.upper() in flavours:
                if len(mapped) != 4:
                    raise InputError(f"{path} line {n}: {inst} ({model}) has {len(mapped)} nets, not d g s b")
                mos.append(Mos(name, flavours[model.upper()], model, *mapped))
            else:
                others.append(f"{name} ({model})")

    top_ports = subs[cell_name.upper()][0]
    expand(cell_name.upper(), {p: p for p in top_ports}, "", 0)
    return mos, others


# --- layout ------------------------------------------------------------------------------------


@dataclass
class LayoutMos:
    """One extracted finger: flavour, gate net and {source, drain} nets (upper case, None
    when unlabelled), and its gate area."""

    flavour: str
    g: str | None
    sd: frozenset
    gate: db.Region

    def describe(self) -> str:
        sd = ",".join(sorted(n or "?" for n in self.sd))
        return f"layout {self.flavour}fet G={self.g or '?'} S/D={sd}"


def read_layout(path: str, cell_name: str):
    """The layout and its cell `cell_name`."""
    if not os.path.isfile(path):
        raise InputError(f"no layout file {path}")
    ly = db.Layout()
    try:
        ly.read(path)
    except Exception as e:  # klayout raises RuntimeError on a garbled file
        raise InputError(f"cannot read {path}: {e}") from None
    cell = ly.cell(cell_name)
    if cell is None:
        raise InputError(f"{path} has no cell {cell_name}")
    return ly, cell


def flatten(ly, cell, kit):
    """Flatten `cell` (the tiles are small). Labels of subcells are dropped first: nets carry the
    names of the labels of `cell` alone."""
    for ci in cell.called_cells():
        for text in LABELS.values():
            li = ly.find_layer(*kit.layers[text])
            if li is not None:
                ly.cell(ci).shapes(li).clear()
    cell.flatten(-1, True)


def _layer(ly, kit, name: str) -> int:
    """Layer index of `name`; a layer absent from the file is added empty."""
    return ly.layer(*kit.layers[name])


def extract(ly, cell, kit) -> list[LayoutMos]:
    """The layout's transistor fingers with their nets, by LayoutToNetlist and the MOS4 extractor."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, cell, []))
    active = l2n.make_layer(_layer(ly, kit, "Activ"), "active")
    poly = l2n.make_layer(_layer(ly, kit, "GatPoly"), "poly")
    nwell = l2n.make_layer(_layer(ly, kit, "NWell"), "nwell")
    wiring = [l2n.make_layer(_layer(ly, kit, name), name) for name in CONDUCTORS]
    texts = {m: l2n.make_text_layer(_layer(ly, kit, t), t) for m, t in LABELS.items()}
    # the bulk: the cell's extent outside NWell for nfets, NWell for pfets
    extent = ly.insert_layer(db.LayerInfo())
    cell.shapes(extent).insert(cell.bbox())
    pwell = l2n.make_layer(extent, "extent") - nwell

    gates = poly & active
    sd = active - poly
    for name, region in (("gates", gates), ("sd", sd), ("pwell", pwell)):
        l2n.register(region, name)
    for flavour, g, bulk in (("n", gates - nwell, pwell), ("p", gates & nwell, nwell)):
        ex = db.DeviceExtractorMOS4Transistor(flavour.upper() + "MOS")
        sd_here = sd - nwell if flavour == "n" else sd & nwell
        terminals = {"tS": sd, "tD": sd, "tG": poly, "tB": bulk}
        l2n.extract_devices(ex, {"SD": sd_here, "G": g, "P": poly, "W": bulk, **terminals})

    for region in [sd, poly, pwell, nwell] + wiring:
        l2n.connect(region)
    l2n.connect(sd, wiring[0])
    l2n.connect(poly, wiring[0])
    for lower, upper in zip(wiring, wiring[1:]):
        l2n.connect(lower, upper)
    for metal, text in texts.items():
        l2n.connect(wiring[CONDUCTORS.index(metal)], text)
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(cell.name)
    fingers = []
    for dev in circuit.each_device() if circuit else []:
        ids = {t.name: t.id() for t in dev.device_class().terminal_definitions()}
        nets = {k: dev.net_for_terminal(i) for k, i in ids.items()}
        name = {k: (n.name.upper() if n is not None and n.name else None) for k, n in nets.items()}
        gate = db.Region()
        for ref in nets["G"].each_terminal() if nets["G"] is not None else []:
            if ref.device().id() == dev.id() and ref.terminal_id() == ids["G"]:
                for region in l2n.shapes_of_terminal(ref).values():
                    gate += region
        gate = gate & db.Region(cell.begin_shapes_rec(_layer(ly, kit, "Activ")))
        flavour = dev.device_class().name[0].lower()
        fingers.append(LayoutMos(flavour, name["G"], frozenset((name["S"], name["D"])), gate.merged()))
    return fingers


def _gds(kit, name: str) -> str:
    return "{}/{}".format(*kit.layers[name])


def _absent(region: db.Region, kit, name: str) -> str:
    return f" (no {name} ({_gds(kit, name)}) in the layout)" if region.is_empty() else ""


def _where(region: db.Region, dbu: float) -> str:
    b = region.bbox().to_dtype(dbu)
    return f"({b.left:g}, {b.bottom:g})-({b.right:g}, {b.top:g}) um"


# --- the check ---------------------------------------------------------------------------------


def check(gds_path: str, netlist_path: str, cell_name: str, kit_name: str, substrate: str = "VSS") -> Verdict:
    """Check guard rings and isolated p-wells of `cell_name`; every failure is a finding."""
    problems = []
    kit = None
    try:
        kit = get_kit(kit_name)
    except KitError as e:
        problems.append(str(e))
    if kit is not None:
        unknown = [n for n in LAYERS if n not in kit.layers]
        if unknown:
            problems.append(f"kit {kit.name} names no layer {', '.join(unknown)}")
            kit = None
    mos, others = [], []
    if kit is not None:
        try:
            mos, others = read_netlist(netlist_path, cell_name, kit)
        except (InputError, OSError) as e:
            problems.append(str(e))
    try:
        ly, cell = read_layout(gds_path, cell_name)
    except InputError as e:
        problems.append(str(e))
    if problems:
        return Verdict(cell_name, False, problems)
    flatten(ly, cell, kit)

    def region(name):
        li = ly.find_layer(*kit.layers[name])
        return db.Region() if li is None else db.Region(cell.begin_shapes_rec(li)).merged()

    active, poly, cont, metal1 = region("Activ"), region("GatPoly"), region("Cont"), region("Metal1")
    nwell, nbl = region("NWell"), region("nBuLay")
    gates = poly & active
    if mos:
        held = f"but the schematic holds {len(mos)} transistor(s)"
        for name, reg in (("Activ", active), ("GatPoly", poly)):
            if reg.is_empty():
                problems.append(f"no {name} ({_gds(kit, name)}) in {cell_name}, {held}")
        if not problems and gates.is_empty():
            problems.append(f"no gate (GatPoly & Activ) in {cell_name}, {held}")
        if problems:
            return Verdict(cell_name, False, problems)
    if not mos and gates.is_empty():
        nothing = f"nothing to check: no transistor in the schematic of {cell_name} and no gate in its layout"
        return Verdict(cell_name, False, [nothing])

    dbu = ly.dbu
    fingers = extract(ly, cell, kit)
    sub = substrate.upper()

    def maps_to(m: Mos) -> list[LayoutMos]:
        return [f for f in fingers if f.flavour == m.flavour and f.g == m.g and f.sd == frozenset((m.s, m.d))]

    mapped = {m.name: maps_to(m) for m in mos}

    # guard rings: contacted taps with a hole; a gate is ringed when one hole holds it and its wells
    taps = active.not_interacting(poly)
    rings = _contacted_rings(taps, cont & metal1)
    ring_holes = rings.holes()
    well_outlines = nwell.hulls()
    unringed = db.Region()
    for g in gates.each():
        gate = db.Region(g)
        reach = gate + well_outlines.interacting(gate)
        if not (reach - ring_holes).is_empty():
            unringed.insert(g)
    named = db.Region()
    for m in mos:
        own = db.Region()
        for f in mapped[m.name]:
            own += f.gate
        hit = unringed.interacting(own)
        if not hit.is_empty():
            problems.append(f"guard ring missing: {m.name} ({m.model}), gates in {_where(hit, dbu)}")
            named += hit
    rest = unringed - named
    for f in fingers:
        hit = rest.interacting(f.gate)
        if not hit.is_empty():
            problems.append(
                f"guard ring missing: {f.describe()}, no schematic device maps to it, gates in {_where(hit, dbu)}"
            )
            rest -= hit
    if not rest.is_empty():
        problems.append(f"guard ring missing: gates in {_where(rest, dbu)}")

    # isolated p-wells: a closed NWell ring around the gate and nBuLay under all of it
    well_holes = nwell.holes()
    for m in mos:
        if m.flavour != "n" or m.b.upper() == sub:
            continue
        if not mapped[m.name]:
            problems.append(f"cannot map device {m.name}: {_no_match(m, fingers)}")
            continue
        own = db.Region()
        for f in mapped[m.name]:
            own += f.gate
        outside_ring = own.not_inside(well_holes)
        off_nbl = own - nbl
        why = []
        if not outside_ring.is_empty():
            why.append("not inside a closed NWell ring" + _absent(nwell, kit, "NWell"))
        if not off_nbl.is_empty():
            why.append("not wholly over nBuLay" + _absent(nbl, kit, "nBuLay"))
        if why:
            bad = _where(outside_ring + own.interacting(off_nbl), dbu)
            problems.append(f"isolated p-well missing: {m.name} (body {m.b}), gates in {bad}: {'; '.join(why)}")
    notes = [f"devices of other models are not checked: {', '.join(others)}"] if others else []
    found = []
    for m in mos:
        own = db.Region()
        for f in mapped[m.name]:
            own += f.gate
        ringed = "no" if not unringed.interacting(own).is_empty() else "yes"
        line = f"{m.name} ({m.model}, body {m.b}): {len(mapped[m.name])} gate finger(s), guard ring {ringed}"
        if m.flavour == "n" and m.b.upper() != sub and mapped[m.name]:
            iso = own.inside(well_holes).count() == own.count() and (own - nbl).is_empty()
            line += f", isolated p-well {'yes' if iso else 'no'}"
        found.append(line)
    return Verdict(cell_name, not problems, problems, notes, found)


def _contacted_rings(taps: db.Region, landed: db.Region) -> db.Region:
    """The tap annuli that carry landed contacts on each of their four sides: a ring tied on one
    side only is no guard ring."""
    rings = db.Region()
    for poly in taps.each():
        if poly.holes() == 0:
            continue
        outer = poly.bbox()
        hole = db.Region(poly).holes().bbox()
        sides = (
            db.Box(outer.left, outer.bottom, outer.right, hole.bottom),
            db.Box(outer.left, hole.top, outer.right, outer.top),
            db.Box(outer.left, outer.bottom, hole.left, outer.top),
            db.Box(hole.right, outer.bottom, outer.right, outer.top),
        )
        on_ring = landed & db.Region(poly)
        if all(not (on_ring & db.Region(side)).is_empty() for side in sides):
            rings.insert(poly)
    return rings


def _no_match(m: Mos, fingers: list[LayoutMos]) -> str:
    want = f"no layout {m.flavour}fet has gate {m.g} and source/drain {{{', '.join(sorted((m.s, m.d)))}}}"
    seen = sorted({f.describe() for f in fingers if f.flavour == m.flavour})
    if not seen:
        return want + f" (the layout has no {m.flavour}fet)"
    return want + " (found: " + "; ".join(seen[:4]) + (" ..." if len(seen) > 4 else "") + ")"


def main(argv=None) -> int:
    """`check-layout CELL [--kit ihp-sg13g2] [--build build]`: 0 on pass, 1 on fail."""
    ap = argparse.ArgumentParser(prog="check-layout", description="guard rings and isolated p-wells of a built cell")
    ap.add_argument("cell")
    ap.add_argument("--kit", default="ihp-sg13g2")
    ap.add_argument("--build", default="build")
    a = ap.parse_args(argv)
    gds = os.path.join(a.build, "gds", a.cell + ".gds")
    spice = os.path.join(a.build, "netlist", a.cell + ".spice")
    try:
        v = check(gds, spice, a.cell, a.kit)
    except Exception as e:  # a crash is a failure with its reason
        v = Verdict(a.cell, False, [f"check crashed: {type(e).__name__}: {e}"])
    print(v)
    return 0 if v.ok else 1


if __name__ == "__main__":
    sys.exit(main())
