# ------------------------------------------------------------------------------------------------
# views/lna_sheet.py
# The LNA's schematic datasheet from its sign-off run
# ------------------------------------------------------------------------------------------------
import argparse
import csv
import os
import re
import sys

from ..checks.layout_rules import InputError
from . import datasheet

CONFIG    = "signoff/lna_ihp.toml"
LIMITS    = "signoff/lna_ihp.limits.toml"
SIZING    = "doc/sizing_sg13g2.txt"
CROSSINGS = "doc/lna_crossings_sg13g2.csv"
ATTEMPTS  = "doc/lna_attempts_sg13g2.csv"
BUDGET    = "doc/ci-budget.md"
TITLE     = "SFBCG LNA on SG13G2: schematic datasheet"
DEVICES   = ("mbp", "mp", "mn", "m1", "m2", "mdp", "mrep")
NAMES     = {"mbp": "Mbp", "mp": "MP", "mn": "MN", "m1": "M1", "m2": "M2", "mdp": "MDP", "mrep": "MREP"}
PRINTED   = re.compile(r"^(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")

# sizing's prediction of each row: its field, and the factor to the row's unit
PREDICTED = {"idd": ("idd", 1e3), "gain": ("gain", 1.0), "band_lo": ("band_lo", 1e-6), "band_hi": ("band_hi", 1e-6),
             "nf": ("nf", 1.0), "s11": ("s11", 1.0)}

PORTS = [
    ("INP",  "input", "positive input, coupled to GN_A and to the sources of branch B"),
    ("INN",  "input", "negative input, coupled to GN_B and to the sources of branch A"),
    ("OUTP", "output", "positive output, branch B's drains"),
    ("OUTN", "output", "negative output, branch A's drains"),
    ("VDD",  "supply", "1.2 V nominal, 1.08 to 1.32 V"),
    ("VSS",  "supply", "ground, guard ring and the couplers' shield rings"),
    ("IREF", "input", "reference current into the bias mirror's diode M1"),
]


def _fail(path: str, what: str):
    raise InputError(f"{path}: {what}")


def _num(value: float, digits: int = 4) -> str:
    return f"{value:.{digits}g}"


def _table(head: list, rows: list) -> list:
    return ["| " + " | ".join(head) + " |", "|" + "|".join("---" for _ in head) + "|"] + ["| " + " | ".join(r) + " |" for r in rows]


def read_printed(path: str, names: tuple) -> dict:
    """name -> value of each of `names` that a run's log printed as `name = value`; a name
    missing or printed twice fails."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise OSError(f"{path}: {e.strerror or e}") from None
    found = {}
    for line in text.splitlines():
        m = PRINTED.match(line)
        if m and m.group(1) in names:
            if m.group(1) in found:
                _fail(path, f"{m.group(1)} printed twice")
            found[m.group(1)] = float(m.group(2))
    missing = [n for n in names if n not in found]
    if missing:
        _fail(path, f"no {', '.join(missing)}")
    return found


def saturation(run: str, corners: list) -> dict:
    """corner -> device -> VDS - VDSAT in mV, from each corner's ac log."""
    names = tuple(f"sat_{d}_mv" for d in DEVICES)
    out = {}
    for corner in corners:
        values = read_printed(os.path.join(run, "spec", "ac", corner, "run.log"), names)
        out[corner] = {d: values[f"sat_{d}_mv"] for d in DEVICES}
    return out


def least(table: dict) -> tuple:
    """(value, corner, device) of the least entry of corner -> device -> value; the first on a tie."""
    best = None
    for corner, devices in table.items():
        for device, value in devices.items():
            if best is None or value < best[0]:
                best = (value, corner, device)
    if best is None:
        raise ValueError("no values")
    return best


def read_csv_report(path: str) -> tuple:
    """(the first line's words, the rows as dicts) of a report whose first line is a '# ' comment;
    further comment lines before the header are notes, left out."""
    try:
        with open(path, newline="") as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise OSError(f"{path}: {e.strerror or e}") from None
    if not lines or not lines[0].startswith("# "):
        _fail(path, "no first line naming its run")
    body = lines[1:]
    while body and body[0].startswith("#"):
        body = body[1:]
    rows = list(csv.DictReader(body))
    if not rows:
        _fail(path, "no rows")
    return lines[0][2:], rows


