# ------------------------------------------------------------------------------------------------
# checks/layout_rules.py
# Guard rings and isolated p-wells from built views
# ------------------------------------------------------------------------------------------------
import math
import os
import re
from dataclasses import dataclass, field

import klayout.db as db

from ..kits import KitError, kit as get_kit

# wiring from diffusion and poly up to the fourth metal (the kit's stack), with the text layer of each metal
LABELS = {"m1": "m1.text", "m2": "m2.text", "m3": "m3.text", "m4": "m4.text"}
LAYERS = ("diff", "tap", "poly", "nwell", "dnwell") + tuple(LABELS.values())

# one statement's tokens: name=value with its quotes kept whole, or a bare word
TOKEN = re.compile(r"""[^\s=]+=(?:'[^']*'|"[^"]*"|[^\s'"]*)|\S+""")
COUNT = re.compile(r"""(['"]?)([0-9]+)\1""")


@dataclass
class Mos:
    """A schematic transistor: flavour 'n' or 'p', its model, its d g s b nets and its fingers."""

    name:    str
    flavour: str
    model:   str
    d:       str
    g:       str
    s:       str
    b:       str
    fingers: int = 1  # ng (nf) x m, times the m of the instances above it


@dataclass
class Verdict:
    cell:     str
    ok:       bool
    findings: list[str] = field(default_factory=list)
    notes:    list[str] = field(default_factory=list)  # what the check did not look at
    found:    list[str] = field(default_factory=list)  # what the check saw, device by device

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


def _count(path: str, n: int, inst: str, params: dict, key: str) -> int:
    """The count `key` (ng or m) of an instance; 1 when absent, an InputError when garbled."""
    if key not in params:
        return 1
    match = COUNT.fullmatch(params[key])
    if match is None or int(match.group(2)) < 1:
        raise InputError(f"cannot parse {path} line {n}: {inst} {key}={params[key]} is no whole number of one or more")
    return int(match.group(2))


def _subckts(path: str) -> dict:
    """Each .SUBCKT of the file: NAME -> (ports, [(line, instance name, nets, model, params)])."""
    subs, cur = {}, None
    for n, line in _logical_lines(path):
        tokens = TOKEN.findall(re.sub(r"\s*=\s*", "=", line))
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
            named = [i for i, t in enumerate(tokens) if "=" in t]
            loose = [t for t in positional if "'" in t or '"' in t]
            if loose or (named and tokens.index(positional[-1]) > named[0]):
                raise InputError(f"cannot parse {path} line {n}: {line}")
            params = dict(t.split("=", 1) for t in tokens[1:] if "=" in t)
            params = {k.lower(): v for k, v in params.items()}
            subs[cur][1].append((n, tokens[0], [t.upper() for t in positional[:-1]], positional[-1], params))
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

    def expand(sub: str, nets: dict, prefix: str, depth: int, times: int):
        if depth > 32:
            raise InputError(f"{path}: .SUBCKT {sub} instantiates itself")
        for n, inst, pins, model, params in subs[sub][1]:
            name = prefix + (inst[1:] if inst[:1] in "xX" else inst)
            mapped = [nets.get(p, prefix + p) for p in pins]
            m = _count(path, n, inst, params, "m")
            if model.upper() in subs:
                ports = subs[model.upper()][0]
                if len(ports) != len(mapped):
                    raise InputError(f"{path} line {n}: {inst} has {len(mapped)} nets, {model} {len(ports)} ports")
                expand(model.upper(), dict(zip(ports, mapped)), name + "/", depth + 1, times * m)
            elif model.upper() in flavours:
                if len(mapped) != 4:
                    raise InputError(f"{path} line {n}: {inst} ({model}) has {len(mapped)} nets, not d g s b")
                fingers = times * m * _count(path, n, inst, params, kit.finger_param)
                mos.append(Mos(name, flavours[model.upper()], model, *mapped, fingers=fingers))
            else:
                others.append(f"{name} ({model})")

    top_ports = subs[cell_name.upper()][0]
    expand(cell_name.upper(), {p: p for p in top_ports}, "", 0, 1)
    return mos, others


