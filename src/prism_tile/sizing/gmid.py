# ------------------------------------------------------------------------------------------------
# sizing/gmid.py
# ngspice runs that write the gm/ID and rppd tables
# ------------------------------------------------------------------------------------------------
import argparse
import concurrent.futures
import csv
import hashlib
import math
import os
import re
import subprocess
import sys
import tomllib

from . import tables

KIT     = "ihp-sg13g2"
DECK    = "benches/sizing/gmid.sp"
LIMITS  = "signoff/lna_ihp.limits.toml"
RUNS    = "build/sizing/gmid"
CORES   = 2
TIMEOUT = 300  # s, one ngspice run
OSDI    = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")
BOLTZ   = 1.380649e-23  # J/K
COMMAND = "PYTHONPATH=src .venv/bin/python -m prism_tile.sizing.gmid --kit ihp-sg13g2"

# current densities of the table, A/um: six a decade from 10 nA/um to 1 mA/um, and for the
# foot in triode twelve a decade from 100 nA/um to the end of its sweep
DENSITIES      = [10 ** (k / 6) * 1e-6 for k in range(-12, 19)]
FOOT_DENSITIES = [10 ** (k / 12) * 1e-6 for k in range(-12, 37)]

# what each device keeps of the sweeps: least and greatest density (A/um), least VDS (V)
KEEP = {"mn": (1e-8, 1e-3, 0.0), "mp": (1e-8, 1e-3, 0.0), "mbp": (1e-8, 1e-5, 0.0), "mdp": (1e-8, 1e-5, 0.0),
        "mrep": (1e-8, 1e-4, 0.0), "m1": (1e-8, 1e-4, 0.0), "m2": (1e-8, 1e-4, 0.2), "mbn": (1e-7, 1e-3, 0.0)}
ERROR     = re.compile(r"\s*(error|fatal)\b", re.I)
VALUE     = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
QUANTITY  = re.compile(r"\[(\w+)\]$")

# the deck's instance of each table device, and its width as the deck prints it
INSTANCES = {"mn": ("xmn", "w_mn"), "mp": ("xmp", "w_mp"), "mbp": ("xbp", "w_bp"), "mdp": ("xdp", "w_bp"),
             "mrep": ("xrep", "w_rep"), "m1": ("xm1", "w_m1"), "m2": ("xm2", "w_m1"), "mbn": ("xft", "w_foot")}
FILES = {"mn": "mn.dat", "mp": "mp.dat", "mbp": "bp.dat", "mdp": "dp.dat", "mrep": "rep.dat",
         "m1": "m1.dat", "m2": "m2.dat", "mbn": "foot.dat"}
RESISTORS = {"r_w1_l4": (1.0, 4.0), "r_w1_l8": (1.0, 8.0), "r_w0p5_l10": (0.5, 10.0), "r_w0p5_l60": (0.5, 60.0)}


class GmidError(RuntimeError):
    pass


def corners(path: str = LIMITS) -> list:
    """The locked corners of the LNA's limits: name, process, vdd, temp."""
    try:
        with open(path, "rb") as f:
            data = tomllib.load(f)
    except OSError as e:
        raise GmidError(f"{path}: {e.strerror or e}") from None
    except tomllib.TOMLDecodeError as e:
        raise GmidError(f"{path}: {e}") from None
    found = data.get("corner", [])
    for c in found:
        if not {"name", "process", "vdd", "temp"} <= set(c):
            raise GmidError(f"{path}: corner {c.get('name', '?')} lacks process, vdd or temp")
    if not found:
        raise GmidError(f"{path}: no [[corner]]")
    return [{k: c[k] for k in ("name", "process", "vdd", "temp")} for c in found]


def spice(corner: dict, folder: str, deck: str = DECK, params: dict = None, res: str = "typ") -> str:
    """ngspice's output of the deck at a corner, run in `folder` on one thread, with `params` as
    .param lines and rppd at its corner `res`."""
    pdk = os.environ.get("PDK_ROOT", "")
    tech = os.path.join(pdk, "ihp-sg13g2/libs.tech/ngspice")
    for path in [deck, *(os.path.join(tech, "osdi", o) for o in OSDI)]:
        if not os.path.isfile(path):
            raise GmidError(f"no file {path}")
    with open(deck) as f:
        lines = f.read().splitlines()
    if not lines:
        raise GmidError(f"{deck} is empty")
    os.makedirs(folder, exist_ok=True)
    for name in FILES.values():
        # wrdata appends: a file left by an earlier run would double its blocks
        if os.path.exists(os.path.join(folder, name)):
            os.remove(os.path.join(folder, name))
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        # one thread: without num_threads ngspice takes a second one beside OMP_NUM_THREADS
        f.write("set num_threads=1\n")
        f.writelines(f"osdi '{os.path.join(tech, 'osdi', o)}'\n" for o in OSDI)
    models = os.path.join(tech, "models")
    head = [lines[0],
            f".lib {os.path.join(models, 'cornerMOSlv.lib')} mos_{corner['process']}",
            f".lib {os.path.join(models, 'cornerRES.lib')} res_{res}",
            f".lib {os.path.join(models, 'cornerCAP.lib')} cap_typ",
            f".temp {corner['temp']}",
            f".param vdd={corner['vdd']}",
            *(f".param {k}={v}" for k, v in (params or {}).items())]
    with open(os.path.join(folder, "run.sp"), "w") as f:
        f.write("\n".join(head + lines[1:]) + "\n")

    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        p = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=TIMEOUT, env=env)
    except FileNotFoundError:
        raise GmidError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise GmidError(f"{folder}: ngspice did not finish within {TIMEOUT} s") from None
    out = p.stdout + p.stderr
    with open(os.path.join(folder, "run.out"), "w") as f:
        f.write(out)
    errors = [ln for ln in out.splitlines() if ERROR.match(ln)]
    if p.returncode != 0 or errors:
        raise GmidError(f"{folder}: ngspice failed (exit {p.returncode}): {'; '.join(errors[:3]) or out[-300:]}")
    return p.stdout