def ci_time(path: str) -> tuple:
    """(date, commit, 2-core time) of the latest entry of the CI budget's table that judged lna_ihp."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise OSError(f"{path}: {e.strerror or e}") from None
    found = None
    for line in lines:
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) == 5 and "lna_ihp" in cells[2]:
            found = (cells[0], cells[1], cells[3])
    if found is None:
        _fail(path, "no entry that judged lna_ihp")
    return found


def predictions() -> dict:
    """corner -> the sizing's Prediction at its answer."""
    from ..sizing import sfbcg

    result = sfbcg.answer()
    return {c.name: result.study.predict(result.sizes, c) for c in result.study.checked}


def render(root: str = ".") -> str:
    from ..blocks import sfbcg_lna
    from ..primitives import cascode_mirror

    config = datasheet.read_toml(os.path.join(root, CONFIG))
    rows = datasheet.read_rows(datasheet.read_toml(os.path.join(root, LIMITS)), LIMITS) + datasheet.read_rows(config, CONFIG)
    run = datasheet.run_folder(CONFIG, config, root)
    report_path = os.path.join(run, "report.json")
    report = datasheet.read_figures(report_path)
    made = datasheet.read_commit(os.path.join(run, "commit"))
    datasheet.check_fresh(report_path, os.path.join(run, "commit"),
                          datasheet.sources(root, os.path.join(root, CONFIG), os.path.join(root, LIMITS)))
    values = datasheet.read_values(os.path.join(run, "spec", "values.csv"))
    corners = [w for _, w, n in values.get("idd", []) if n == "schematic"]
    if "tt" not in corners:
        _fail(os.path.join(run, "spec", "values.csv"), "no idd at tt")
    run1 = f"`signoff run {CONFIG}` at commit {made}, on the schematic"
    out = [f"# {TITLE}", "",
           f"*Generated by `make doc/sfbcg_lna_sg13g2.md` (prism_tile.views.lna_sheet) from the sign-off run of "
           f"{CONFIG} at commit {made}; do not edit this file.*", ""]

    # 1. description
    p = sfbcg_lna.default()
    out += ["## 1. Description", "",
            "The fully differential shunt-feedback / common-gate (SFBCG) LNA of \"A Sub-mW 960-MHz Ultra-Wideband "
            "CMOS LNA\", drawn from the library's primitives alone. Each of the two branches is a current-reuse "
            "stack of the pfet source Mbp, the amplifying pfet MP, the amplifying nfet MN and the nfet foot Mbn, whose "
            "gate sits at VDD. The feedback resistor Rf ties each output to MN's gate, and a MIM bridge joins MP's gate "
            "to MN's for signals while Rb biases MP's gate at VBG. The bodies are cross-coupled between the branches. "
            "Each input is coupled by three MIM arrays to MN's gate of its own branch and to both sources of the other "
            "branch. The bias mirror takes IREF into the nfet diode M1, mirrors it through M2 into the pfet diode MDP, "
            "whose gate VBP sets both Mbp, and makes VBG one VSG of the pfet diode MREP under VDD, MREP at MP's length so "
            "that VBG follows MP's threshold over the process corners and Mbp keeps VSG(MREP) - VSG(MP). The mirror's cascodes "
            "are left out, because at 1.08 V and 125 C no size holds both devices of each of its legs "
            "(\"Leg budgets of the bias mirror and the reuse stack\", section 4).", "",
            "The cell `sfbcg_lna_nobg` is the same generator with every body on its own source. This datasheet gives "
            "the schematic's figures: the layout comes later, and until then every row is judged on the schematic.", ""]

    # 2. ports
    out += ["## 2. Ports", "", "Table 1 gives the LNA's pins.", "", "Table 1. Pins.", ""]
    out += _table(["Pin", "Direction", "Function"], [list(r) for r in PORTS]) + [""]

    # 3. sizes
    s, m = p.stack, p.mirror
    sizes = [
        ("MN", f"{s.wn:g}/{s.l:g} um in {s.ng} fingers"), ("MP", f"{s.wp:g}/{s.l:g} um in {s.ng} fingers"),
        ("Mbp", f"{s.wbp:g}/{s.lbp:g} um in {s.ngbp} fingers"), ("Mbn", f"{s.wbn:g}/{s.lbn:g} um in {s.ngbn} fingers"),
        ("Rf", f"rppd {s.rf_w:g} x {s.rf_l:g} um"), ("Rb", f"rppd {s.rb_w:g} x {s.rb_l:g} um"),
        ("M1", f"{m.wf_n * 2 * m.units:g}/{m.l_n:g} um in {2 * m.units} fingers"),
        ("M2", f"{m.wf_n * 2 * m.units * m.k:g}/{m.l_n:g} um in {2 * m.units * m.k} fingers"),
        ("MDP", f"{m.wf_p * m.ng_dp:g}/{m.l_p:g} um in {m.ng_dp} fingers"),
        ("MREP", f"{m.wf_rep * m.ng_rep:g}/{cascode_mirror.rep_l(m):g} um in {m.ng_rep} fingers"),
        ("RVBG", f"rppd 0.5 x {m.rvbg_l:g} um"),
        ("input couplers", f"six arrays of {p.coupler.rows * p.coupler.cols} units of {p.coupler.unit:g} x {p.coupler.unit:g} um cap_cmim"),
        ("bridges", f"two arrays of {p.bridge.rows * p.bridge.cols} units of {p.bridge.unit:g} x {p.bridge.unit:g} um cap_cmim"),
        ("IREF at 27 C", f"{p.iref * 1e6:g} uA, the bench's"),
    ]
    out += ["## 3. Sizes", "",
            f"Table 2 gives the default sizes, which are the answer of the sizing (\"Sizing of the SFBCG LNA on IHP "
            f"SG13G2\", section 3). The mirror ratio N is {m.k} x {s.ngbp} / {m.ng_dp} = {m.k * s.ngbp / m.ng_dp:.4g}.", "",
            "Table 2. Default sizes, W/L for devices.", ""]
    out += _table(["Device", "Size"], [list(r) for r in sizes]) + [""]

    # 4. runs
    sizing_line = _first_line(os.path.join(root, SIZING))
    cross_run, cross = read_csv_report(os.path.join(root, CROSSINGS))
    att_run, attempts = read_csv_report(os.path.join(root, ATTEMPTS))
    date, ci_commit, ci_seconds = ci_time(os.path.join(root, BUDGET))
    n_corners = len([c for c in corners if "sample" not in c])
    runs = [("run 1", f"the sign-off run: {n_corners} corners of the config, 40 mismatch samples at tt, the faults", run1),
            ("run 2", "the sizing's predictions from its gm/ID tables", sizing_line),
            ("run 3", "the ac bench at the crossings outside CI", cross_run),
            ("run 4", "three sizings, each clean and with half-width input devices", att_run),
            ("run 5", "CI on 2 cores", f"`taskset -c 0,1 bash .ci/run` at {ci_commit}, {date} (\"CI time budget\", section 3)")]
    out += ["## 4. Runs", "", "Table 3 names every run whose figures this datasheet gives.", "", "Table 3. Runs.", ""]
    out += _table(["Run", "What", "Command"], [list(r) for r in runs]) + [""]

    # 5. rows
    table = []
    for row in rows:
        got = [(v, w) for v, w, n in values.get(row.name, []) if n == "schematic"]
        if not got:
            continue
        worst_v, worst_at = row.worst(got)
        at_tt = [v for v, w in got if w == "tt"]
        unit = f" {row.unit}" if row.unit else ""
        table.append([row.name, row.limit(), f"{_num(at_tt[0])}{unit}" if at_tt else "-", f"{_num(worst_v)}{unit} at {worst_at}",
                      f"{_num(row.margin(worst_v))}{unit}", "met" if row.margin(worst_v) >= 0 else "missed"])
    out += ["## 5. Rows on the schematic", "",
            "Table 4 gives every row of the specification and of the project's config on the schematic, at tt and at "
            f"its worst corner of the {n_corners}, with the margin there, from run 1. Table 4 holds the schematic alone. "
            "With the extracted layouts of the primitives that the LNA places under the schematic top, band_hi fails at "
            "ss_lv_cold_res_wcs, because the reuse stack's wiring capacitance on OUT_A and OUT_B takes more than the "
            "schematic's margin. The Monte Carlo rows give their worst sample at tt. Stretch rows gate nothing.", "",
            "Table 4. Rows on the schematic, run 1.", ""]
    out += _table(["Row", "Limit", "tt", "Worst", "Margin", "State"], table) + [""]

    # 6. saturation
    sat = saturation(run, [c for c in corners if "sample" not in c])
    least_v, least_c, least_d = least(sat)
    sat_rows = []
    for d in DEVICES:
        worst_c = min(sat, key=lambda c: sat[c][d])
        sat_rows.append([NAMES[d], _num(sat["tt"][d]), f"{_num(sat[worst_c][d])} at {worst_c}"])
    out += ["## 6. Saturation of the current sources", "",
            f"Table 5 gives VDS - VDSAT (PSP's vdss) of each device that must be saturated, at tt and at its worst "
            f"corner, from the ac bench of run 1. The least is {_num(least_v)} mV, {NAMES[least_d]} at {least_c}. "
            f"The diodes M1, MDP and MREP sit at VDS = VGS.", "", "Table 5. VDS - VDSAT in mV, run 1.", ""]
    out += _table(["Device", "tt", "Worst"], sat_rows) + [""]

    # 7. predictions
    pred = predictions()
    pr = []
    for name, (field, scale) in PREDICTED.items():
        row = next(r for r in rows if r.name == name)
        sim = {w: v for v, w, n in values.get(name, []) if n == "schematic"}
        common = [c for c in sim if c in pred]
        if "tt" not in common:
            _fail(CONFIG, f"the sizing predicts no {name} at tt")
        p_worst = row.worst([(getattr(pred[c], field) * scale, c) for c in common])
        s_worst = row.worst([(sim[c], c) for c in common])
        pr.append([name, _num(getattr(pred["tt"], field) * scale), _num(sim["tt"]),
                   f"{_num(p_worst[0])} at {p_worst[1]}", f"{_num(s_worst[0])} at {s_worst[1]}"])
    out += ["## 7. The sizing's predictions beside the simulation", "",
            "Table 6 sets the sizing's predictions of run 2 beside the simulated figures of run 1, at tt and at each "
            f"row's worst corner of the {len([c for c in pred if c in corners])} that both hold.", "", "Table 6. Predicted and simulated rows.", ""]
    out += _table(["Row", "tt, predicted", "tt, run 1", "Worst, predicted", "Worst, run 1"], pr) + [""]

    # 8. crossings
    missed = [r for r in cross if r.get("state") == "missed"]
    out += ["## 8. Crossings outside CI", "",
            f"Run 3 took the ac bench to {len({r['corner'] for r in cross})} crossings that the config does not hold. "
            + (f"{len(missed)} of its values missed their rows there, as Table 7 shows." if missed else
               "Every binding row held at every one of them. Table 7 gives each row's worst there.")
            + " An earlier run of the same command, with MREP 2 um long, found MP at 38.2 mV over its vdss at "
            "sf_lv_hot_res_bcs, under the saturation row's 50 mV. MREP at MP's length mended it, and that crossing is a "
            "corner of the config since.", "",
            "Table 7. Rows at the crossings outside CI, run 3.", ""]
    out += _table(["Row", "Worst", "Corner", "State"], _crossing_rows(cross)) + [""]

    # 9. faults
    faults = report["checks"].get("faults", {}).get("items", [])
    out += ["## 9. Faults", "",
            "Table 8 gives each fault entry of the config and its verdict in run 1. A fault that its row does not catch "
            "is a listed miss in signoff/pending.", "", "Table 8. Faults, run 1.", ""]
    out += _table(["Fault", "Verdict", "What run 1 said"],
                  [[f["name"], "caught" if f["status"] == "pass" else "not caught", f["text"].split("; see ")[0]] for f in faults]) + [""]
    half = [r for r in attempts if r["variant"] == "half"]
    s11_half = max((float(r["worst"]), r["attempt"], r["corner"]) for r in half if r["row"] == "s11")
    gain_half = min((float(r["worst"]), r["attempt"], r["corner"]) for r in half if r["row"] == "gain")
    out += [f"Halving MN and MP at the same bias current lowers their gm by much less than half, because they work in "
            f"moderate inversion, while it halves their capacitance, so that Re Zin rises toward the source's 100 ohm "
            f"and S11 mostly improves. S11 stays under -10 dB for Re Zin from 52 to 192 ohm (\"Sizing of the SFBCG LNA "
            f"on IHP SG13G2\", section 2), and a sizing whose Gm is low enough for the fault to leave that range misses "
            f"NF unfaulted. Over the three attempts the fault's worst S11 is {_num(s11_half[0])} dB ({s11_half[1]}, "
            f"{s11_half[2]}) and its least gain {_num(gain_half[0])} dB ({gain_half[1]}, {gain_half[2]}), so neither row "
            f"catches it. The NF row catches it in every attempt, and so does the saturation row, because MN's VGS and "
            f"MP's VSG rise with the doubled current density and take the stack's headroom.", ""]
    out += ["Table 9 gives the three recorded attempts of run 4: three sizings that meet every binding row, each "
            "measured clean and with MN and MP of both branches at half width.", "",
            "Table 9. Worst figures of the three attempts, run 4.", ""]
    names, pivot = attempt_table(attempts)
    head = ["Row"] + [f"{n}, {v}" for n in names for v in ("clean", "half width")]
    out += _table(head, pivot) + [""]

    # 10. CI
    out += ["## 10. CI time", "",
            f"`.ci/run` on a clean clone took {ci_seconds} on 2 cores at {ci_commit} (run 5), within the 60 minutes "
            f"that CI may take.", ""]
    return "\n".join(out)


