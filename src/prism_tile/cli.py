# ------------------------------------------------------------------------------------------------
# cli.py
# prism-tile build and check-layout
# ------------------------------------------------------------------------------------------------
import argparse
import io
import os
import sys
import tempfile
import tomllib

from . import naming
from .checks.layout_rules import InputError
from .kits import KitError, kit as get_kit

# exit codes, the same for the same cause in every subcommand
FINDINGS = 1  # the check ran and found faults
USAGE    = 2  # the command line is wrong
REFUSED  = 3  # the kit is unknown, or the kit or a generator refuses the size
INPUT    = 4  # an input is missing or can't be read
CRASH    = 5  # the program failed

LNA_BODY_V = 0.04  # V, the LNA's body nets: the foot's VDS at tt

NAMES = ("xbody_pair", "reuse_stack", "cascode_mirror", "mim_array", "guard_ring")


def primitives() -> dict:
    """primitive -> (its module, its params dataclass), imported on first use."""
    from .primitives import cascode_mirror, guard_ring, mim_array, reuse_stack, xbody_pair

    return {
        "xbody_pair":     (xbody_pair, xbody_pair.XbodyPairParams),
        "reuse_stack":    (reuse_stack, reuse_stack.ReuseStackParams),
        "cascode_mirror": (cascode_mirror, cascode_mirror.CascodeMirrorParams),
        "mim_array":      (mim_array, mim_array.MimArrayParams),
        "guard_ring":     (guard_ring, guard_ring.GuardRingParams),
    }


def __getattr__(name: str):
    # PRIMITIVES stays importable without importing the generators with this module
    if name == "PRIMITIVES":
        return primitives()
    raise AttributeError(f"module {__name__!r} has no attribute {name!r}")


class UsageError(ValueError):
    """A command line that names no cell or parameter of the library."""


def resolve(cell: str, changes: list[str], kit=None):
    """The primitive module and parameters of a cell name on `kit`, with `name=value` changes applied."""
    keys = [change.partition("=")[0] for change in changes]
    twice = sorted({key for key in keys if keys.count(key) > 1})
    if twice:
        raise UsageError(f"--param {', '.join(twice)} given more than once")
    for base, (module, _) in primitives().items():
        if cell == base or cell.startswith(base + "_"):
            try:
                params = module.from_name(cell, kit)
                for change in changes:
                    params = naming.set_param(params, change)
            except ValueError as e:
                raise UsageError(str(e)) from None
            return module, params
    from .blocks import sfbcg_lna

    if cell in sfbcg_lna.BODY.values():
        if changes:
            raise UsageError(f"--param {', '.join(keys)}: the block {cell} takes its sizes from its generator")
        return sfbcg_lna, sfbcg_lna.from_name(cell, kit)
    raise UsageError(f"no primitive or block makes a cell {cell!r}: the primitives are {', '.join(NAMES)}, "
                     f"the blocks {', '.join(sfbcg_lna.BODY.values())}")


def write_part(part, out: str) -> tuple[str, ...]:
    """Write OUT/netlist/NAME.spice and OUT/gds/NAME.gds, both or neither; a block not yet drawn,
    its netlist alone."""
    import hdl21 as h
    import klayout.db as db

    text = io.StringIO()
    text.write(f"* {part.name}: written by prism-tile build from its generator; do not edit\n")
    h.netlist(part.module, text, fmt="spice")
    paths = [os.path.join(out, "netlist", part.name + ".spice"), os.path.join(out, "gds", part.name + ".gds")]
    if part.layout is None:
        paths = paths[:1]
    temps = []
    try:
        for path in paths:
            os.makedirs(os.path.dirname(path), exist_ok=True)
            fd, temp = tempfile.mkstemp(dir=os.path.dirname(path), prefix=".part-")
            os.close(fd)
            temps.append(temp)
        with open(temps[0], "w") as f:
            f.write(text.getvalue())
        if part.layout is not None:
            opts = db.SaveLayoutOptions()
            opts.format = "GDS2"
            opts.write_context_info = False
            opts.add_cell(part.cell.cell_index())
            part.layout.write(temps[1], opts)

        # mkstemp makes a file only its owner reads: take the user's umask, as open() would
        mask = os.umask(0)
        os.umask(mask)
        for temp, path in zip(temps, paths):
            os.chmod(temp, 0o666 & ~mask)
            os.replace(temp, path)
    finally:
        for temp in temps:
            if os.path.exists(temp):
                os.remove(temp)
    return tuple(paths)


