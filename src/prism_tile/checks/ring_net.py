# ------------------------------------------------------------------------------------------------
# checks/ring_net.py
# Guard ring tile: one closed labelled net
# ------------------------------------------------------------------------------------------------
import os
from dataclasses import dataclass, field

import klayout.db as db

from ..kits import kit as get_kit


@dataclass
class Verdict:
    ok: bool
    problems: list[str] = field(default_factory=list)

    def __str__(self):
        return "ring net: PASS" if self.ok else "ring net: FAIL: " + "; ".join(self.problems)


def check(gds: str, cell_name: str, kit_name: str, port: str = "RING") -> Verdict:
    try:
        kit = get_kit(kit_name)
    except ValueError as e:
        return Verdict(False, [str(e)])
    if not os.path.isfile(gds):
        return Verdict(False, [f"no layout file {gds}"])
    ly = db.Layout()
    try:
        ly.read(gds)
    except Exception as e:  # klayout raises RuntimeError on garbled files
        return Verdict(False, [f"cannot read {gds}: {e}"])
    cell = ly.cell(cell_name)
    if cell is None:
        return Verdict(False, [f"{gds} has no cell {cell_name}"])
    problems = []
    regions = {}
    chain = ("tap",) + kit.stack[: kit.stack.index("m1") + 1]  # tap up to the first metal
    for name in chain:
        li = ly.find_layer(*kit.layers[name])
        reg = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li)).merged()
        if reg.is_empty():
            problems.append(f"no {kit.name_of(name)} in {cell_name}")
        regions[name] = reg
    if problems:
        return Verdict(False, problems)
    for name in ("tap", "m1"):
        polys = list(regions[name].each())
        holes = sum(p.holes() for p in polys)
        if len(polys) != 1 or holes != 1:
            problems.append(f"{kit.name_of(name)} is {len(polys)} polygon(s) with {holes} hole(s), not one closed ring")

    # one net: tap up the stack to the first metal, labelled on its text layer
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, cell, []))
    layers = [l2n.make_layer(ly.find_layer(*kit.layers[name]), name) for name in chain]
    li_txt = ly.find_layer(*kit.layers["m1.text"])
    if li_txt is None:
        return Verdict(False, problems + [f"no {kit.name_of('m1')} text layer: port {port} is not labelled"])
    txt = l2n.make_text_layer(li_txt, "m1_txt")
    for layer in layers:
        l2n.connect(layer)
    for lower, upper in zip(layers, layers[1:]):
        l2n.connect(lower, upper)
    l2n.connect(layers[-1], txt)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(cell_name)
    nets = [n for n in circuit.each_net()] if circuit else []
    names = sorted(n.name or "" for n in nets)
    if len(nets) != 1:
        problems.append(f"{len(nets)} nets ({', '.join(x or '?' for x in names)}), not one")
    if port not in names:
        problems.append(f"no net carries the label {port}")
    labels = {t.string for t in db.Texts(cell.begin_shapes_rec(li_txt)).each()}
    if labels != {port}:
        problems.append(f"labels {sorted(labels)}, not only {port}")

    # contacts on every side of the ring
    bb = regions["tap"].bbox()
    cont = regions["cont"]
    w = min(bb.width(), bb.height()) // 4
    sides = {
        "bottom": db.Box(bb.left, bb.bottom, bb.right, bb.bottom + w),
        "top": db.Box(bb.left, bb.top - w, bb.right, bb.top),
        "left": db.Box(bb.left, bb.bottom, bb.left + w, bb.top),
        "right": db.Box(bb.right - w, bb.bottom, bb.right, bb.top),
    }
    for side, box in sides.items():
        if (cont & db.Region(box)).is_empty():
            problems.append(f"no contact on the {side} side")
    return Verdict(not problems, problems)
