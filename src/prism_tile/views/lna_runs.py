# ------------------------------------------------------------------------------------------------
# views/lna_runs.py
# LNA crossings and half-width fault attempts
# ------------------------------------------------------------------------------------------------
import argparse
import csv
import dataclasses
import os
import subprocess
import sys
import tempfile
import time
import tomllib

from .passives import commit

CONFIG    = "signoff/lna_ihp.toml"
KIT       = "ihp-sg13g2"
CORES     = 2
NETLIST   = "schematic"  # values.csv's netlist column of a --schematic run
SAMPLES   = 40
TYPICAL   = "tt"
TOLERANCE = 1e-4         # relative, where a crossing's parameter equals a config corner's

# binding rows: those of the ac bench, then iip3
AC_ROWS = ("idd", "gain", "band_lo", "band_hi", "nf", "s11", "saturation_mv")
ROWS    = AC_ROWS + ("iip3",)
MC_ROWS = ("gain_mc", "s11_mc")
CAUGHT  = ("s11", "gain", "nf")  # rows asked whether they catch the half-width fault

# crossings: each passive corner alone against these MOS corners; the reference scales by 1/R
MOS     = ("ss_lv_cold", "ff_lv_hot", "ff_hv_hot", "sf_lv_hot", "fs_lv_hot")
RPPD    = {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}  # ohm/sq
PASSIVE = (("res", "bcs"), ("res", "wcs"), ("cap", "bcs"), ("cap", "wcs"))
TLAW    = ("ss_lv_cold", "ff_lv_hot")  # slow-cold and fast-hot at low supply, reference under the T law

CROSSINGS_COPY   = "build/lna_ihp_crossings.toml"
CROSSINGS_OUT    = "build/signoff/lna_ihp_crossings"
CROSSINGS_REPORT = "doc/lna_crossings_sg13g2.csv"
ATTEMPTS_ROOT    = "build/lna_attempts"
ATTEMPTS_REPORT  = "doc/lna_attempts_sg13g2.csv"

# the config's paths that each attempt's copy points elsewhere
SCHEMATIC = "build/netlist/{cell}.spice"
PARAMS    = "build/bench/sfbcg_lna.param"


class RunError(RuntimeError):
    """A run could not be made or read."""


# ------------------------------------------------------------------------------------------------
# the three sizings

@dataclasses.dataclass(frozen=True)
class Attempt:
    """One sizing: changes to the LNA's default parameters, by part."""

    name:   str
    aim:    str
    stack:  tuple = ()    # (field, value) of ReuseStackParams
    mirror: tuple = ()    # (field, value) of CascodeMirrorParams
    iref:   float = None  # A at 27 C; None keeps the default


ATTEMPTS = (
    Attempt("default", "the default sizing"),
    # Re Zin sits under 100 ohm at the fast hot corners, where the fault improves S11: raise it at
    # the slow cold ones instead, with less current and less gm; buy NF back with a narrower foot
    # and a longer Rf, short of band_hi; lengthen RVBG for the headroom that the foot takes from MP
    Attempt("narrow_inputs", "S11 nearer its limit where Re Zin is over 100 ohm: narrower inputs at less "
            "reference current, a narrower foot and a longer Rf for NF, a longer RVBG for MP's headroom",
            stack=(("wn", 64.0), ("wp", 80.0), ("wbn", 2.0), ("rf_l", 5.8)), mirror=(("rvbg_l", 11.5),), iref=9.5e-6),
    # rf_l 3.8 um, the kit's least, misses NF at the hot corners under the T law: 4.0 um is the
    # shortest Rf that holds it
    Attempt("short_feedback", "gain nearer its limit: the shortest Rf that holds NF",
            stack=(("rf_l", 4.0),)),
)


def of_attempt(name: str) -> Attempt:
    for attempt in ATTEMPTS:
        if attempt.name == name:
            return attempt
    raise RunError(f"no attempt {name!r}: the attempts are {', '.join(a.name for a in ATTEMPTS)}")