# --- layout ------------------------------------------------------------------------------------


@dataclass
class LayoutMos:
    """One extracted finger: flavour, gate net and {source, drain} nets (upper case, None
    when unlabelled), and its gate area."""

    flavour: str
    g:       str | None
    sd:      frozenset
    gate:    db.Region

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
    active = l2n.make_layer(_layer(ly, kit, "diff"), "active")
    poly = l2n.make_layer(_layer(ly, kit, "poly"), "poly")
    if "polyres" in kit.layers:
        # a poly resistor's body, under its marker, joins no nets
        poly = poly - l2n.make_layer(_layer(ly, kit, "polyres"), "polyres")
        l2n.register(poly, "poly_wired")
    nwell = l2n.make_layer(_layer(ly, kit, "nwell"), "nwell")
    wiring = [l2n.make_layer(_layer(ly, kit, name), name) for name in kit.stack]
    texts = {m: l2n.make_text_layer(_layer(ly, kit, t), t) for m, t in LABELS.items()}

    # bulk: the cell's extent outside NWell for nfets, NWell for pfets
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
        l2n.connect(wiring[kit.stack.index(metal)], text)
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
        gate = gate & db.Region(cell.begin_shapes_rec(_layer(ly, kit, "diff")))
        flavour = dev.device_class().name[0].lower()
        fingers.append(LayoutMos(flavour, name["G"], frozenset((name["S"], name["D"])), gate.merged()))
    return fingers


def _gds(kit, name: str) -> str:
    return "{}/{}".format(*kit.layers[name])


def _absent(region: db.Region, kit, name: str) -> str:
    return f" (no {kit.name_of(name)} ({_gds(kit, name)}) in the layout)" if region.is_empty() else ""


def _where(region: db.Region, dbu: float) -> str:
    b = region.bbox().to_dtype(dbu)
    return f"({b.left:g}, {b.bottom:g})-({b.right:g}, {b.top:g}) um"


def _union(regions) -> db.Region:
    out = db.Region()
    for region in regions:
        out += region
    return out


def _gates(n: int) -> str:
    return f"{n} gate{'s' if n != 1 else ''}"


# --- the check ---------------------------------------------------------------------------------

# Rules held, on gates (GatPoly & Activ; nfets outside NWell, pfets inside):
#   guard ring missing: a gate lies in the hole of a closed Activ annulus that no GatPoly
#     crosses, contacted to Metal1 on all four sides, and that hole holds the whole of every
#     n-well that holds or touches the gate. The tap ring of an isolated p-well or of a pfet's
#     own n-well lies inside its n-well, so it is no guard ring.
#   isolated p-well missing: an nfet off the substrate net lies in the hole of a closed NWell
#     ring and wholly over nBuLay.
# A schematic device is located at the layout fingers of its flavour with its gate net and its
# {s, d} nets by label; an unlabelled inner net locates nothing.


