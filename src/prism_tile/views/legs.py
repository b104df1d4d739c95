# ------------------------------------------------------------------------------------------------
# views/legs.py
# Leg budgets of the bias mirror and stack
# ------------------------------------------------------------------------------------------------
import argparse
import concurrent.futures
import csv
import dataclasses
import hashlib
import io
import os
import re
import subprocess
import sys

from . import passives

CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMP    = 125  # C
CORES   = 2
TIMEOUT = 300  # s, one ngspice run
OUT     = "build/legs"
STUDY   = "doc/legs_study.csv"
LEGS    = ("input", "output", "stack")
DEVICES = ("m1", "m2", "mc1", "mc2", "mdp", "mbp", "mp", "mn")
VOLTS   = ("vds_m1", "vds_mc1", "vds_m2", "vds_mc2", "vsg_mdp", "vsd_mbp", "vsd_mp", "vgs_mn", "vds_mbn")
CELLS   = ("cascode_mirror", "reuse_stack")
NUMBER  = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
ERROR   = re.compile(r"\s*(error|fatal)\b", re.I)


@dataclasses.dataclass(frozen=True)
class KitLegs:
    """One kit's deck, its deck without cascodes, its netlists' folder, low supply and report."""

    deck:     str
    bare:     str
    netlists: str
    vdd:      float
    report:   str
    models:   tuple  # .lib lines, {root} the kit folder and {corner} the process corner
    osdi:     tuple  # compiled device models, each loaded in the run folder's .spiceinit


KITS = {
    "ihp-sg13g2": KitLegs(
        deck     = "benches/legs/legs.sp",
        bare     = "benches/legs/legs_bare.sp",
        netlists = "build/netlist",
        vdd      = 1.08,
        report   = "doc/legs_sg13g2.csv",
        models   = (".lib {root}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_{corner}",
                    ".lib {root}/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ"),
        osdi     = tuple(f"ihp-sg13g2/libs.tech/ngspice/osdi/{m}.osdi" for m in ("psp103", "psp103_nqs", "r3_cmc")),
    ),
    "sky130": KitLegs(
        deck     = "benches/legs/legs_sky130.sp",
        bare     = "benches/legs/legs_bare_sky130.sp",
        netlists = "build/sky130/netlist",
        vdd      = 1.62,
        report   = "doc/legs_sky130.csv",
        models   = (".lib {root}/sky130A/libs.tech/combined/sky130.lib.spice {corner}",),
        osdi     = (),
    ),
}


class LegsError(RuntimeError):
    """A leg run could not be made or read."""


def of_kit(name: str) -> KitLegs:
    if name not in KITS:
        raise LegsError(f"kit {name}: the leg decks are set for {', '.join(KITS)} only")
    return KITS[name]


def figures(cascodes: bool = True) -> tuple:
    """Every name the deck prints, in the report's order; without cascodes, none of MC1 and MC2."""
    names = [f"{word}_{leg}_mv" for leg in LEGS for word in ("hold", "need", "spare")]
    names += [f"vdsat_{d}_mv" for d in DEVICES] + [f"{v}_mv" for v in VOLTS] + ["iref_ua", "ibranch_ua"]
    return tuple(n for n in names if cascodes or "mc1" not in n and "mc2" not in n)


def unit(name: str) -> str:
    return {"mv": "mV", "ua": "uA"}[name.rsplit("_", 1)[1]]


def parse(text: str, names: tuple) -> dict:
    """The value of each of `names` from the deck's `name = value` lines; a wanted name printed
    twice, or with anything but one number, fails, and so does a missing one."""
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        name, eq, value = line.partition("=")
        name = name.strip()
        if not eq or name not in names:
            continue
        if not NUMBER.fullmatch(value.strip()):
            raise LegsError(f"line {number}: {line.strip()!r} gives {name} no number")
        if name in values:
            raise LegsError(f"line {number}: {name} printed twice")
        values[name] = float(value)
    missing = [n for n in names if n not in values]
    if missing:
        raise LegsError(f"no {', '.join(missing[:4])}" + (f" and {len(missing) - 4} more" if len(missing) > 4 else ""))
    return values