def sizing(attempt: Attempt, half: bool = False, kit=None):
    """The attempt's SfbcgLnaParams; `half` draws MN and MP of both branches at half width, as the
    fault does."""
    from ..blocks import sfbcg_lna

    p = sfbcg_lna.default(kit)
    stack = dataclasses.replace(p.stack, **dict(attempt.stack))
    if half:
        stack = dataclasses.replace(stack, wn=stack.wn / 2, wp=stack.wp / 2)
    mirror = dataclasses.replace(p.mirror, **dict(attempt.mirror))
    iref = p.iref if attempt.iref is None else attempt.iref
    return dataclasses.replace(p, stack=stack, mirror=mirror, iref=iref)


def changes(attempt: Attempt) -> str:
    """The attempt's sizes in words, as `stack wn=60 wp=75, iref=9 uA`."""
    words = [f"{part} " + " ".join(f"{key}={value:g}" for key, value in pairs)
             for part, pairs in (("stack", attempt.stack), ("mirror", attempt.mirror)) if pairs]
    if attempt.iref is not None:
        words.append(f"iref={attempt.iref * 1e6:g} uA")
    return ", ".join(words) or "none"


# ------------------------------------------------------------------------------------------------
# configs

def read_toml(path: str) -> dict:
    try:
        with open(path, "rb") as f:
            return tomllib.load(f)
    except OSError as e:
        raise OSError(f"{path}: {e.strerror or e}") from None
    except tomllib.TOMLDecodeError as e:
        raise RunError(f"{path}: {e}") from None


def read_config(root: str = ".", config: str = CONFIG) -> tuple[str, dict, dict]:
    """The config's text, its data and its limits file's data."""
    path = os.path.join(root, config)
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise OSError(f"{path}: {e.strerror or e}") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as e:
        raise RunError(f"{config}: {e}") from None
    include = data.get("include")
    if not isinstance(include, str) or not include.endswith(".limits.toml"):
        raise RunError(f"{config}: no include of its limits file")
    limits = read_toml(os.path.join(root, include))
    if limits.get("kit") != KIT:
        raise RunError(f"{include}: the limits are for kit {limits.get('kit')}, not {KIT}")
    return text, data, limits


def corners_of(data: dict, limits: dict) -> list[dict]:
    """Every corner that a run of the config takes: the locked ones, then the config's own."""
    corners = limits.get("corner", []) + data.get("corner", [])
    names = [c.get("name") for c in corners]
    twice = sorted({n for n in names if names.count(n) > 1})
    if twice:
        raise RunError(f"corners named twice: {', '.join(map(str, twice))}")
    return corners


def rows_of(data: dict, limits: dict) -> dict[str, tuple[str, float, str]]:
    """row -> (sense, limit, unit): sense "max" where the row has a greatest value, "min" a least."""
    found = {}
    for spec in limits.get("spec", []) + data.get("spec", []):
        senses = [s for s in ("max", "min") if s in spec]
        if len(senses) == 1:
            found[spec["name"]] = (senses[0], float(spec[senses[0]]), spec.get("unit", ""))
    return found


def _same(a, b) -> bool:
    if isinstance(a, (int, float)) and isinstance(b, (int, float)):
        return abs(a - b) <= TOLERANCE * max(abs(a), abs(b), 1e-12)
    if isinstance(a, dict) and isinstance(b, dict):
        return a.keys() == b.keys() and all(_same(a[k], b[k]) for k in a)
    return a == b


def _setting(corner: dict) -> dict:
    """A corner's conditions without its name, with typical passives and no parameters spelt out."""
    return {"process": corner.get("process"), "vdd": corner.get("vdd"), "temp": corner.get("temp"),
            "res": corner.get("res", "typ"), "cap": corner.get("cap", "typ"), "hbt": corner.get("hbt", "typ"),
            "params": corner.get("params", {})}


def crossings(limits: dict) -> list[dict]:
    """The crossings that the ranges allow: res or cap at bcs or wcs against each of MOS (20), the
    reference scaled by 1/R where res moves, then TLAW under the T law."""
    known = {c.get("name"): c for c in limits.get("corner", [])}
    found = []
    for mos in MOS + tuple(m for m in TLAW if m not in MOS):
        if mos not in known:
            raise RunError(f"the limits name no corner {mos}")
    for mos in MOS:
        base = known[mos]
        for part, level in PASSIVE:
            corner = {"name": f"{mos}_{part}_{level}", "process": base["process"], "vdd": base["vdd"],
                      "temp": base["temp"], part: level}
            if part == "res":
                corner["params"] = {"iref_scale": round(RPPD["typ"] / RPPD[level], 6)}
            found.append(corner)
    for mos in TLAW:
        base = known[mos]
        found.append({"name": f"{mos}_tlaw", "process": base["process"], "vdd": base["vdd"], "temp": base["temp"],
                      "params": {"exponent": 1}})
    return found


