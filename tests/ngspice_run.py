# ------------------------------------------------------------------------------------------------
# tests/ngspice_run.py
# One ngspice run of a deck on the schematic
# ------------------------------------------------------------------------------------------------
import os
import re
import subprocess

MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = "ihp-sg13g2/libs.tech/ngspice/osdi"
LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class RunError(RuntimeError):
    pass


def run(deck: str, workdir: str, netlists: list[str], process="tt", vdd=1.2, temp=27, timeout=120) -> dict:
    root = os.environ.get("PDK_ROOT")
    if not root or not os.path.isdir(os.path.join(root, MODELS)):
        raise RunError("PDK_ROOT is unset or holds no ihp-sg13g2 models")
    for path in [deck, *netlists]:
        if not os.path.isfile(path):
            raise RunError(f"no file {path}")
    root_dir = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    lines = open(deck).read().replace("$ROOT", root_dir).splitlines()
    if not lines:
        raise RunError(f"{deck} is empty")
    os.makedirs(workdir, exist_ok=True)
    with open(os.path.join(workdir, ".spiceinit"), "w") as f:
        for m in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"):
            f.write(f"osdi '{os.path.join(root, OSDI, m)}'\n")
    head = [
        lines[0],
        f".lib {os.path.join(root, MODELS, 'cornerMOSlv.lib')} mos_{process}",
        f".lib {os.path.join(root, MODELS, 'cornerRES.lib')} res_typ",
        f".lib {os.path.join(root, MODELS, 'cornerCAP.lib')} cap_typ",
        f".temp {temp}",
        f".param vdd={vdd}",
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


def op_and_bench(tmp, op_deck: str, bench: str, cell: str, root: str) -> tuple[dict, dict]:
    """A hand check's two runs on the schematic of `cell` at tt: the operating-point deck given as
    text, and the bench deck; returns the printed values of each."""
    netlist = os.path.join(root, "build", "netlist", cell + ".spice")
    op_sp = os.path.join(str(tmp), "op.sp")
    with open(op_sp, "w") as f:
        f.write(op_deck)
    op = run(op_sp, os.path.join(str(tmp), "op"), [netlist])
    return op, run(bench, os.path.join(str(tmp), "bench"), [netlist])