def with_params(text: str, params: dict) -> str:
    """The deck `text` with each of its own `.param NAME = VALUE` lines set to `params`' value;
    a name the deck does not set fails."""
    for name, value in params.items():
        line = re.compile(rf"^\.param\s+{re.escape(name)}\s*=.*$", re.M | re.I)
        if len(line.findall(text)) != 1:
            raise LegsError(f"the deck sets no single .param {name}")
        text = line.sub(f".param {name} = {value:g}", text)
    return text


def spice(kit: str, corner: str, folder: str, text: str, netlists: list) -> str:
    """ngspice's output of the deck `text` on `kit` at a process corner, low supply and TEMP, run
    in `folder` with the netlists included; a missing file or a failed run fails."""
    table = of_kit(kit)
    if corner not in CORNERS:
        raise LegsError(f"corner {corner}: one of {', '.join(CORNERS)}")
    pdk = os.environ.get("PDK_ROOT", "")
    for path in [*netlists, *(os.path.join(pdk, o) for o in table.osdi)]:
        if not os.path.isfile(path):
            raise LegsError(f"no file {path}")
    lines = text.splitlines()
    if not lines:
        raise LegsError("the deck is empty")

    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.writelines(f"osdi '{os.path.join(pdk, o)}'\n" for o in table.osdi)
    head = [lines[0], *(m.format(root=pdk, corner=corner) for m in table.models), f".temp {TEMP}",
            f".param vdd={table.vdd}", *(f".include {os.path.abspath(n)}" for n in netlists)]
    with open(os.path.join(folder, "run.sp"), "w") as f:
        f.write("\n".join(head + lines[1:]) + "\n")

    # one thread a run: BSIM4 would take OpenMP threads beside the other runs
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        p = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=TIMEOUT, env=env)
    except FileNotFoundError:
        raise LegsError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise LegsError(f"{folder}: ngspice did not finish within {TIMEOUT} s") from None
    with open(os.path.join(folder, "run.out"), "w") as f:
        f.write(p.stdout + p.stderr)
    errors = [ln for ln in (p.stdout + p.stderr).splitlines() if ERROR.match(ln)]
    if p.returncode != 0 or errors:
        raise LegsError(f"{folder}: ngspice failed (exit {p.returncode}): {'; '.join(errors[:3]) or (p.stdout + p.stderr)[-300:]}")
    return p.stdout


def run(kit: str, corner: str, folder: str, deck: str, netlists: list, cascodes: bool = True, params: dict = None) -> dict:
    """The figures of one run of `deck` at a corner in `folder`; `cascodes` off reads a deck of
    the mirror without MC1 and MC2, `params` sets the deck's own."""
    if not os.path.isfile(deck):
        raise LegsError(f"no file {deck}")
    with open(deck) as f:
        text = with_params(f.read(), params or {})
    out = spice(kit, corner, folder, text, netlists)
    try:
        return parse(out, figures(cascodes))
    except LegsError as e:
        raise LegsError(f"{folder}/run.out: {e}") from None


def corners(kit: str, out: str, deck: str, netlists: list, cascodes: bool = True, params: dict = None) -> dict:
    """corner -> figures of every corner, CORES runs at a time, each in out/CORNER."""
    with concurrent.futures.ThreadPoolExecutor(CORES) as pool:
        jobs = {c: pool.submit(run, kit, c, os.path.join(out, c), deck, netlists, cascodes, params) for c in CORNERS}
        return {c: job.result() for c, job in jobs.items()}