def check(gds_path: str, netlist_path: str, cell_name: str, kit_name: str, substrate: str = "VSS") -> Verdict:
    """Check guard rings and isolated p-wells of `cell_name`; unusable inputs raise."""
    kit = get_kit(kit_name)
    unknown = [n for n in LAYERS + kit.stack if n not in kit.layers]
    if unknown:
        raise KitError(f"kit {kit.name} names no layer {', '.join(unknown)}")
    try:
        mos, others = read_netlist(netlist_path, cell_name, kit)
    except OSError as e:
        raise InputError(f"cannot read {netlist_path}: {e}") from None
    ly, cell = read_layout(gds_path, cell_name)
    flatten(ly, cell, kit)

    def region(name):
        li = ly.find_layer(*kit.layers[name])
        return db.Region() if li is None else db.Region(cell.begin_shapes_rec(li)).merged()

    active, tap, poly = region("diff"), region("tap"), region("poly")
    landed = region(kit.stack[0]) & region(kit.stack[1])  # contacts under the first wiring layer
    nwell, nbl = region("nwell"), region("dnwell")
    gates = poly & active

    # layers a schematic with transistors needs
    problems = []
    if mos:
        held = f"but the schematic holds {len(mos)} transistor(s)"
        for name, reg in (("diff", active), ("poly", poly)):
            if reg.is_empty():
                problems.append(f"no {kit.name_of(name)} ({_gds(kit, name)}) in {cell_name}, {held}")
        if not problems and gates.is_empty():
            problems.append(f"no gate ({kit.name_of('poly')} & {kit.name_of('diff')}) in {cell_name}, {held}")
        if problems:
            return Verdict(cell_name, False, problems)
    if not mos and gates.is_empty():
        nothing = f"nothing to check: no transistor in the schematic of {cell_name} and no gate in its layout"
        return Verdict(cell_name, False, [nothing])

    dbu = ly.dbu
    sub = substrate.upper()
    fingers = extract(ly, cell, kit)

    # gates the extractor made no device of still count as layout gates
    extracted = _union(f.gate for f in fingers)
    for g in gates.not_interacting(extracted).each():
        flavour = "p" if not db.Region(g).overlapping(nwell).is_empty() else "n"
        fingers.append(LayoutMos(flavour, None, frozenset(), db.Region(g)))

    def key(m: Mos):
        return (m.flavour, m.g, frozenset((m.s, m.d)))

    mapped = {m.name: [f for f in fingers if (f.flavour, f.g, f.sd) == key(m)] for m in mos}
    located = [m for m in mos if mapped[m.name]]
    owned = {m.name: _union(f.gate for f in mapped[m.name]) for m in located}

    # guard rings: contacted taps with a hole; a gate is ringed when one hole holds it and its wells
    taps = tap.not_interacting(poly)
    ring_holes = _contacted_rings(taps, landed).holes()
    well_outlines = nwell.hulls()
    unringed, reaches = [], []
    for g in gates.each():
        gate = db.Region(g)
        reach = gate + well_outlines.interacting(gate)
        if not (reach - ring_holes).is_empty():
            unringed.append(gate)
            reaches.append(reach.merged())
    tie = round(kit.rules.tie_distance / dbu)
    for cluster in _clusters(reaches, tie):
        hit = _union(unringed[i] for i in cluster)
        names = sorted(m.name for m in located if not hit.interacting(owned[m.name]).is_empty())
        stray = hit.not_interacting(_union(owned[name] for name in names)).count()
        who = ", ".join(names)
        if stray:
            who += (" and " if names else "") + f"{_gates(stray)} of no located device"
        count = f" ({_gates(len(cluster))})" if names else ""
        problems.append(f"guard ring missing: {who}{count} in {_where(hit, dbu)}")

    # isolated p-wells: a closed NWell ring around the gate and nBuLay under all of it
    well_holes = nwell.holes()
    for m in mos:
        if m.flavour != "n" or m.b.upper() == sub:
            continue
        if not mapped[m.name]:
            problems.append(f"cannot map device {m.name}: {_no_match(m, fingers)}")
            continue
        gates_m = owned[m.name]
        outside_ring = gates_m.not_inside(well_holes)
        off_nbl = gates_m - nbl
        why = []
        if not outside_ring.is_empty():
            why.append(f"not inside a closed {kit.name_of('nwell')} ring" + _absent(nwell, kit, "nwell"))
        if not off_nbl.is_empty():
            why.append(f"not wholly over {kit.name_of('dnwell')}" + _absent(nbl, kit, "dnwell"))
        if why:
            bad = _where(outside_ring + gates_m.interacting(off_nbl), dbu)
            problems.append(f"isolated p-well missing: {m.name} (body {m.b}), gates in {bad}: {'; '.join(why)}")

    problems += _accounts(mos, fingers, mapped, dbu)

    notes = [f"devices of other models are not checked: {', '.join(others)}"] if others else []
    found = []
    for m in mos:
        head = f"{m.name} ({m.model}, body {m.b}): "
        isolated = m.flavour == "n" and m.b.upper() != sub
        if not mapped[m.name]:
            found.append(head + "not located: its gates were judged with the rest")
            continue
        gates_m = owned[m.name]
        ringed = "no" if any(not u.interacting(gates_m).is_empty() for u in unringed) else "yes"
        line = head + f"{len(mapped[m.name])} gate finger(s), guard ring {ringed}"
        if isolated:
            iso = gates_m.inside(well_holes).count() == gates_m.count() and (gates_m - nbl).is_empty()
            line += f", isolated p-well {'yes' if iso else 'no'}"
        found.append(line)
    return Verdict(cell_name, not problems, problems, notes, found)