def split(wanted: list[dict], corners: list[dict]) -> tuple[list[dict], dict[str, str]]:
    """The crossings that the config lacks, and crossing -> the config's corner that already is it;
    a config corner of a crossing's name with other conditions fails."""
    by_name = {c.get("name"): c for c in corners}
    new, held = [], {}
    for corner in wanted:
        same = by_name.get(corner["name"])
        if same is not None and not _same(_setting(same), _setting(corner)):
            raise RunError(f"the config's corner {corner['name']} is not that crossing: {_setting(same)} against {_setting(corner)}")
        match = [c["name"] for c in corners if _same(_setting(c), _setting(corner))]
        if match:
            held[corner["name"]] = match[0]
        else:
            new.append(corner)
    return new, held


def _toml(value) -> str:
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, dict):
        return "{" + ", ".join(f"{k} = {_toml(v)}" for k, v in value.items()) + "}"
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(_toml(v) for v in value) + "]"
    raise RunError(f"no TOML form for {value!r}")


def write_crossings_copy(root: str = ".", config: str = CONFIG, copy: str = CROSSINGS_COPY) -> tuple[list[dict], dict[str, str]]:
    """Write the config with the crossings it lacks; returns those and the ones it holds."""
    text, data, limits = read_config(root, config)
    new, held = split(crossings(limits), corners_of(data, limits))
    lines = [f"# {copy}: written by prism_tile.views.lna_runs from {config}; do not edit", text.rstrip(), "",
             "# crossings: res or cap at bcs or wcs against " + ", ".join(MOS) + ", and "
             + ", ".join(TLAW) + " under the T law, where the config lacks them"]
    for corner in new:
        lines += ["", "[[corner]]"] + [f"{key} = {_toml(value)}" for key, value in corner.items()]
    path = os.path.join(root, copy)
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    return new, held


def _swap(text: str, old: str, new: str, config: str) -> str:
    if text.count(old) != 1:
        raise RunError(f"{config}: {old!r} appears {text.count(old)} times, not once")
    return text.replace(old, new)


def write_attempt_copy(folder: str, root: str = ".", config: str = CONFIG) -> str:
    """Write FOLDER/lna_ihp.toml: the config with its schematics and bench parameters in FOLDER."""
    text, _, _ = read_config(root, config)
    schematic = f"{folder}/netlist/{{cell}}.spice"
    params = f"{folder}/bench/sfbcg_lna.param"
    text = _swap(text, f'schematic = "{SCHEMATIC}"', f'schematic = "{schematic}"', config)
    text = _swap(text, f'include = ["{PARAMS}"]', f'include = ["{params}"]', config)
    copy = f"{folder}/lna_ihp.toml"
    data = tomllib.loads(text)
    if data["library"]["schematic"] != schematic or data["spice"]["include"] != [params]:
        raise RunError(f"{copy}: the copy does not point at {folder}")
    path = os.path.join(root, copy)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        f.write(f"# {copy}: written by prism_tile.views.lna_runs from {config}; do not edit\n" + text)
    return copy


# ------------------------------------------------------------------------------------------------
# views of one sizing

def well_load(stack, kit) -> tuple[float, float, float]:
    """One isolated p-well of MN: area (um2), perimeter (um) and junction (F) at the LNA's body bias,
    measured as prism-tile lna-params measures it, on the pair's own layout at MN's width."""
    from ..cli import LNA_BODY_V, write_part
    from ..primitives import xbody_pair
    from . import datasheet

    pair = xbody_pair.XbodyPairParams(w=stack.wn, l=stack.l, ng=stack.ng, flavour="n", ring=False)
    card = datasheet.junction_card(os.path.join(os.environ.get("PDK_ROOT", ""), datasheet.DIODES))
    with tempfile.TemporaryDirectory() as folder:
        gds = write_part(xbody_pair.build(pair, kit), folder)[1]
        area, perimeter = datasheet.well_junction(gds, kit.name)
    return area, perimeter, datasheet.hand_cap_ff(card, area, perimeter, kit.vdd - LNA_BODY_V) * 1e-15


