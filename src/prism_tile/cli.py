"""`prism-tile build CELL [--kit KIT] [--out DIR]`: write DIR/netlist/CELL.spice and DIR/gds/CELL.gds."""
import argparse
import os
import sys

import hdl21 as h
import klayout.db as db

from .kits import KitError, kit as get_kit
from .primitives import cascode_mirror, guard_ring, mim_array, reuse_stack, xbody_pair

CELLS = {
    "xbody_pair": lambda k: xbody_pair.build(xbody_pair.XbodyPairParams(), k),
    "xbody_pair_self": lambda k: xbody_pair.build(xbody_pair.XbodyPairParams(body="self"), k),
    "xbody_pair_p": lambda k: xbody_pair.build(xbody_pair.XbodyPairParams(w=40.0, flavour="p"), k),
    "xbody_pair_p_self": lambda k: xbody_pair.build(xbody_pair.XbodyPairParams(w=40.0, flavour="p", body="self"), k),
    "guard_ring": lambda k: guard_ring.build(guard_ring.GuardRingParams(), k),
    "reuse_stack": lambda k: reuse_stack.build(reuse_stack.ReuseStackParams(), k),
    "mim_array": lambda k: mim_array.build(mim_array.MimArrayParams(), k),
    "cascode_mirror": lambda k: cascode_mirror.build(cascode_mirror.CascodeMirrorParams(), k),
}


def write_part(part, out: str):
    os.makedirs(os.path.join(out, "netlist"), exist_ok=True)
    os.makedirs(os.path.join(out, "gds"), exist_ok=True)
    spice = os.path.join(out, "netlist", part.name + ".spice")
    with open(spice, "w") as f:
        f.write(f"* {part.name}: written by prism-tile build from its generator; do not edit\n")
        h.netlist(part.module, f, fmt="spice")
    opts = db.SaveLayoutOptions()
    opts.write_context_info = False
    opts.add_cell(part.cell.cell_index())
    gds = os.path.join(out, "gds", part.name + ".gds")
    part.layout.write(gds, opts)
    return spice, gds


def main(argv=None):
    ap = argparse.ArgumentParser(prog="prism-tile")
    sub = ap.add_subparsers(dest="cmd", required=True)
    b = sub.add_parser("build", help="write a cell's netlist and layout")
    b.add_argument("cell", choices=sorted(CELLS))
    b.add_argument("--kit", default="ihp-sg13g2")
    b.add_argument("--out", default="build")
    sub.add_parser("check-layout", help="guard rings and isolated p-wells of a built cell", add_help=False)
    if argv is None:
        argv = sys.argv[1:]
    if argv[:1] == ["check-layout"]:
        from .checks import layout_rules

        return layout_rules.main(argv[1:])
    a = ap.parse_args(argv)
    try:
        k = get_kit(a.kit)
        part = CELLS[a.cell](k)
        for path in write_part(part, a.out):
            print(f"wrote {path}")
    except KitError as e:
        print(f"prism-tile: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