def _accounts(mos: list[Mos], fingers: list[LayoutMos], mapped: dict, dbu: float) -> list[str]:
    """Layout gates beyond the schematic's transistors, and schematic fingers the layout lacks."""
    # devices located on the same nets share their fingers; unlocated ones take from the rest by count
    problems = []
    for flavour in ("n", "p"):
        kind = f"{flavour}fet"
        extra, extra_at, short, short_of = 0, db.Region(), 0, []
        groups = {}
        for m in mos:
            if m.flavour == flavour and mapped[m.name]:
                groups.setdefault((m.g, frozenset((m.s, m.d))), []).append(m)
        taken = set()
        for devices in groups.values():
            held = mapped[devices[0].name]
            taken.update(id(f) for f in held)
            want = sum(m.fingers for m in devices)
            if len(held) > want:
                extra += len(held) - want
                extra_at += _union(f.gate for f in held)
            elif len(held) < want:
                short += want - len(held)
                short_of += [m.name for m in devices]
        pool = [f for f in fingers if f.flavour == flavour and id(f) not in taken]
        unlocated = [m for m in mos if m.flavour == flavour and not mapped[m.name]]
        left = len(pool) - sum(m.fingers for m in unlocated)
        if left > 0:
            extra += left
            extra_at += _union(f.gate for f in pool)
        elif left < 0:
            short -= left
            short_of += [m.name for m in unlocated]
        if extra:
            where = _where(extra_at, dbu)
            problems.append(f"layout gates that no schematic transistor accounts for: {extra} {kind} gate(s) in {where}")
        if short:
            names = ", ".join(sorted(short_of))
            problems.append(f"schematic transistors the layout holds no gates for: {short} {kind} finger(s) of {names}")
    return problems


def _clusters(reaches: list[db.Region], reach_dbu: int) -> list[list[int]]:
    """Indices of `reaches` in groups chained by gaps of at most `reach_dbu`."""
    parent = list(range(len(reaches)))

    def root(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    boxes = [r.bbox() for r in reaches]
    edges = [[(e.p1.x, e.p1.y, e.p2.x, e.p2.y) for e in r.edges().each()] for r in reaches]
    for i in range(len(reaches)):
        for j in range(i + 1, len(reaches)):
            a, b = root(i), root(j)
            if a == b or _box_gap(boxes[i], boxes[j]) > reach_dbu:
                continue
            if not reaches[i].interacting(reaches[j]).is_empty() or _gap(edges[i], edges[j]) <= reach_dbu:
                parent[max(a, b)] = min(a, b)
    groups = {}
    for i in range(len(reaches)):
        groups.setdefault(root(i), []).append(i)
    return [groups[k] for k in sorted(groups)]


def _box_gap(a: db.Box, b: db.Box) -> float:
    dx = max(0, a.left - b.right, b.left - a.right)
    dy = max(0, a.bottom - b.top, b.bottom - a.top)
    return math.hypot(dx, dy)


def _gap(a: list, b: list) -> float:
    """Least distance between two sets of non-crossing edges, from each end to the other edges."""
    best = math.inf
    for p in a:
        for q in b:
            best = min(
                best,
                _to_edge(p[0], p[1], q), _to_edge(p[2], p[3], q),
                _to_edge(q[0], q[1], p), _to_edge(q[2], q[3], p),
            )
    return best


def _to_edge(x: float, y: float, e: tuple) -> float:
    x1, y1, x2, y2 = e
    dx, dy = x2 - x1, y2 - y1
    span = dx * dx + dy * dy
    t = 0.0 if span == 0 else max(0.0, min(1.0, ((x - x1) * dx + (y - y1) * dy) / span))
    return math.hypot(x - x1 - t * dx, y - y1 - t * dy)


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