def _parser() -> argparse.ArgumentParser:
    class OneLine(argparse.ArgumentParser):
        def error(self, message):
            raise UsageError(message)

    ap = OneLine(prog="prism-tile", description="analog layout primitives on IHP SG13G2 and SKY130")
    sub = ap.add_subparsers(dest="command", required=True, parser_class=OneLine)
    b = sub.add_parser("build", help="write a cell's netlist and layout",
                       description="Write OUT/netlist/NAME.spice and OUT/gds/NAME.gds, both or neither. "
                       "NAME carries every parameter that differs from the cell's default.")
    b.add_argument("cell", help=f"a primitive ({', '.join(NAMES)}) or a cell name such as xbody_pair_n_w10_ng4")
    b.add_argument("--kit", required=True, help="the process kit: ihp-sg13g2 or sky130")
    b.add_argument("--param", action="append", default=[], metavar="NAME=VALUE",
                   help="a parameter of the primitive's params dataclass, e.g. w=10 or ring=false; repeatable")
    b.add_argument("--out", default="build", help="the folder of netlist/ and gds/ (default build)")
    c = sub.add_parser("check-layout", help="guard rings and isolated p-wells of a built cell",
                       description="Read BUILD/gds/CELL.gds and BUILD/netlist/CELL.spice of each cell and check that "
                       "every gate lies in a closed guard ring and every nfet off the substrate net in an isolated "
                       "p-well. Exit 1 when a cell fails, 4 when a cell's views can't be read.")
    c.add_argument("cell", nargs="+", help="built cells")
    c.add_argument("--kit", required=True, help="the process kit: ihp-sg13g2 or sky130")
    c.add_argument("--build", default="build", help="the folder holding gds/ and netlist/ (default build)")
    s = sub.add_parser("cells", help="the cells that signoff configs list, as a make variable",
                       description="Print `CELLS := ...` with every cell of the configs' [library] and [[cell]] tables.")
    s.add_argument("configs", nargs="+", help="signoff/NAME.toml files")
    s.add_argument("--var", default="CELLS", help="the make variable to set (default CELLS)")
    p = sub.add_parser("bench-params", help="the LNA bias that the benches take from the generators",
                       description="Print .param lines of the default sizes and currents that the benches use.")
    p.add_argument("--kit", required=True, help="the process kit: ihp-sg13g2 or sky130")
    v = sub.add_parser("bench-devices", help="the devices that the benches take from the generators",
                       description="Print the subcircuits d g s b that the benches instantiate: mbp, the reuse "
                       "stack's Mbp, and one_DEVICE, one finger of each device that must be saturated.")
    v.add_argument("--kit", required=True, help="the process kit: ihp-sg13g2 or sky130")
    w = sub.add_parser("lna-params", help="the LNA benches' reference and well loads from the generators",
                       description="Print the .param lines of the LNA benches: the reference at 27 C and each isolated p-well's junction load.")
    w.add_argument("--kit", required=True, help="the process kit: ihp-sg13g2")
    t = sub.add_parser("stamp", help="record the commit of a config's last sign-off run",
                       description="Write build/signoff/NAME/commit: the commit of the checkout that the config's "
                       "last `signoff run` judged, for the datasheet to name.")
    t.add_argument("config", help="signoff/NAME.toml")
    d = sub.add_parser("datasheet", help="the primitives' datasheet from a sign-off run",
                       description="Print the Markdown datasheet of a config's primitives from its last sign-off run.")
    d.add_argument("config", help="signoff/NAME.toml")
    d.add_argument("--kit", required=True, help="the process kit: ihp-sg13g2 or sky130")
    z = sub.add_parser("size", help="the LNA's sizing from the gm/ID tables, and its report",
                       description="Size the SFBCG LNA by its rules at the corners that bind first, predict every row at every "
                       "corner, and print the report; with --out, write it there too.")
    z.add_argument("--kit", required=True, help="the process kit: ihp-sg13g2")
    z.add_argument("--out", help="the report file, e.g. doc/sizing_sg13g2.txt")
    return ap


def _build(a) -> int:
    k = get_kit(a.kit)
    module, params = resolve(a.cell, a.param, k)
    part = module.build(params, k)
    for path in write_part(part, a.out):
        print(f"wrote {path}")
    return 0


def _check_layout(a) -> int:
    from .checks import layout_rules

    get_kit(a.kit)
    code = 0
    for cell in a.cell:
        gds = os.path.join(a.build, "gds", cell + ".gds")
        spice = os.path.join(a.build, "netlist", cell + ".spice")
        try:
            verdict = layout_rules.check(gds, spice, cell, a.kit)
        except InputError as e:
            print(f"prism-tile: {e}", file=sys.stderr)
            code = INPUT
            continue
        print(verdict)
        if not verdict.ok and code == 0:
            code = FINDINGS
    return code


def _cells(a) -> int:
    names = []
    for path in a.configs:
        with open(path, "rb") as f:
            try:
                config = tomllib.load(f)
            except tomllib.TOMLDecodeError as e:
                raise InputError(f"{path}: {e}") from None
        for cell in config.get("library", {}).get("cells", []) + [c["name"] for c in config.get("cell", [])]:
            if cell not in names:
                names.append(cell)
    print("# written by prism-tile cells from the signoff configs; do not edit")
    if not a.var.isidentifier():
        raise UsageError(f"--var {a.var!r} is no make variable name")
    print(f"{a.var} := " + " ".join(names))
    return 0