def study_netlists(kit: str, folder: str, mirror: dict, stack: dict, cascodes: bool = True) -> list:
    """The mirror's and the stack's netlists at the kit's defaults with `mirror` and `stack`
    changed, written from their generators' schematics into `folder`; without `cascodes`, the
    mirror loses MC1 and MC2, M1 becomes a diode on y and M2 drives VBP."""
    import hdl21 as h

    from ..kits import kit as get_kit
    from ..primitives import cascode_mirror, reuse_stack, xbody_pair

    k = get_kit(kit)
    mp = dataclasses.replace(cascode_mirror.default(k), **mirror)
    sp = dataclasses.replace(reuse_stack.default(k), **stack)

    # no check(): a study size may lie outside the signed-off bounds
    m = cascode_mirror.schematic(mp, k, "cascode_mirror")
    if not cascodes:
        m.M1.connect("d", m.y)
        m.M2.connect("d", m.VBP)
        for name, table in (("MC1", m.instances), ("MC2", m.instances), ("a", m.signals), ("b", m.signals)):
            del table[name]
            m.namespace.pop(name)
    pairs = [xbody_pair.XbodyPairParams(w=w, l=sp.l, ng=sp.ng, flavour=f, ring=False) for w, f in ((sp.wn, "n"), (sp.wp, "p"))]
    pairs = [xbody_pair.schematic(q, k, xbody_pair.cell_name(q, k)) for q in pairs]
    paths = []
    os.makedirs(folder, exist_ok=True)
    for cell, module in zip(CELLS, (m, reuse_stack.schematic(sp, k, "reuse_stack", *pairs))):
        text = io.StringIO()
        text.write(f"* {cell}: written by prism_tile.views.legs at a study size; do not edit\n")
        h.netlist(module, text, fmt="spice")
        paths.append(os.path.join(folder, cell + ".spice"))
        with open(paths[-1], "w") as f:
            f.write(text.getvalue())
    return paths


def least(values: dict, name: str) -> tuple:
    """(corner, value) of the corner where `name` is least; the first such corner on a tie."""
    if not values:
        raise LegsError(f"no corner to pick the least {name} from")
    corner = min(values, key=lambda c: values[c][name])
    return corner, values[corner][name]


def fingerprint(netlists: list) -> str:
    """Each netlist with the start of its SHA-256, as the report's first line names them."""
    parts = []
    for path in netlists:
        with open(path, "rb") as f:
            parts.append(f"{path} {hashlib.sha256(f.read()).hexdigest()[:12]}")
    return ", ".join(parts)


def rows(values: dict, names: tuple) -> list:
    """[figure, corner, value, unit] of every figure at every corner, then the least spare of
    each leg at its corner."""
    out = [[n, c, f"{values[c][n]:.6g}", unit(n)] for n in names for c in CORNERS]
    for leg in LEGS:
        corner, value = least(values, f"spare_{leg}_mv")
        out.append([f"least_spare_{leg}_mv", corner, f"{value:.6g}", "mV"])
    return out


def write_csv(path: str, first: str, header: list, lines: list) -> None:
    temp = path + ".part"
    with open(temp, "w", newline="") as f:
        f.write(f"# {first}\n")
        w = csv.writer(f, lineterminator="\n")
        w.writerow(header)
        w.writerows(lines)
    os.replace(temp, path)


def report(kit: str, out: str = None, root: str = ".") -> str:
    """Run the kit's deck on its default netlists at every corner and write its report."""
    table = of_kit(kit)
    out = out or table.report
    netlists = [os.path.join(table.netlists, c + ".spice") for c in CELLS]
    values = corners(kit, os.path.join(OUT, kit), table.deck, netlists)
    first = (f"written by python -m prism_tile.views.legs --kit {kit}; commit {passives.commit(root)}; "
             f"netlists {fingerprint(netlists)}; {table.vdd} V, {TEMP} C")
    write_csv(out, first, ["figure", "corner", "value", "unit"], rows(values, figures()))
    return out