def bench_params(p, kit, what: str) -> str:
    """The benches' parameters of sizing `p`, in the form prism-tile lna-params writes."""
    from ..cli import LNA_BODY_V

    area, perimeter, cwell = well_load(p.stack, kit)
    lines = [f"* written by prism_tile.views.lna_runs for {what}; do not edit",
             f"* one isolated p-well of MN: {area:g} um2, {perimeter:g} um, reverse bias {kit.vdd - LNA_BODY_V:g} V"]
    lines += [f".param {key} = {value:.6g}" for key, value in (("iref27", p.iref), ("cwell", cwell))]
    return "\n".join(lines) + "\n"


def write_views(attempt: Attempt, half: bool, root: str = ".") -> str:
    """Both variants' netlists, the bench parameters and the config copy of one attempt, clean or
    at half width, under ATTEMPTS_ROOT; returns the copy."""
    from ..blocks import sfbcg_lna
    from ..cli import write_part
    from ..kits import kit as get_kit

    k = get_kit(KIT)
    variant = "half" if half else "clean"
    folder = f"{ATTEMPTS_ROOT}/{attempt.name}/{variant}"
    p = sizing(attempt, half, k)
    for body in sfbcg_lna.BODY:
        write_part(sfbcg_lna.build(dataclasses.replace(p, body=body), k), os.path.join(root, folder))
    path = os.path.join(root, folder, "bench", "sfbcg_lna.param")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    what = f"attempt {attempt.name}, " + ("MN and MP at half width" if half else "clean")
    with open(path, "w") as f:
        f.write(bench_params(p, k, what))
    return write_attempt_copy(folder, root)


# ------------------------------------------------------------------------------------------------
# reading a run

def read_values(path: str, wanted: list[tuple[str, str]], netlist: str = NETLIST) -> list[tuple[str, str, float, str]]:
    """(row, where, value, unit) of each wanted (row, where) of signoff's values.csv, in order; a
    missing or garbled value, or one simulated on another netlist, fails."""
    try:
        with open(path, newline="") as f:
            lines = list(csv.reader(f))
    except OSError as e:
        raise OSError(f"{path}: {e.strerror or e}") from None
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise RunError(f"{path}: no header row,where,value,unit,netlist")
    found = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != 5:
            raise RunError(f"{path}, line {number}: {len(line)} fields, not 5")
        row, where, value, unit, kind = line
        if (row, where) in found:
            raise RunError(f"{path}, line {number}: {row} at {where} given twice")
        try:
            found[(row, where)] = (float(value), unit, kind)
        except ValueError:
            raise RunError(f"{path}, line {number}: value {value!r} is no number") from None
    table, missing = [], []
    for row, where in wanted:
        if (row, where) not in found:
            missing.append(f"{row} at {where}")
            continue
        value, unit, kind = found[(row, where)]
        if value != value:
            raise RunError(f"{path}: {row} at {where} is not a number")
        if kind != netlist:
            raise RunError(f"{path}: {row} at {where} was simulated on the {kind}, not the {netlist}")
        table.append((row, where, value, unit))
    if missing:
        raise RunError(f"{path}: no value for {', '.join(missing[:4])}" + (f" and {len(missing) - 4} more" if len(missing) > 4 else ""))
    return table


def worst(values: list[tuple[str, float]], sense: str) -> tuple[float, str]:
    """(value, where) nearest the wrong side: the greatest of a row with a max, the least of one with a min."""
    if sense not in ("max", "min"):
        raise RunError(f"no sense {sense!r}: max or min")
    if not values:
        raise RunError("no values to pick the worst of")
    pick = max if sense == "max" else min
    where, value = pick(values, key=lambda item: item[1])
    return value, where


def meets(value: float, sense: str, limit: float) -> bool:
    return value <= limit if sense == "max" else value >= limit


def samples(count: int = SAMPLES, corner: str = TYPICAL) -> list[str]:
    return [f"{corner} sample {n}" for n in range(1, count + 1)]


# ------------------------------------------------------------------------------------------------
# running