def blocks(path: str) -> list:
    """Each block of a wrdata file as a dict of column -> list of floats."""
    if not os.path.isfile(path):
        raise GmidError(f"no file {path}: the deck wrote no such sweep")
    found, header = [], None
    with open(path) as f:
        for n, line in enumerate(f, start=1):
            words = line.split()
            if not words:
                continue
            try:
                numbers = [float(w) for w in words]
            except ValueError:
                header = words
                found.append({w: [] for w in header})
                continue
            if header is None or len(numbers) != len(header):
                raise GmidError(f"{path}:{n}: {len(numbers)} numbers under a header of {len(header or [])}")
            for w, x in zip(header, numbers):
                found[-1][w].append(x)
    if not found:
        raise GmidError(f"{path}: no block")
    return found


def _column(block: dict, quantity: str) -> list:
    for name, values in block.items():
        m = QUANTITY.search(name)
        if m and m.group(1) == quantity:
            return values
    raise GmidError(f"no column [{quantity}] in {', '.join(block)}")


def rows_of(device: str, block: dict, width: float, corner: dict) -> list:
    """Table rows of one sweep, interpolated at the table's current densities over VGS, or over
    VDS for the foot."""
    kt4 = 4 * BOLTZ * (corner["temp"] + 273.15)
    ids = [abs(x) for x in _column(block, "ids")]
    q = {k: _column(block, k) for k in ("gm", "gmb", "gds", "vdss", "sid", "cgs", "cgsol", "cgd", "cgdol", "cgb", "cjd", "cjs")}
    hold = tables.DEVICES[device]
    if hold == "gate":
        sweep = block["v(ft)"]
        vgs = [corner["vdd"]] * len(sweep)
        vds = sweep
    else:
        vgs = block["v(sw)"]
        vds = vgs if hold == "diode" else block["vds_set"]

    def row(i: int, j: int, t: float) -> list:
        def at(values):
            return values[i] + t * (values[j] - values[i])

        i_d, gm = at(ids), at(q["gm"])
        return [corner["name"], device, hold, f"{abs(at(vds)):.5g}", f"{i_d / width * 1e6:.5g}", f"{abs(at(vgs)):.5g}",
                f"{gm / i_d:.5g}", f"{gm / width * 1e6:.5g}", f"{at(q['gmb']) / width * 1e6:.5g}",
                f"{at(q['gds']) / width * 1e6:.5g}", f"{abs(at(q['vdss'])):.5g}", f"{at(q['sid']) / kt4 / gm:.5g}",
                f"{(at(q['cgs']) + at(q['cgsol'])) / width * 1e15:.5g}", f"{(at(q['cgd']) + at(q['cgdol'])) / width * 1e15:.5g}",
                f"{at(q['cgb']) / width * 1e15:.5g}", f"{at(q['cjd']) / width * 1e15:.5g}", f"{at(q['cjs']) / width * 1e15:.5g}"]

    # the last rise of the current through each density: leakage at zero gate voltage is no bias
    out = []
    low, high, least_vds = KEEP[device]
    if hold == "vds" and vds[0] < least_vds - 1e-9:
        return out
    for d in FOOT_DENSITIES if hold == "gate" else DENSITIES:
        if not low * (1 - 1e-9) <= d <= high * (1 + 1e-9):
            continue
        target = d * width
        for i in range(len(ids) - 2, -1, -1):
            if ids[i] < target <= ids[i + 1]:
                if ids[i] > 0:
                    t = (math.log(target) - math.log(ids[i])) / (math.log(ids[i + 1]) - math.log(ids[i]))
                else:
                    t = (target - ids[i]) / (ids[i + 1] - ids[i])
                out.append(row(i, i + 1, t))
                break
    if hold == "gate" and out and ids[-1] / width * 1e6 > float(out[-1][4]) * (1 + 1e-4):
        # the foot's last point, so that its rows reach the sweep's end
        out.append(row(len(ids) - 1, len(ids) - 1, 0.0))
    return out


