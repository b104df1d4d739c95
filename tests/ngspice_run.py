# ------------------------------------------------------------------------------------------------
# tests/ngspice_run.py
# One ngspice run of a deck on the schematic
# ------------------------------------------------------------------------------------------------
import os
import re
import subprocess

OSDI = "ihp-sg13g2/libs.tech/ngspice/osdi"
LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class RunError(RuntimeError):
    pass


# each kit: its models, its compiled device models, and the benches' bias and devices of the build
KITS = {
    "ihp-sg13g2": ("ihp-sg13g2/libs.tech/ngspice/models", OSDI, "build/bench/lna_bias.param", "build/bench/devices.spice"),
    "sky130":     ("sky130A/libs.tech/combined", None, "build/sky130/bench/lna_bias.param", "build/sky130/bench/devices.spice"),
}


def _models(root: str, kit: str, process: str) -> list[str]:
    models = os.path.join(root, KITS[kit][0])
    if kit == "sky130":
        # the continuous models that signoff runs: libs.tech/ngspice's older ones load in 14 s
        # and give 2.6 % more current on a short nfet
        return [f".lib {os.path.join(models, 'sky130.lib.spice')} {process}"]
    return [
        f".lib {os.path.join(models, 'cornerMOSlv.lib')} mos_{process}",
        f".lib {os.path.join(models, 'cornerRES.lib')} res_typ",
        f".lib {os.path.join(models, 'cornerCAP.lib')} cap_typ",
    ]


def run(deck: str, workdir: str, netlists: list[str], process="tt", vdd=None, temp=27, timeout=120,
        kit="ihp-sg13g2") -> dict:
    """One ngspice run of `deck` on `kit` at a corner, with the netlists and the kit's bias file
    included; vdd defaults to the kit's nominal supply."""
    if kit not in KITS:
        raise RunError(f"no models known for kit {kit!r}")
    root = os.environ.get("PDK_ROOT")
    if not root or not os.path.isdir(os.path.join(root, KITS[kit][0])):
        raise RunError(f"PDK_ROOT is unset or holds no {kit} models")
    if vdd is None:
        vdd = {"ihp-sg13g2": 1.2, "sky130": 1.8}[kit]
    root_dir = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    bias, devices = (os.path.join(root_dir, path) for path in KITS[kit][2:])
    for path in [deck, bias, devices, *netlists]:
        if not os.path.isfile(path):
            raise RunError(f"no file {path}")
    lines = open(deck).read().replace("$ROOT", root_dir).splitlines()
    if not lines:
        raise RunError(f"{deck} is empty")
    os.makedirs(workdir, exist_ok=True)
    with open(os.path.join(workdir, ".spiceinit"), "w") as f:
        # one thread a run: ngspice 45 takes two whatever OMP_NUM_THREADS says
        f.write("set num_threads=1\n")
        for m in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi") if KITS[kit][1] else ():
            f.write(f"osdi '{os.path.join(root, KITS[kit][1], m)}'\n")
    head = [
        lines[0],
        *_models(root, kit, process),
        f".temp {temp}",
        f".param vdd={vdd}",
        f".include {bias}",
        f".include {devices}",
        *[f".include {os.path.abspath(n)}" for n in netlists],
    ]
    run_sp = os.path.join(workdir, "run.sp")
    with open(run_sp, "w") as f:
        f.write("\n".join(head + lines[1:]) + "\n")
    try:
        p = subprocess.run(["ngspice", "-b", "run.sp"], cwd=workdir, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise RunError("ngspice is not on PATH")
    except subprocess.TimeoutExpired:
        raise RunError(f"ngspice did not finish within {timeout} s")
    out = p.stdout + p.stderr
    with open(os.path.join(workdir, "run.out"), "w") as f:
        f.write(out)
    # ngspice's own error lines start with the word (a title that holds it is no error)
    errors = [ln for ln in out.splitlines() if re.match(r"\s*(error|fatal)\b", ln, re.I)]
    if p.returncode != 0 or errors:
        raise RunError(f"ngspice failed (exit {p.returncode}): {'; '.join(errors[:3]) or out[-300:]}")
    values = {}
    for ln in p.stdout.splitlines():
        m = LINE.match(ln)
        if m:
            values[m.group(1)] = float(m.group(2))
    if not values:
        raise RunError(f"{deck} printed no `name = value` line")
    return values


def op_and_bench(tmp, op_deck: str, bench: str, cell, root: str, kit="ihp-sg13g2") -> tuple[dict, dict]:
    """A hand check's two runs on the schematic of `cell` (a name or a list of names) at tt: the
    operating-point deck given as text, and the bench deck; returns the printed values of each."""
    build = os.path.join(root, "build", *(["sky130"] if kit == "sky130" else []))
    cells = [cell] if isinstance(cell, str) else list(cell)
    netlists = [os.path.join(build, "netlist", c + ".spice") for c in cells]
    op_sp = os.path.join(str(tmp), "op.sp")
    with open(op_sp, "w") as f:
        f.write(op_deck)
    op = run(op_sp, os.path.join(str(tmp), "op"), netlists, kit=kit)
    return op, run(bench, os.path.join(str(tmp), "bench"), netlists, kit=kit)