def simulate(cmd: list[str], out: str, root: str = ".") -> float:
    """Run `signoff sim`, keep its printout in OUT/run.log; returns the seconds. A row missed exits 1,
    which a faulted or crossing run may show; any other exit fails."""
    # drop the last run's values first: an exit 1 that wrote none must not read them
    stale = os.path.join(root, out, "spec", "values.csv")
    if os.path.exists(stale):
        os.remove(stale)
    start = time.monotonic()
    try:
        p = subprocess.run(cmd, cwd=root, capture_output=True, text=True)
    except FileNotFoundError:
        raise RunError("signoff is not on PATH") from None
    seconds = time.monotonic() - start
    os.makedirs(os.path.join(root, out), exist_ok=True)
    with open(os.path.join(root, out, "run.log"), "w") as f:
        f.write(p.stdout + p.stderr)
    if p.returncode not in (0, 1):
        raise RunError(f"{' '.join(cmd[:4])} ... exited {p.returncode}: {(p.stdout + p.stderr)[-400:]}")
    return seconds


def crossings_command(corners: list[dict]) -> list[str]:
    return ["signoff", "sim", CROSSINGS_COPY, "ac", "--schematic", "--corner", ",".join(c["name"] for c in corners),
            "--samples", "0", "-j", str(CORES), "--out", CROSSINGS_OUT]


def corners_command(copy: str, out: str) -> list[str]:
    return ["signoff", "sim", copy, "ac", "iip3", "--schematic", "--samples", "0", "-j", str(CORES), "--out", out]


def samples_command(copy: str, out: str) -> list[str]:
    return ["signoff", "sim", copy, "ac", "--schematic", "--corner", TYPICAL, "--samples", str(SAMPLES),
            "-j", str(CORES), "--out", out]


def write_csv(path: str, first: str, head: list[str], table: list[list]) -> None:
    temp = path + ".part"
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(temp, "w", newline="") as f:
        f.write(f"# {first}\n")
        writer = csv.writer(f, lineterminator="\n")
        writer.writerow(head)
        writer.writerows(table)
    os.replace(temp, path)


def _limit(sense: str, limit: float) -> str:
    return f"{'<=' if sense == 'max' else '>='} {limit:g}"


def margin(value: float, sense: str, limit: float) -> float:
    """How far `value` lies inside its limit; negative where it misses."""
    return limit - value if sense == "max" else value - limit


def judged(value: float, sense: str, limit: float) -> list[str]:
    """The limit, margin and state columns of a value."""
    return [_limit(sense, limit), f"{margin(value, sense, limit):.6g}", "met" if meets(value, sense, limit) else "missed"]


def run_crossings(root: str = ".") -> int:
    new, held = write_crossings_copy(root)
    if not new:
        raise RunError(f"{CONFIG} already holds every crossing")
    _, data, limits = read_config(root)
    rows = rows_of(data, limits)
    cmd = crossings_command(new)
    seconds = simulate(cmd, CROSSINGS_OUT, root)
    values = read_values(os.path.join(root, CROSSINGS_OUT, "spec", "values.csv"),
                         [(row, c["name"]) for row in AC_ROWS for c in new])
    table, misses = [], []
    for row, where, value, unit in values:
        sense, limit = rows[row][:2]
        table.append([row, where, f"{value:.6g}", unit, *judged(value, sense, limit)])
        if not meets(value, sense, limit):
            misses.append(f"{row} {value:.4g} {unit} at {where} (limit {_limit(sense, limit)})")
    first = f"{' '.join(cmd)}; commit {commit(root)}; {seconds:.0f} s"
    write_csv(os.path.join(root, CROSSINGS_REPORT), first, ["row", "corner", "value", "unit", "limit", "margin", "state"], table)
    print(f"wrote {CROSSINGS_REPORT}: {len(values)} values at {len(new)} crossings in {seconds:.0f} s")
    print("already in the config, not run again: " + ", ".join(f"{k} (as {v})" if k != v else k for k, v in held.items()))
    print("misses: " + ("; ".join(misses) if misses else "none"))
    return 0