def noise_rows(out: str, width: float, corner: dict, folder: str) -> list:
    """Rows of `mbp_rf` from the deck's pairs of lines: Mbp's op values, then its drain noise at
    400 MHz, which becomes the row's gamma."""
    kt4 = 4 * BOLTZ * (corner["temp"] + 273.15)
    rows, op = [], None
    for n, line in enumerate(out.splitlines(), start=1):
        words = line.split()
        if not words or words[0] not in ("mbp_rf_op", "mbp_rf_noise"):
            continue
        try:
            numbers = [float(w) for w in words[1:]]
        except ValueError:
            raise GmidError(f"{folder}/run.out:{n}: {line.strip()!r} holds no numbers") from None
        if words[0] == "mbp_rf_op":
            if op is not None or len(numbers) != 12:
                raise GmidError(f"{folder}/run.out:{n}: an op line of {len(numbers)} numbers, or two op lines in a row")
            op = numbers
            continue
        if op is None or len(numbers) != 1:
            raise GmidError(f"{folder}/run.out:{n}: a noise line without its op line")
        vds, ids, vgs, gm, gmb, gds, vdss, cgs, cgd, cgb, cdb, csb = op
        rows.append([corner["name"], "mbp_rf", "vds", f"{vds:.5g}", f"{ids / width * 1e6:.5g}", f"{vgs:.5g}",
                     f"{gm / ids:.5g}", f"{gm / width * 1e6:.5g}", f"{gmb / width * 1e6:.5g}", f"{gds / width * 1e6:.5g}",
                     f"{vdss:.5g}", f"{numbers[0] / kt4 / gm:.5g}", *(f"{x / width * 1e15:.5g}" for x in (cgs, cgd, cgb, cdb, csb))])
        op = None
    if not rows or op is not None:
        raise GmidError(f"{folder}/run.out: no complete pair of Mbp noise lines")
    return rows


def run_corner(corner: dict, folder: str, deck: str = DECK) -> tuple:
    """(gm/ID rows, rppd rows) of one corner."""
    out = spice(corner, folder, deck)
    values = {}
    for line in out.splitlines():
        m = VALUE.match(line)
        if m:
            values[m.group(1)] = float(m.group(2))
    missing = [n for n in [*(w for _, w in INSTANCES.values()), *RESISTORS] if n not in values]
    if missing:
        raise GmidError(f"{folder}/run.out: no {', '.join(missing)}")
    gmid = []
    for device, (_, wname) in INSTANCES.items():
        for block in blocks(os.path.join(folder, FILES[device])):
            gmid.extend(rows_of(device, block, values[wname], corner))
    gmid.extend(noise_rows(out, values["w_bp"], corner, folder))
    rppd = [[corner["name"], f"{w:g}", f"{l:g}", f"{values[name]:.5g}"] for name, (w, l) in RESISTORS.items()]
    return gmid, rppd


def fingerprint(path: str) -> str:
    with open(path, "rb") as f:
        return hashlib.sha256(f.read()).hexdigest()[:12]


def write(path: str, first: str, header: list, lines: list) -> None:
    temp = path + ".part"
    with open(temp, "w", newline="") as f:
        f.write(f"{tables.STAMP} {first}\n")
        w = csv.writer(f, lineterminator="\n")
        w.writerow(header)
        w.writerows(lines)
    os.replace(temp, path)


def generate(out_dir: str, runs: str = RUNS, deck: str = DECK, limits: str = LIMITS) -> list:
    """Run every corner, CORES at a time, and write both tables; returns their paths."""
    found = corners(limits)
    with concurrent.futures.ThreadPoolExecutor(CORES) as pool:
        jobs = [pool.submit(run_corner, c, os.path.join(runs, c["name"]), deck) for c in found]
        results = [job.result() for job in jobs]
    first = f"`{COMMAND}` from {deck} (SHA-256 {fingerprint(deck)}) at the {len(found)} corners of {limits}; do not edit"
    paths = [os.path.join(out_dir, "gmid_sg13g2.csv"), os.path.join(out_dir, "rppd_sg13g2.csv")]
    write(paths[0], first, tables.GMID_COLUMNS, [r for g, _ in results for r in g])
    write(paths[1], first, tables.RPPD_COLUMNS, [r for _, p in results for r in p])
    return paths


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m prism_tile.sizing.gmid",
                                 description="Simulate the LNA's devices at the locked corners and write the sizing tables.")
    ap.add_argument("--kit", required=True, help=f"the process kit: {KIT} only")
    ap.add_argument("--out-dir", default=tables.HERE, help="the folder of gmid_sg13g2.csv and rppd_sg13g2.csv (default the package's)")
    ap.add_argument("--runs", default=RUNS, help=f"the run folders, one a corner (default {RUNS})")
    a = ap.parse_args(argv)
    if a.kit != KIT:
        print(f"gmid: kit {a.kit!r}: the tables are written for {KIT} only", file=sys.stderr)
        return 2
    try:
        paths = generate(a.out_dir, a.runs)
    except (GmidError, OSError) as e:
        print(f"gmid: {e}", file=sys.stderr)
        return 1
    for path in paths:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
