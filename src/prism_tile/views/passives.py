# ------------------------------------------------------------------------------------------------
# views/passives.py
# Primitives' rows at the passive corner crossings
# ------------------------------------------------------------------------------------------------
import argparse
import csv
import dataclasses
import os
import re
import subprocess
import sys
import time
import tomllib

BENCHES = ("xbody", "reuse", "mirror", "mim")
ROWS    = ("xbody_boost", "reuse_boost", "mirror_ratio", "mim_cap", "mim_bottom")
MOS     = ("ss_lv_cold", "ff_lv_hot", "ff_hv_hot", "sf_lv_hot")
FIGURES = (("mirror", "vbg_v", "V"),)  # bench figures beside the rows: the replica's VBG
CORES   = 2
KIT     = "ihp-sg13g2"


@dataclasses.dataclass(frozen=True)
class KitRun:
    """One kit's crossing run: its config, the copy and run folder, the report, the passive keys."""

    config:  str
    copy:    str
    out:     str
    report:  str
    passive: tuple  # each crossing's passive keys, ((part, level), ...)
    what:    str    # the crossings in words


KITS = {
    "ihp-sg13g2": KitRun(
        config  = "signoff/primitives_ihp.toml",
        copy    = "build/primitives_ihp_passives.toml",
        out     = "build/signoff/primitives_ihp_passives",
        report  = "doc/passives_sg13g2.csv",
        passive = ((("res", "bcs"),), (("res", "wcs"),), (("cap", "bcs"),), (("cap", "wcs"),)),
        what    = "res or cap at bcs or wcs",
    ),
    # the kit moves res and cap together: each crossing names both
    "sky130": KitRun(
        config  = "signoff/primitives_sky130.toml",
        copy    = "build/primitives_sky130_passives.toml",
        out     = "build/signoff/primitives_sky130_passives",
        report  = "doc/passives_sky130.csv",
        passive = ((("res", "low"), ("cap", "low")), (("res", "low"), ("cap", "high")),
                   (("res", "high"), ("cap", "low")), (("res", "high"), ("cap", "high"))),
        what    = "res and cap each at low or high",
    ),
}


class PassivesError(RuntimeError):
    """The crossing run could not be made or read."""


def of_kit(name: str) -> KitRun:
    if name not in KITS:
        raise PassivesError(f"kit {name}: the passive crossings are set for {', '.join(KITS)} only")
    return KITS[name]


def count(kit: str = KIT) -> int:
    """The number of crossings on `kit`."""
    return len(MOS) * len(of_kit(kit).passive)


def crossings(limits: dict, kit: str = KIT) -> list[dict]:
    """Each MOS corner of the limits with each of the kit's passive corners: 16 on either kit."""
    table = of_kit(kit)
    if limits.get("kit", kit) != kit:
        raise PassivesError(f"the limits are for kit {limits['kit']}, not {kit}")
    known = {c.get("name"): c for c in limits.get("corner", [])}
    found = []
    for mos in MOS:
        if mos not in known:
            raise PassivesError(f"the limits name no corner {mos}")
        base = known[mos]
        for keys in table.passive:
            name = "_".join([mos, *(f"{part}_{level}" for part, level in keys)])
            found.append({"name": name, "process": base["process"], "vdd": base["vdd"], "temp": base["temp"],
                          **dict(keys)})
    return found


def _include(config_text: str, config: str) -> str:
    try:
        data = tomllib.loads(config_text)
    except tomllib.TOMLDecodeError as e:
        raise PassivesError(f"{config}: {e}") from None
    include = data.get("include")
    if not isinstance(include, str) or not include.endswith(".limits.toml"):
        raise PassivesError(f"{config}: no include of its limits file")
    return include


def write_copy(root: str = ".", config: str = None, copy: str = None, kit: str = KIT) -> list[dict]:
    """Write the kit's config with the crossings added; returns the added corners."""
    table = of_kit(kit)
    config, copy = config or table.config, copy or table.copy
    with open(os.path.join(root, config)) as f:
        text = f.read()

    # the include stays a path from the project's root, where signoff runs
    include = _include(text, config)
    with open(os.path.join(root, include), "rb") as f:
        try:
            limits = tomllib.load(f)
        except tomllib.TOMLDecodeError as e:
            raise PassivesError(f"{include}: {e}") from None
    added = crossings(limits, kit)

    lines = [f"# {copy}: written by prism_tile.views.passives from {config}; do not edit", text.rstrip(), "",
             f"# passive crossings: {table.what} against {', '.join(MOS)}"]
    for corner in added:
        lines += ["", "[[corner]]"]
        for key, value in corner.items():
            lines.append(f"{key} = {value!r}".replace("'", '"'))
    path = os.path.join(root, copy)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    return added