def measure(attempt: Attempt, half: bool, rows: dict, corners: list[str], root: str = ".") -> tuple[dict, float]:
    """row -> (worst value, where, unit) of one attempt, clean or at half width, over every corner
    and over the samples; and the runs' seconds."""
    copy = write_views(attempt, half, root)
    folder = os.path.dirname(copy)
    seconds = 0.0
    found = {}
    out = f"{folder}/corners"
    seconds += simulate(corners_command(copy, out), out, root)
    values = read_values(os.path.join(root, out, "spec", "values.csv"), [(row, c) for row in ROWS for c in corners])
    for row in ROWS:
        mine = [(where, value) for r, where, value, _ in values if r == row]
        value, where = worst(mine, rows[row][0])
        found[row] = (value, where, next(u for r, _, _, u in values if r == row))
    out = f"{folder}/samples"
    seconds += simulate(samples_command(copy, out), out, root)
    values = read_values(os.path.join(root, out, "spec", "values.csv"), [(row, w) for row in MC_ROWS for w in samples()])
    for row in MC_ROWS:
        mine = [(where, value) for r, where, value, _ in values if r == row]
        value, where = worst(mine, rows[row][0])
        found[row] = (value, where, next(u for r, _, _, u in values if r == row))
    return found, seconds


def summarise(attempt: Attempt, result: dict, rows: dict) -> str:
    """One line of an attempt: whether its clean sizing meets every row, and which of CAUGHT the
    half-width fault fails."""
    missed = [row for row, (value, _, _) in result["clean"].items() if not meets(value, *rows[row][:2])]
    words = []
    for row in CAUGHT:
        value, where, unit = result["half"][row]
        caught = not meets(value, *rows[row][:2])
        words.append(f"{row} {'caught' if caught else 'not caught'} ({value:.4g} {unit} at {where})")
    clean = "clean meets every row" if not missed else "clean misses " + ", ".join(missed)
    return f"{attempt.name} ({changes(attempt)}): {clean}; at half width " + ", ".join(words)


def run_attempts(root: str = ".") -> int:
    from ..blocks import sfbcg_lna
    from ..kits import kit as get_kit

    k = get_kit(KIT)
    for attempt in ATTEMPTS:
        for half in (False, True):
            sfbcg_lna.check(sizing(attempt, half, k), k)
    _, data, limits = read_config(root)
    rows = rows_of(data, limits)
    corners = [c["name"] for c in corners_of(data, limits)]
    table, summary, clean_misses = [], [], []
    seconds = 0.0
    for attempt in ATTEMPTS:
        result = {}
        for half in (False, True):
            variant = "half" if half else "clean"
            result[variant], spent = measure(attempt, half, rows, corners, root)
            seconds += spent
            for row in ROWS + MC_ROWS:
                value, where, unit = result[variant][row]
                sense, limit = rows[row][:2]
                table.append([attempt.name, variant, row, f"{value:.6g}", where, unit, *judged(value, sense, limit)])
                if not half and not meets(value, sense, limit):
                    clean_misses.append(f"{attempt.name}: {row} {value:.4g} {unit} at {where}")
        summary.append(summarise(attempt, result, rows))
    first = (f"python -m prism_tile.views.lna_runs --attempts: per attempt and variant "
             f"{' '.join(corners_command('COPY', 'OUT'))} and {' '.join(samples_command('COPY', 'OUT'))}; "
             f"commit {commit(root)}; {seconds:.0f} s")
    write_csv(os.path.join(root, ATTEMPTS_REPORT), first,
              ["attempt", "variant", "row", "worst", "corner", "unit", "limit", "margin", "state"], table)
    print(f"wrote {ATTEMPTS_REPORT} in {seconds:.0f} s")
    for line in summary:
        print(line)
    if clean_misses:
        print("a clean sizing misses: " + "; ".join(clean_misses), file=sys.stderr)
        return 1
    return 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m prism_tile.views.lna_runs",
                                 description="Run the LNA at the passive crossings, or the half-width fault's attempts.")
    which = ap.add_mutually_exclusive_group(required=True)
    which.add_argument("--crossings", action="store_true", help=f"the ac bench at the crossings; writes {CROSSINGS_REPORT}")
    which.add_argument("--attempts", action="store_true", help=f"the three sizings, clean and at half width; writes {ATTEMPTS_REPORT}")
    a = ap.parse_args(argv)
    try:
        return run_crossings() if a.crossings else run_attempts()
    except (RunError, OSError, ValueError) as e:
        print(f"lna_runs: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