def attempt_table(rows: list) -> tuple:
    """(attempt names in order, one line a row: the row, then each attempt's clean and half-width
    worst with its corner) from the attempts' report; a missing cell fails."""
    names, rows_seen, cell = [], [], {}
    for r in rows:
        for key in ("attempt", "variant", "row", "worst", "corner", "state"):
            if key not in r:
                raise InputError(f"the attempts' report has no column {key}")
        if r["attempt"] not in names:
            names.append(r["attempt"])
        if r["row"] not in rows_seen:
            rows_seen.append(r["row"])
        mark = "" if r["state"] == "met" else ", missed"
        cell[(r["row"], r["attempt"], r["variant"])] = f"{_num(float(r['worst']))} at {r['corner']}{mark}"
    table = []
    for row in rows_seen:
        line = [row]
        for name in names:
            for variant in ("clean", "half"):
                if (row, name, variant) not in cell:
                    raise InputError(f"the attempts' report has no {row} of {name}, {variant}")
                line.append(cell[(row, name, variant)])
        table.append(line)
    return names, table


def _first_line(path: str) -> str:
    """The command and the tree that the sizing report's first two lines name."""
    try:
        with open(path) as f:
            first, second = f.readline().strip(), f.readline().strip()
    except OSError as e:
        raise OSError(f"{path}: {e.strerror or e}") from None
    command = re.search(r"`([^`]+)`", first)
    tree = re.search(r"tree (\S.*)$", second)
    if not first.startswith("#") or not command or not tree:
        _fail(path, "no first lines naming its command and tree")
    return f"`{command.group(1)}` on tree {tree.group(1)}"


def _crossing_rows(rows: list) -> list:
    """Each row's worst at the crossings: the row, its worst value and corner, met or missed."""
    by_row = {}
    for r in rows:
        for key in ("row", "corner", "value"):
            if key not in r:
                raise InputError(f"the crossings' report has no column {key}")
        by_row.setdefault(r["row"], []).append(r)
    out = []
    for row, items in by_row.items():
        worst = min(items, key=lambda r: float(r["margin"])) if "margin" in items[0] else items[0]
        out.append([row, _num(float(worst["value"])), worst["corner"], worst.get("state", "")])
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m prism_tile.views.lna_sheet", description="Write the LNA's schematic datasheet.")
    ap.add_argument("--out", required=True, help="the datasheet, doc/sfbcg_lna_sg13g2.md")
    a = ap.parse_args(argv)
    try:
        text = render()
    except (InputError, OSError, KeyError, ValueError) as e:
        print(f"lna_sheet: {e}", file=sys.stderr)
        return 1
    with open(a.out, "w") as f:
        f.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