def commit(root: str = ".") -> str:
    """The short commit of `root`, with a note where tracked files outside doc/ differ from it:
    the documents that a run writes change no run."""
    try:
        head = subprocess.run(["git", "-C", root, "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        status = subprocess.run(["git", "-C", root, "status", "--porcelain", "--untracked-files=no", "--", ".", ":!doc"],
                                capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as e:
        raise OSError(f"{root}: git can't name the commit ({e})") from None
    return head.stdout.strip() + (" plus uncommitted changes" if status.stdout.strip() else "")


def command(corners: list[dict], kit: str = KIT) -> list[str]:
    table = of_kit(kit)
    names = ",".join(c["name"] for c in corners)
    return ["signoff", "sim", table.copy, *BENCHES, "--corner", names, "--samples", "0", "-j", str(CORES), "--out", table.out]


def read_values(path: str, corners: list[dict]) -> list[tuple[str, str, float, str]]:
    """(row, corner, value, unit) of every wanted row at every crossing; anything missing fails."""
    try:
        with open(path, newline="") as f:
            lines = list(csv.reader(f))
    except OSError as e:
        raise OSError(f"{path}: {e.strerror or e}") from None
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise PassivesError(f"{path}: no header row,where,value,unit,netlist")
    found = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != 5:
            raise PassivesError(f"{path}, line {number}: {len(line)} fields, not 5")
        row, where, value, unit, netlist = line
        try:
            found[(row, where)] = (float(value), unit, netlist)
        except ValueError:
            raise PassivesError(f"{path}, line {number}: value {value!r} is no number") from None
    table, missing = [], []
    for row in ROWS:
        for corner in corners:
            if (row, corner["name"]) not in found:
                missing.append(f"{row} at {corner['name']}")
                continue
            value, unit, netlist = found[(row, corner["name"])]
            if netlist != "layout":
                raise PassivesError(f"{path}: {row} at {corner['name']} was simulated on the {netlist}, not the layout")
            table.append((row, corner["name"], value, unit))
    if missing:
        raise PassivesError(f"{path}: no value for {', '.join(missing[:4])}" + (f" and {len(missing) - 4} more" if len(missing) > 4 else ""))
    return table


def read_figures(text: str, corners: list[dict]) -> list[tuple[str, str, float, str]]:
    """(BENCH.NAME, corner, value, unit) of each of FIGURES from `signoff sim`'s printed lines,
    `BENCH CORNER: name=value, ...`; a figure missing at a crossing fails."""
    benches = {bench for bench, _, _ in FIGURES}
    printed = {}
    for line in text.splitlines():
        head, colon, rest = line.partition(": ")
        words = head.split()
        if not colon or len(words) != 2 or words[0] not in benches:
            continue
        # a long line ends `name=value and N more`: the rest is not printed
        rest = re.sub(r" and \d+ more$", "", rest)
        for pair in rest.split(", "):
            name, eq, value = pair.partition("=")
            if eq:
                try:
                    printed[(words[0], words[1], name.strip())] = float(value)
                except ValueError:
                    raise PassivesError(f"signoff sim printed {pair!r} for {head}: no number") from None
    table, missing = [], []
    for bench, name, unit in FIGURES:
        for corner in corners:
            key = (bench, corner["name"], name)
            if key in printed:
                table.append((f"{bench}.{name}", corner["name"], printed[key], unit))
            else:
                missing.append(f"{bench}.{name} at {corner['name']}")
    if missing:
        raise PassivesError(f"signoff sim printed no {', '.join(missing[:4])}" + (f" and {len(missing) - 4} more" if len(missing) > 4 else ""))
    return table


def write_report(path: str, table, run: str) -> None:
    temp = path + ".part"
    with open(temp, "w", newline="") as f:
        f.write(f"# {run}\n")
        writer = csv.writer(f, lineterminator="\n")
        writer.writerow(["row", "corner", "value", "unit"])
        for row, corner, value, unit in table:
            writer.writerow([row, corner, f"{value:.6g}", unit])
    os.replace(temp, path)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m prism_tile.views.passives",
                                 description="Run the primitives' rows at the passive crossings and write their report.")
    ap.add_argument("--kit", default=KIT, help=f"the process kit: {' or '.join(KITS)} (default {KIT})")
    ap.add_argument("--out", help="the report (default the kit's, " + ", ".join(t.report for t in KITS.values()) + ")")
    a = ap.parse_args(argv)
    try:
        table = of_kit(a.kit)
        out = a.out or table.report
        corners = write_copy(kit=a.kit)
        cmd = command(corners, a.kit)
        start = time.monotonic()
        try:
            p = subprocess.run(cmd, capture_output=True, text=True)
        except FileNotFoundError:
            raise PassivesError("signoff is not on PATH") from None
        seconds = time.monotonic() - start
        with open(os.path.join(table.out, "passives.log"), "w") as f:
            f.write(p.stdout + p.stderr)
        # signoff sim exits 1 where a row is missed, which the crossings may show
        if p.returncode not in (0, 1):
            raise PassivesError(f"{' '.join(cmd[:3])} ... exited {p.returncode}: {(p.stdout + p.stderr)[-400:]}")
        values = read_values(os.path.join(table.out, "spec", "values.csv"), corners) + read_figures(p.stdout, corners)
        run = f"{' '.join(cmd)}; commit {commit()}; {seconds:.0f} s"
        write_report(out, values, run)
    except (PassivesError, OSError) as e:
        print(f"passives: {e}", file=sys.stderr)
        return 1
    print(f"wrote {out}: {len(values)} values in {seconds:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