def _bench_params(a) -> int:
    from .primitives import cascode_mirror, mim_array, reuse_stack

    k = get_kit(a.kit)
    stack, mirror = reuse_stack.default(k), cascode_mirror.default(k)
    iref = k.defaults.get("bench", {}).get("iref", cascode_mirror.IREF)
    values = cascode_mirror.bench_params(mirror, stack, iref)
    values["mim_cnom"] = mim_array.nominal(mim_array.default(k), k)
    print("* written by prism-tile bench-params from the generators' defaults; do not edit")
    for key, value in values.items():
        print(f".param {key} = {value:g}")
    return 0


def _bench_devices(a) -> int:
    import hdl21 as h

    from .primitives import cascode_mirror, reuse_stack

    k = get_kit(a.kit)
    modules = cascode_mirror.bench_devices(cascode_mirror.default(k), reuse_stack.default(k), k)
    text = io.StringIO()
    h.netlist(h.to_proto(modules, domain="bench_devices"), text, fmt="spice")
    print("* written by prism-tile bench-devices from the generators' defaults; do not edit")
    print(text.getvalue(), end="")
    return 0


def _lna_params(a) -> int:
    from .blocks import sfbcg_lna
    from .primitives import xbody_pair
    from .views import datasheet

    k = get_kit(a.kit)
    if k.name != datasheet.KIT:
        raise UsageError(f"lna-params --kit {k.name}: the LNA is drawn on {datasheet.KIT} alone so far")
    p = sfbcg_lna.default(k)
    stack = p.stack
    pair = xbody_pair.XbodyPairParams(w=stack.wn, l=stack.l, ng=stack.ng, flavour="n", ring=False)
    pdk = os.environ.get("PDK_ROOT", "")
    card = datasheet.junction_card(os.path.join(pdk, datasheet.DIODES))

    # one island's junction, measured on the pair's own layout at the LNA's body bias
    with tempfile.TemporaryDirectory() as folder:
        gds = write_part(xbody_pair.build(pair, k), folder)[1]
        area, perimeter = datasheet.well_junction(gds, k.name)
    cwell = datasheet.hand_cap_ff(card, area, perimeter, k.vdd - LNA_BODY_V) * 1e-15
    print("* written by prism-tile lna-params from the generators' defaults; do not edit")
    print(f"* one isolated p-well of MN: {area:g} um2, {perimeter:g} um, reverse bias {k.vdd - LNA_BODY_V:g} V")
    for key, value in (("iref27", p.iref), ("cwell", cwell)):
        print(f".param {key} = {value:.6g}")
    return 0


def _stamp(a) -> int:
    from .views import datasheet, passives

    run = os.path.relpath(datasheet.run_folder(a.config, datasheet.read_toml(a.config)))
    if not os.path.isfile(os.path.join(run, "report.json")):
        raise InputError(f"{run} holds no report.json: run `signoff run {a.config}` first")
    with open(os.path.join(run, "commit"), "w") as f:
        f.write(passives.commit(".") + "\n")
    return 0


def _datasheet(a) -> int:
    from .views import datasheet

    get_kit(a.kit)
    print(datasheet.render(a.config, a.kit), end="")
    return 0


def _size(a) -> int:
    from .sizing import report, sfbcg
    from .sizing.tables import TableError
    from .views import passives

    k = get_kit(a.kit)
    if k.name != sfbcg.KIT:
        raise UsageError(f"size --kit {k.name}: the sizing's tables are simulated on {sfbcg.KIT} alone")
    try:
        text = report.render(sfbcg.answer(), passives.commit(".") if a.out else "")
    except TableError as e:
        raise InputError(str(e)) from None
    except sfbcg.SizingError as e:
        print(f"prism-tile: the sizing found no answer: {e}", file=sys.stderr)
        return FINDINGS
    print(text)
    if a.out:
        report.write(a.out, text)
        print(f"wrote {a.out}", file=sys.stderr)
    return 0


def main(argv=None) -> int:
    try:
        a = _parser().parse_args(sys.argv[1:] if argv is None else argv)
        run = {"build": _build, "check-layout": _check_layout, "cells": _cells, "bench-params": _bench_params,
               "bench-devices": _bench_devices, "lna-params": _lna_params, "stamp": _stamp, "datasheet": _datasheet, "size": _size}
        return run[a.command](a)
    except UsageError as e:
        code, message = USAGE, str(e)
    except KitError as e:
        code, message = REFUSED, str(e)
    except (InputError, OSError) as e:
        code, message = INPUT, str(e)
    except Exception as e:  # a crash is a failure with its reason, on one line
        code, message = CRASH, f"{type(e).__name__}: {e}"
    print(f"prism-tile: {message}", file=sys.stderr)
    return code


if __name__ == "__main__":
    sys.exit(main())