# study sizes: (name, kit, the mirror's changes, the stack's changes, cascodes, the deck's own
# parameters), each change off the kit's defaults
WEAK     = dict(units=4, wf_n=14.7, l_n=0.5, wf_c=20.0, l_c=1.0)  # the mirror's nfets in weak inversion
WIDE     = dict(ng_dp=16, ng_rep=8, rvbg_l=10.0)                  # MDP 320/2 um, MREP 80/2 um
WIDE_MBP = dict(wbp=640.0, ngbp=32)                               # Mbp 640/2 um: N stays 10
STUDIES = (
    ("probe",           "ihp-sg13g2", dict(rvbg_l=19.0), dict(wn=60.0, wp=60.0, wbn=3.0), True, {}),
    ("weak",            "ihp-sg13g2", WEAK, {}, True, {}),
    ("weak_mbp",        "ihp-sg13g2", dict(WEAK, **WIDE), WIDE_MBP, True, {}),
    ("strong_input",    "ihp-sg13g2", dict(wf_n=1.0, l_n=8.0, wf_c=20.0, l_c=1.0, rbias_l=5.0), {}, True, {}),
    ("bare",            "ihp-sg13g2", {}, {}, False, {}),
    ("bare_mbp",        "ihp-sg13g2", WIDE, WIDE_MBP, False, {}),
    ("bare_mbp_mbn",    "ihp-sg13g2", WIDE, dict(WIDE_MBP, wbn=4.0), False, {}),
    ("bare_mbp_mbn_mn", "ihp-sg13g2", WIDE, dict(WIDE_MBP, wbn=4.0, wn=80.0), False, {}),
    ("hold",            "ihp-sg13g2", WIDE, dict(WIDE_MBP, wbn=4.0, wn=80.0, wp=70.0), False, {}),
    ("hold_l2",         "ihp-sg13g2", dict(WIDE, wf_n=4.0, l_n=2.0), dict(WIDE_MBP, wbn=4.0, wn=80.0, wp=70.0), False, {}),
    ("hold_mbp320",     "ihp-sg13g2", dict(ng_dp=8, ng_rep=4, rvbg_l=10.0), dict(wbp=320.0, ngbp=16, wbn=4.0, wn=80.0, wp=70.0), False, {}),
    ("hold_foot3",      "ihp-sg13g2", WIDE, dict(WIDE_MBP, wbn=3.0, wn=120.0, wp=70.0), False, {}),
    ("section6",        "ihp-sg13g2", dict(ng_dp=12, ng_rep=6, rvbg_l=10.0), dict(WIDE_MBP, wn=80.0, wp=100.0, wbn=3.0), False, dict(iref27=12e-6)),
    ("division",        "sky130",     dict(rvbg_l=20.0), {}, True, {}),
)


def study(out: str = STUDY, root: str = ".", only: tuple = ()) -> str:
    """Run each study size at every corner of its kit and write every figure of each."""
    lines = []
    for name, kit, mirror, stack, cascodes, params in STUDIES:
        if only and name not in only:
            continue
        table = of_kit(kit)
        folder = os.path.join(OUT, "study", name)
        netlists = study_netlists(kit, os.path.join(folder, "netlist"), mirror, stack, cascodes)
        values = corners(kit, folder, table.deck if cascodes else table.bare, netlists, cascodes, params)
        lines += [[name, kit, *row] for row in rows(values, figures(cascodes))]
    first = f"written by python -m prism_tile.views.legs --study; commit {passives.commit(root)}; netlists from the generators' schematics"
    write_csv(out, first, ["study", "kit", "figure", "corner", "value", "unit"], lines)
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m prism_tile.views.legs",
                                 description="Run the leg budgets at the five process corners, low supply and 125 C, and write their report.")
    ap.add_argument("--kit", default="ihp-sg13g2", help=f"the process kit: {' or '.join(KITS)} (default ihp-sg13g2)")
    ap.add_argument("--out", help="the report (default the kit's, " + ", ".join(t.report for t in KITS.values()) + f", or {STUDY})")
    ap.add_argument("--study", action="store_true", help="run the study sizes of both kits instead")
    a = ap.parse_args(argv)
    try:
        out = study(a.out or STUDY) if a.study else report(a.kit, a.out)
    except (LegsError, OSError) as e:
        print(f"legs: {e}", file=sys.stderr)
        return 1
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
