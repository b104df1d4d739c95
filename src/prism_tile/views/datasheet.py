# ------------------------------------------------------------------------------------------------
# views/datasheet.py
# The primitives' datasheet from a sign-off run
# ------------------------------------------------------------------------------------------------
import csv
import dataclasses
import json
import math
import os
import re
import subprocess
import tempfile
import tomllib
from typing import Callable

import klayout.db as db

from ..checks.layout_rules import InputError
from ..kits import KitError, kit as get_kit
from . import passives

PRIMITIVES   = ("xbody_pair", "reuse_stack", "cascode_mirror", "mim_array", "guard_ring")
KIT          = "ihp-sg13g2"
PASSIVES_CSV = passives.KITS["ihp-sg13g2"].report
JUNCTION     = "benches/xbody_pair/well_junction.sp"
DIODES       = "ihp-sg13g2/libs.tech/ngspice/models/diodes.lib"
CAP_CORNERS  = "ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib"
CARD         = "dincaparea_mod"  # the p-well junction's capacitance in the kit's dpwdnw
CARD_KEYS    = ("cj", "cjsw", "mj", "mjsw", "vj", "php")
TIMEOUT      = 60  # s, one ngspice run

# SKY130 junction card, its tt multipliers, Magic's rules
JUNCTION_130 = "benches/xbody_pair/well_junction_sky130.sp"
PW2DN        = "sky130_fd_pr__model__parasitic__diode_pw2dn"
PW2DN_MODEL  = f"sky130A/libs.tech/ngspice/parasitics/{PW2DN}.model.spice"
PW2DN_TT     = "sky130A/libs.tech/ngspice/corners/tt/nonfet.spice"
PW2DN_KEYS   = ("cj", "cjsw", "mj", "mjsw", "pb", "php", "tlevc", "cta", "ctp", "tpb", "tphp", "tref")
MAGIC_TECH   = "sky130A/libs.tech/magic/sky130A.tech"

# SKY130 MIM: the model's parameters at each cap corner, and the legacy ones it does not read
MIM_MODEL    = "sky130A/libs.tech/combined/continuous/parameters_cap_{level}.spice"
MIM_LEGACY   = "sky130A/libs.tech/combined/rescap/res_{level}__cap_{level}__lin.spice"
MIM_LEVELS   = {"low": "low", "typical": "nom", "high": "high"}  # corner -> the model file's name

NOMINAL_C = 27    # C, ngspice's nominal temperature, where it takes a card's values unshifted
NUMBER    = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
AGREE     = 0.01  # deck against hand calculation, relative

# the sign-off run's commit line, and the checks that hold every cell
COMMIT_LINE = re.compile(r"[0-9a-fA-F]{7,40}(?: plus uncommitted changes)?")
HELD        = ("drc", "lvs", "pex")

WORDS = {1: "one", 2: "two", 3: "three", 4: "four", 5: "five", 6: "six", 7: "seven", 8: "eight"}

# the devices that must be saturated, as the reuse bench prints them: name in its log, device, and
# whether it sits in the bias cell or in branch A of the stack
SAT_FIGURE  = "reuse.sat_least_mv"
SAT_DEVICES = (("m1", "M1", "bias"), ("m2", "M2", "bias"), ("mc1", "MC1", "bias"), ("mc2", "MC2", "bias"),
               ("mdp", "MDP", "bias"), ("mbp", "Mbp", "stack"), ("mp", "MP", "stack"), ("mn", "MN", "stack"))
SAT_KINDS   = ("vds", "vdsat", "sat", "edge")
SAT_CORNERS = ("tt_lv_cold", "tt", "tt_lv_hot")  # the typical process at -40, 27 and 125 C
SAT_AGREE   = 1e-6  # mV, and relative: printed figures against each other, past their 11 digits

DESCRIPTIONS = {
    "xbody_pair": (
        "Two MOS devices of equal size, M1 and M2, each in a well of its own, with their bodies cross-coupled so "
        "that the body of M1 is tied to the source S2 of M2 and the body of M2 to S1. The nfet flavour puts each "
        "device in an isolated p-well ({isolation}), and the pfet flavour puts each in an n-well of its own. With "
        "`body` = self each body sits on its own source, which gives the uncoupled twin, and a guard ring to VSS "
        "surrounds the pair unless `ring` is off."
    ),
    "reuse_stack": (
        "The differential current-reuse core of the SFBCG LNA, with one branch for A and one for B. In each "
        "branch the pfet source Mbp (gate VBP) feeds the amplifying pfet MP of a body-coupled pfet pair, MP and "
        "the amplifying nfet MN of a body-coupled nfet pair share the branch output OUT, and the foot Mbn, its "
        "gate at VDD so that it works in triode, ties MN's source to VSS. The {resistor} resistor Rf ties each output "
        "to its nfet gate GN, a second {resistor} resistor Rb biases each pfet gate GP from VBG, and a guard ring "
        "surrounds the stack."
    ),
    "cascode_mirror": (
        "The LNA's bias, in which a wide-swing cascoded nfet mirror of ratio 1 to `k` takes the reference "
        "current at IREF and sinks `k` times it from the pfet diode MDP, whose gate gives VBP. MDP's fingers are "
        "those of Mbp in the reuse stack, so that Mbp carries `k` times its own finger count over `ng_dp` times "
        "IREF. The replica MREP on VBP drives its current into the {resistor} resistor RVBG to set VBG, the gate bias "
        "of MP, and the {resistor} resistor RBIAS above the mirror's input sets the cascodes' gate bias. With "
        "`cascodes` off, MC1, MC2 and RBIAS are left out, M1 is a diode on IREF and M2 drives VBP. With `rep_diode` "
        "on, MREP's gate is its own drain, so that VBG sits one VSG of MREP under VDD, and `l_rep` gives MREP a "
        "length of its own, where 0 takes `l_p`."
    ),
    "mim_array": (
        "Unit MIM capacitors ({mim_unit}) in a grid "
        "of `rows` by `cols`, all in parallel. Neighbouring units are joined by bridges on {mim_bottom} for the bottom "
        "plates and on {mim_top} for the top plates, and a p+ guard ring tied to VSS shields the array unless "
        "`ring` is off."
    ),
    "guard_ring": (
        "A closed ring of tap diffusion `width` um wide, {contact} all round, with a clear space of "
        "`inner_w` by `inner_h` um inside it. With `kind` = p it is p+ in the substrate (to VSS), and with "
        "`kind` = n it is n+ in an n-well (to VDD). Every transistor primitive draws one round itself unless its "
        "`ring` parameter is off."
    ),
}

PORTS = {
    "xbody_pair": {
        "D1": "drain of M1",
        "D2": "drain of M2",
        "G1": "gate of M1",
        "G2": "gate of M2",
        "S1": "source of M1, and with body = cross the body of M2",
        "S2": "source of M2, and with body = cross the body of M1",
        "VDD": "{well_tie} of the two isolated p-wells",
        "VSS": "the guard ring and the substrate",
    },
    "reuse_stack": {
        "GN_A": "gate of MN in branch A, the far end of its Rf",
        "GN_B": "gate of MN in branch B, the far end of its Rf",
        "GP_A": "gate of MP in branch A, biased from VBG through its Rb",
        "GP_B": "gate of MP in branch B, biased from VBG through its Rb",
        "SN_A": "source of MN in branch A on the drain of its foot Mbn, and the body of MN in branch B",
        "SN_B": "source of MN in branch B on the drain of its foot Mbn, and the body of MN in branch A",
        "SP_A": "source of MP in branch A on the drain of Mbp, and the body of MP in branch B",
        "SP_B": "source of MP in branch B on the drain of Mbp, and the body of MP in branch A",
        "OUT_A": "output of branch A, the drains of MP and MN",
        "OUT_B": "output of branch B, the drains of MP and MN",
        "VBP": "gate of both Mbp devices",
        "VBG": "DC bias of both pfet gates",
        "VDD": "supply of the Mbp sources, the feet's gates and the isolated p-wells' {nwell} rings",
        "VSS": "ground of the feet's sources, the resistors' substrate and the guard ring",
    },
    "cascode_mirror": {
        "IREF": "reference current input, and the cascodes' gate bias above RBIAS",
        "VBP": "gate and drain of the pfet diode MDP, the gate bias of Mbp",
        "VBG": "the replica's output on RVBG, the DC bias of MP's gate",
        "VDD": "supply",
        "VSS": "ground and the guard ring",
    },
    "mim_array": {
        "TOP": "top plates ({mim_top})",
        "BOT": "bottom plates ({mim_bottom}), which carry the bottom-plate capacitance to the substrate",
        "VSS": "the shield ring",
    },
    "guard_ring": {
        "RING": "the ring's {m1}",
    },
}

# layer roles that the phrases name
ROLES = ("nwell", "dnwell", "li", "m1", "m5", "tm1", "cap", "via3")


@dataclasses.dataclass(frozen=True)
class Sheet:
    """What one kit's datasheet reads and says; phrases take the kit's layer names."""

    title: str
    primitives: tuple          # drawn on the kit
    junction: str              # the junction deck
    card: Callable             # PDK_ROOT -> the junction card
    passives: str = None       # the passive crossings' report
    cap_corners: str = None    # the kit's cap corner library, under PDK_ROOT
    mim_model: str = None      # the MIM model's parameters of each cap corner, under PDK_ROOT
    mim_legacy: str = None     # the kit's legacy MIM parameters of each cap corner, under PDK_ROOT
    magic_tech: str = None     # Magic's rules under PDK_ROOT, where they hold a p-well area term
    isolation: str = ""        # how an nfet's p-well is isolated
    well_tie: str = ""         # what VDD ties
    contact: str = ""          # how a tap ring reaches the first metal
    body_net: str = ""         # what the body net is in the kit's LNA
    extraction: str = ""       # what Magic's extraction keeps of the junction
    well_measure: str = ""     # how the island is measured
    bias: str = ""             # whose bias the junction deck takes
    diode: str = ""            # the deck's device
    card_note: str = ""        # closing sentences of the junction section
    mim_unit: str = ""         # what one MIM unit is
    vdsat: str = ""            # the model's VDSAT, as the reuse bench reads it


SHEETS = {
    "ihp-sg13g2": Sheet(
        title="IHP SG13G2",
        primitives=PRIMITIVES,
        junction=JUNCTION,
        card=lambda pdk: junction_card(os.path.join(pdk, DIODES)),
        passives=PASSIVES_CSV,
        cap_corners=CAP_CORNERS,
        mim_unit="the kit's cap_cmim of `unit` by `unit` um, between {m5} and {tm1}",
        isolation="the kit's isolbox, with {dnwell} under the p-well and an {nwell} ring round it tied to VDD",
        well_tie="the {nwell} rings and {dnwell}",
        contact="contacted to {m1}",
        body_net=", an input node of the LNA,",
        extraction=", and Magic's extraction leaves that junction out.",
        well_measure="as the kit's LVS derives the isolated p-well ({dnwell} inside the hole of the {nwell} ring)",
        bias="the LNA's bias",
        diode="the kit's isolbox diode",
        vdsat="PSP's vdss",
        card_note="The kit's isolbox takes {offset} um off the perimeter of its sidewall term, and the hand "
                  "calculation does the same.",
    ),
    "sky130": Sheet(
        title="SKY130",
        primitives=PRIMITIVES,
        junction=JUNCTION_130,
        card=lambda pdk: pw2dn_card(os.path.join(pdk, PW2DN_MODEL), os.path.join(pdk, PW2DN_TT)),
        passives=passives.KITS["sky130"].report,
        mim_model=MIM_MODEL,
        mim_legacy=MIM_LEGACY,
        magic_tech=MAGIC_TECH,
        mim_unit="the kit's cap_mim_m3_1 of `unit` by `unit` um, drawn by the library as {cap} on {mim_bottom} "
                 "with {via3} cuts up to {mim_top}",
        isolation="the library's own drawing, with {dnwell} under the p-well, a closed {nwell} ring over the "
                  "{dnwell}'s edge and an n-tap ring in that ring tied to VDD",
        well_tie="the n-tap rings, and through them the {nwell} rings and {dnwell},",
        contact="contacted through {li} to {m1}",
        extraction=". Magic's extraction keeps only a fixed area term of that junction, without its sidewall and "
                   "without its fall with reverse bias.",
        well_measure="as the p-well inside the hole of the {nwell} ring over {dnwell}",
        bias="the xbody bench's bias",
        diode="the kit's pw2dn diode",
        vdsat="BSIM4's vdsat",
        card_note="The deck's diode is the kit's p-well to deep n-well card, pw2dn, and not pw2nd, whose cards "
                  "model n+ diffusion in a p-well. The card's cj and cjsw carry factors of 1e-12 and 1e-6, so that "
                  "its area and pj are in um2 and um. Its pb is VJ above, and CJ and CJSW above are the card's values times the tt "
                  "corner's multipliers {area_mult} and {perimeter_mult}. ngspice reads no tref from the card, which "
                  "names {tref} C. It takes the card's values at its nominal {nominal} C and shifts them from there "
                  "by the card's temperature terms, and the hand calculation does the same.",
    ),
}


@dataclasses.dataclass
class Row:
    name: str
    figure: str
    min: float = None
    max: float = None
    unit: str = ""
    samples: int = 0
    statistic: str = "worst"
    stretch: bool = False

    def margin(self, value: float) -> float:
        """Distance to the nearer limit, negative where the value is past it."""
        return min(sign * (value - bar) for sign, bar in ((1, self.min), (-1, self.max)) if bar is not None)

    def worst(self, values: list[tuple[float, str]]) -> tuple[float, str]:
        """A min-only row's least value, a max-only row's greatest, else the one nearest a limit."""
        if self.max is None:
            return min(values, key=lambda v: v[0])
        if self.min is None:
            return max(values, key=lambda v: v[0])
        return min(values, key=lambda v: self.margin(v[0]))

    def limit(self) -> str:
        unit = f" {self.unit}" if self.unit else ""
        if self.min is not None and self.max is not None:
            text = f"from {_num(self.min)} to {_num(self.max)}{unit}"
        elif self.min is not None:
            text = f"at least {_num(self.min)}{unit}"
        else:
            text = f"at most {_num(self.max)}{unit}"
        if self.samples:
            text += f", mean ± 3 sigma of {self.samples} samples" if self.statistic == "3sigma" else f", {self.statistic} of {self.samples} samples"
        return text + (" (stretch)" if self.stretch else "")


def _num(value: float) -> str:
    return f"{value:.4g}"


def _fail(path: str, what: str):
    raise InputError(f"{path}: {what}")


# ------------------------------------------------------------------------------------------------
# inputs

def commit(root: str = ".") -> str:
    """The short commit of `root`, with a note where tracked files differ from it."""
    return passives.commit(root)


def run_folder(config: str, conf: dict, root: str = ".") -> str:
    """build/signoff/NAME, where `signoff run` leaves a config's run: NAME is the config's name, or
    its file's."""
    name = conf.get("name") or os.path.splitext(os.path.basename(config))[0]
    return os.path.normpath(os.path.join(root, "build", "signoff", name))


def read_toml(path: str) -> dict:
    """A signoff config or limits file; a missing or garbled one fails."""
    try:
        with open(path, "rb") as f:
            return tomllib.load(f)
    except OSError as e:
        raise OSError(f"{path}: {e.strerror or e}") from None
    except tomllib.TOMLDecodeError as e:
        _fail(path, f"not TOML ({e})")


def read_limits(path: str) -> tuple[list[Row], dict, str]:
    """The [[spec]] rows, the corners by name and the kit of a limits file."""
    data = read_toml(path)
    rows = read_rows(data, path)
    if not rows:
        _fail(path, "no [[spec]] row")
    corners = {c.get("name"): c for c in data.get("corner", [])}
    return rows, corners, data.get("kit", "")


def read_rows(data: dict, path: str) -> list[Row]:
    """The [[spec]] rows of a limits file or of a config's own."""
    rows = []
    for entry in data.get("spec", []):
        try:
            row = Row(name=entry["name"], figure=entry["figure"], min=entry.get("min"), max=entry.get("max"),
                      unit=entry.get("unit", ""), samples=entry.get("samples", 0), statistic=entry.get("statistic", "worst"),
                      stretch=entry.get("stretch", False))
        except KeyError as e:
            _fail(path, f"a [[spec]] row lacks {e.args[0]}")
        if row.min is None and row.max is None:
            _fail(path, f"row {row.name} has neither min nor max")
        if "." not in row.figure:
            _fail(path, f"row {row.name}: figure {row.figure!r} is not BENCH.NAME")
        rows.append(row)
    return rows


def read_values(path: str) -> dict[str, list[tuple[float, str, str]]]:
    """row -> [(value, where, netlist)] from signoff's spec/values.csv."""
    try:
        with open(path, newline="") as f:
            lines = list(csv.reader(f))
    except OSError as e:
        raise OSError(f"{path}: {e.strerror or e}") from None
    except csv.Error as e:
        _fail(path, f"not CSV ({e})")
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        _fail(path, "the first line is not row,where,value,unit,netlist")
    found = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != 5 or not line[0] or not line[1]:
            _fail(path, f"line {number} is not row,where,value,unit,netlist: {','.join(line)!r}")
        row, where, value, _, netlist = line
        try:
            number_ = float(value)
        except ValueError:
            _fail(path, f"line {number}: value {value!r} is no number")
        if not math.isfinite(number_):
            _fail(path, f"line {number}: value {value!r} is not finite")
        found.setdefault(row, []).append((number_, where, netlist))
    return found


def read_figures(path: str) -> dict:
    try:
        with open(path) as f:
            report = json.load(f)
    except OSError as e:
        raise OSError(f"{path}: {e.strerror or e}") from None
    except json.JSONDecodeError as e:
        _fail(path, f"not JSON ({e})")
    if not isinstance(report, dict) or not isinstance(report.get("figures"), dict):
        _fail(path, "no figures")
    return report


def read_commit(path: str) -> str:
    """The commit that a sign-off run judged, from the line that `prism-tile stamp` writes beside its report."""
    try:
        with open(path, "rb") as f:
            data = f.read()
    except FileNotFoundError:
        _fail(path, "no such file, which `prism-tile stamp` writes after the sign-off run")
    except OSError as e:
        _fail(path, f"can't be read ({e.strerror or e})")
    if not data.strip():
        _fail(path, "empty")
    text = data.decode("ascii", errors="replace")
    line = text[:-1] if text.endswith("\n") else text
    if not COMMIT_LINE.fullmatch(line):
        _fail(path, f"not one line of 7 to 40 hex digits, with or without ' plus uncommitted changes': {text[:80]!r}")
    return line


def read_checks(report: dict, cells: list[str], path: str) -> list[str]:
    """The notes of the run's DRC, once every check that the sheet names holds an item for every cell."""
    checks = report.get("checks")
    if not isinstance(checks, dict):
        _fail(path, "no checks")
    for check in HELD:
        if not isinstance(checks.get(check), dict):
            _fail(path, f"no {check} check")
        items = checks[check].get("items")
        if not isinstance(items, list) or not all(isinstance(i, dict) and isinstance(i.get("name"), str) for i in items):
            _fail(path, f"the {check} check's items are not a list of named items")

        # a failed rule is named CELL/RULE
        named = {item["name"].split("/")[0] for item in items}
        missing = [cell for cell in cells if cell not in named]
        if missing:
            _fail(path, f"the {check} check holds no item for {', '.join(missing)}")
    notes = checks["drc"].get("notes")
    if not isinstance(notes, list) or not all(isinstance(n, str) and n.strip() for n in notes):
        _fail(path, "the drc check's notes are not a list of sentences")
    return [n.strip().rstrip(".") for n in notes]


def read_finished(config: dict, cells: list[str], path: str) -> set[str]:
    """The config's cells that set density = true, which signoff's DRC takes as finished tiles."""
    default = config.get("library", {}).get("density", False)
    if not isinstance(default, bool):
        _fail(path, f"[library] density = {default!r} is not true or false")
    own = {}
    for entry in config.get("cell", []):
        if "density" not in entry:
            continue
        if not isinstance(entry["density"], bool):
            _fail(path, f"[[cell]] {entry.get('name', '?')}: density = {entry['density']!r} is not true or false")
        own[entry.get("name")] = entry["density"]
    return {cell for cell in cells if own.get(cell, default)}


def sources(root: str, config: str, limits: str) -> list[str]:
    """What a sign-off run's report depends on: the library's Python, the benches' decks, the config and its limits."""
    found = []
    for folder, suffix, what in (("src/prism_tile", ".py", "Python source"), ("benches", ".sp", "deck")):
        top = os.path.normpath(os.path.join(root, folder))
        files = sorted(os.path.join(d, n) for d, _, names in os.walk(top) for n in names if n.endswith(suffix))
        if not files:
            _fail(top, f"no {what}")
        found += files
    return found + [config, limits]


def check_fresh(report: str, commit_file: str, sources: list[str]):
    """The report must be no older than any source, and its commit line no older than it."""
    def mtime(path):
        try:
            return os.stat(path).st_mtime_ns
        except OSError as e:
            raise OSError(f"{path}: {e.strerror or e}") from None

    written = mtime(report)
    newest = max(sources, key=mtime)
    if mtime(newest) > written:
        _fail(report, f"older than {newest}, so the run judged other sources: run the sign-off again")
    if mtime(commit_file) < written:
        _fail(commit_file, f"older than {report}, so it names an earlier run")


def read_passives(path: str, kit_name: str = KIT) -> tuple[str, dict[str, list[tuple[float, str]]], dict[str, str]]:
    """The run's comment line, row -> [(value, corner)], and row -> unit from the kit's crossings' report."""
    wanted = passives.count(kit_name)
    try:
        with open(path, newline="") as f:
            text = f.read()
    except OSError as e:
        raise OSError(f"{path}: {e.strerror or e}") from None
    lines = text.splitlines()
    named = re.match(r"# (?P<command>.+); commit (?P<commit>[^;]+); (?P<seconds>\d+) s$", lines[0]) if lines else None
    if not named:
        _fail(path, "the first line is no comment naming the run: '# COMMAND; commit COMMIT; N s'")
    command = re.sub(r"--corner \S+", f"--corner with the {wanted} crossings", named["command"])
    table = list(csv.reader(lines[1:]))
    if not table or table[0] != ["row", "corner", "value", "unit"]:
        _fail(path, "the second line is not row,corner,value,unit")
    found, units = {}, {}
    for number, line in enumerate(table[1:], start=3):
        if len(line) != 4:
            _fail(path, f"line {number} is not row,corner,value,unit")
        row, corner, value, unit = line
        try:
            found.setdefault(row, []).append((float(value), corner))
        except ValueError:
            _fail(path, f"line {number}: value {value!r} is no number")
        units[row] = unit
    for row in passives.ROWS:
        if len({corner for _, corner in found.get(row, [])}) != wanted:
            _fail(path, f"row {row} has {len(found.get(row, []))} corners, not {wanted}")
    return f"{command}, commit {named['commit']}", found, units


# ------------------------------------------------------------------------------------------------
# the isolated p-well's junction

def well_junction(gds: str, kit_name: str = KIT) -> tuple[float, float]:
    """Area (um2) and perimeter (um) of one island's p-well, the deep n-well inside a closed n-well ring's hole."""
    k = get_kit(kit_name)
    if not {"nwell", "dnwell"} <= k.layers.keys():
        raise KitError(f"kit {kit_name}: no {k.name_of('dnwell')}-isolated p-well")
    if not os.path.isfile(gds):
        raise FileNotFoundError(f"{gds}: no such file")
    ly = db.Layout()
    try:
        ly.read(gds)
    except RuntimeError as e:
        _fail(gds, f"can't be read as a layout ({str(e).splitlines()[0]})")
    tops = ly.top_cells()
    if len(tops) != 1:
        _fail(gds, f"{len(tops)} top cells, not one")
    top = tops[0]

    def region(name):
        return db.Region(top.begin_shapes_rec(ly.layer(*k.layers[name]))).merged()

    # iso_pwell = nBuLay & holes of NWell, as SG13G2's LVS derives it
    nwell = region("nwell")
    holes = nwell.holes() - nwell
    islands = [db.Region(p) for p in (region("dnwell") & holes).merged().each()]
    if not islands:
        _fail(gds, f"no isolated p-well ({k.name_of('dnwell')} inside a closed {k.name_of('nwell')} ring)")
    measured = [(r.area() * ly.dbu ** 2, r.perimeter() * ly.dbu) for r in islands]
    area, perimeter = measured[0]
    for a, p in measured[1:]:
        if abs(a - area) > 1e-6 or abs(p - perimeter) > 1e-6:
            _fail(gds, "its isolated p-wells differ: " + ", ".join(f"{a:.4g} um2 / {p:.4g} um" for a, p in measured))
    return round(area, 6), round(perimeter, 6)


def junction_card(path: str) -> dict:
    """The p-well junction's capacitance parameters and perimeter offset from the kit's diodes.lib."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise OSError(f"{path}: {e.strerror or e}") from None
    block = re.search(r"(?ims)^\.subckt\s+dpwdnw\b(.*?)^\.ends\b", text)
    if not block:
        _fail(path, "no subcircuit dpwdnw")
    body = block.group(1)
    card = re.search(rf"(?ims)^\.model\s+{CARD}\s+d\b(.*?)(?=^\s*(?:\.|\*|$)|\Z)", body)
    if not card:
        _fail(path, f"no model {CARD} in dpwdnw")
    values = {}
    for key, value in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)", card.group(1)):
        values[key.lower()] = float(value)
    missing = [key for key in CARD_KEYS if key not in values]
    if missing:
        _fail(path, f"model {CARD} lacks {', '.join(missing)}")

    # the kit's instance takes a fixed length off the perimeter
    use = re.search(rf"(?im)^\s*\w+\s+\w+\s+\w+\s+{CARD}\s+area\s*=\s*mf\*aws\s+pj\s*=\s*mf\*pws\s*-\s*([0-9.]+)\s*$", body)
    if not use:
        _fail(path, f"the instance of {CARD} is not 'area=mf*aws pj=mf*pws-N'")
    values["perimeter_offset"] = float(use.group(1))
    values["name"] = CARD
    return values


def pw2dn_card(model: str, corner: str) -> dict:
    """SKY130's p-well to deep n-well card, its cj and cjsw times the corner's multipliers, per um2 and um."""
    try:
        with open(model) as f:
            text = f.read()
        with open(corner) as f:
            corner_text = f.read()
    except OSError as e:
        raise OSError(f"{e.filename}: {e.strerror or e}") from None
    block = re.search(rf"(?im)^\.model\s+{PW2DN}\s+d\s*\n((?:\s*[+*].*\n?)*)", text)
    if not block:
        _fail(model, f"no model {PW2DN}")
    params = {key.lower(): float(value) for key, value in
              re.findall(r"(?m)(?:^|\s)(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(?=\s|;|$)", corner_text)}
    values = {}
    for line in block.group(1).splitlines():
        line = line.split(";")[0].strip()
        if not line.startswith("+"):
            continue
        for key, value in re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", line):
            values[key.lower()] = value.strip("'")
    missing = [key for key in PW2DN_KEYS if key not in values]
    if missing:
        _fail(model, f"model {PW2DN} lacks {', '.join(missing)}")

    card = {"name": PW2DN, "perimeter_offset": 0.0}
    for key in PW2DN_KEYS:
        product = 1.0
        for factor in values[key].split("*"):
            factor = factor.strip()
            try:
                product *= float(factor)
            except ValueError:
                if factor.lower() not in params:
                    _fail(corner, f"no parameter {factor}, which {key} of {PW2DN} takes")
                product *= params[factor.lower()]
                card["area_mult" if key == "cj" else "perimeter_mult"] = params[factor.lower()]
        card[key] = product
    for key, mult in (("cj", "area_mult"), ("cjsw", "perimeter_mult")):
        if mult not in card:
            _fail(model, f"{key} of {PW2DN} takes no corner multiplier")
    card["vj"] = card.pop("pb")
    return card


def magic_area_cap(path: str) -> float:
    """Magic's fixed p-well to deep n-well capacitance of the default extraction, fF/um2."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise OSError(f"{path}: {e.strerror or e}") from None
    section, variants = None, ""
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if section is None and len(words) == 1:
            section = words[0]
        elif words == ["end"]:
            section = None
        elif section == "extract" and words[0] == "variants":
            variants = " ".join(words[1:])
        elif (section == "extract" and words[:5] == ["defaultoverlap", "pwell", "well", "dnwell", "dwell"]
              and ("*" in variants or "()" in variants.split(","))):
            try:
                return float(words[5]) / 1000  # aF/um2
            except (IndexError, ValueError):
                _fail(path, f"no number in {line.strip()!r}")
    _fail(path, "no p-well to dnwell overlap capacitance in the default extraction")


def hand_cap_ff(card: dict, area_um2: float, perimeter_um: float, reverse_v: float, temp: float = NOMINAL_C) -> float:
    """C = CJ A / (1 + VR/VJ)^MJ + CJSW P / (1 + VR/PHP)^MJSW, in fF, with the card's linear temperature terms."""
    cj, cjsw, vj, php = card["cj"], card["cjsw"], card["vj"], card["php"]
    shift = temp - card.get("tnom", NOMINAL_C)
    if shift:
        # tlevc = 1: linear in temperature; any other form is not done by hand here
        if card.get("tlevc") != 1:
            raise ValueError(f"card {card.get('name', '?')}: no hand calculation at {temp:g} C, off its nominal temperature")
        cj, cjsw = cj * (1 + card["cta"] * shift), cjsw * (1 + card["ctp"] * shift)
        vj, php = vj - card["tpb"] * shift, php - card["tphp"] * shift
    bottom = cj * area_um2 / (1 + reverse_v / vj) ** card["mj"]
    side = cjsw * (perimeter_um - card["perimeter_offset"]) / (1 + reverse_v / php) ** card["mjsw"]
    return (bottom + side) * 1e15


def run_junction(deck: str, area_um2: float, perimeter_um: float, vdd: float, temp: float = 27) -> dict:
    """The junction deck's printed values at one island's area and perimeter."""
    if not os.environ.get("PDK_ROOT"):
        raise OSError(f"{deck}: PDK_ROOT is not set, so the deck finds no models")
    try:
        with open(deck) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise OSError(f"{deck}: {e.strerror or e}") from None
    if not lines:
        _fail(deck, "empty")
    with tempfile.TemporaryDirectory(prefix="prism-tile-junction-") as work:
        with open(os.path.join(work, "well_junction.param"), "w") as f:
            f.write(f".param well_area = {area_um2:.6g}\n.param well_perim = {perimeter_um:.6g}\n")
        with open(os.path.join(work, "run.sp"), "w") as f:
            f.write("\n".join([lines[0], f".temp {temp:g}", f".param vdd={vdd:g}", *lines[1:]]) + "\n")
        try:
            p = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True, timeout=TIMEOUT)
        except FileNotFoundError:
            raise OSError(f"{deck}: ngspice is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise OSError(f"{deck}: ngspice did not finish within {TIMEOUT} s") from None
    out = p.stdout + p.stderr
    errors = [ln for ln in out.splitlines() if re.match(r"\s*(error|fatal)\b", ln, re.I)]
    if p.returncode != 0 or errors:
        _fail(deck, f"ngspice failed (exit {p.returncode}): {'; '.join(errors[:3]) or out[-300:]}")
    values = {m.group(1): float(m.group(2)) for m in re.finditer(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", p.stdout)}
    for key in ("well_body_v", "well_vr", "well_cap_ff"):
        if key not in values:
            _fail(deck, f"printed no {key}")
    return values


# ------------------------------------------------------------------------------------------------
# tables

def _table(head: list[str], rows: list[list[str]]) -> list[str]:
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    return lines + ["| " + " | ".join(r) + " |" for r in rows]


def _corner_of(where: str) -> str:
    return where.split(",")[0].split()[0]


def _typical(corners: dict, path: str) -> str:
    for name, c in corners.items():
        if c.get("process") == "tt" and c.get("temp") == 27 and all(c.get(k, "typ") == "typ" for k in ("res", "cap", "hbt")):
            return name
    _fail(path, "no typical corner (tt at 27 C with typical passives)")


def _bench_cells(root: str, config: dict, cells: list[str], path: str) -> tuple[dict[str, str], dict[str, list[str]]]:
    """bench -> the config's cell that its deck tests, and bench -> the config's cells that bias it."""
    found, biases = {}, {}
    for bench in config.get("bench", []):
        if "deck" not in bench:
            continue
        deck = os.path.normpath(os.path.join(root, bench["deck"]))
        try:
            with open(deck) as f:
                text = f.read()
        except OSError as e:
            raise OSError(f"{deck}: {e.strerror or e}") from None
        instances = {}
        for c in cells:
            for m in re.finditer(rf"(?im)^(x\S*)\s.*\s{re.escape(c)}\s*$", text):
                instances.setdefault(c, []).append(m.group(1).lower())
        named = list(instances)
        if len(named) > 1:
            # a deck of several cells tests the one on Xdut
            named = [c for c in instances if "xdut" in instances[c]]
            if len(named) != 1:
                _fail(deck, f"instantiates {len(instances)} of the config's cells, and not one of them alone as Xdut")
        elif len(named) != 1:
            _fail(deck, f"instantiates {len(named)} of the config's cells, not one")
        found[bench["name"]] = named[0]
        biases[bench["name"]] = [c for c in instances if c != named[0]]
    return found, biases


def _ports(module, params) -> list[str]:
    if hasattr(module, "ports"):
        return module.ports(params.flavour)
    if hasattr(module, "PORTS"):
        return list(module.PORTS)
    return list(module.schematic(module.cell_name(params)).ports)


def _range(values: list) -> str:
    if all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in values):
        low, high = min(values), max(values)
        return _num(low) if low == high else f"{_num(low)} to {_num(high)}"
    return ", ".join(dict.fromkeys(_word(v) for v in values))


def _word(value) -> str:
    if isinstance(value, bool):
        return "true" if value else "false"
    return _num(value) if isinstance(value, float) else str(value)


def _unit(value) -> str:
    # floats are lengths, which every generator takes in um
    return "um" if isinstance(value, float) else "-"


def _values_text(values: list[tuple[float, str, str]], row: Row) -> str:
    unit = f" {row.unit}" if row.unit else ""
    if row.statistic == "3sigma":
        low, high = sorted(v for v, _, _ in values)
        return f"{_num(low)}{unit} and {_num(high)}{unit} (mean - 3 sigma, mean + 3 sigma)"
    return " and ".join(_num(v) + unit for v, _, _ in values)


def _where(chosen: tuple, values: list) -> str:
    """The chosen value's corner, and how many more share its value."""
    more = sum(1 for v in values if v[0] == chosen[0]) - 1
    return chosen[1] + (f" and {more} more with the same value" if more else "")


def _area(value: float) -> str:
    return f"{value:,.2f}"


# ------------------------------------------------------------------------------------------------
# the datasheet

def render(config: str, kit_name: str, root: str = ".") -> str:
    """The Markdown datasheet of the config's primitives from its last sign-off run."""
    from ..cli import UsageError, resolve

    kit = get_kit(kit_name)
    if kit.name not in SHEETS:
        raise KitError(f"kit {kit_name}: the primitives' datasheet is written for {', '.join(SHEETS)} only")
    sheet = SHEETS[kit.name]
    names = {role: kit.name_of(role) for role in ROLES}
    names |= {"mim_bottom": kit.name_of(kit.mim.get("bottom", "m5")), "mim_top": kit.name_of(kit.mim.get("top", "tm1")),
              "resistor": kit.resistor}
    config_path = os.path.normpath(config if os.path.isabs(config) else os.path.join(root, config))
    conf = read_toml(config_path)
    run_dir = run_folder(config, conf, root)
    name = os.path.basename(run_dir)
    cells = conf.get("library", {}).get("cells", [])
    if not cells:
        _fail(config_path, "no [library] cells")
    include = conf.get("include")
    if not isinstance(include, str):
        _fail(config_path, "no include of its limits file")
    limits_path = os.path.normpath(os.path.join(root, include))
    rows, corners, limits_kit = read_limits(limits_path)
    corners |= {c.get("name"): c for c in conf.get("corner", [])}
    if limits_kit != kit_name:
        _fail(limits_path, f"kit {limits_kit!r}, not {kit_name}")
    typical = _typical(corners, limits_path)

    # the config's own rows beside the specification's
    own = read_rows(conf, config_path)
    twice = [row.name for row in own if row.name in {r.name for r in rows}]
    if twice:
        _fail(config_path, f"row {twice[0]} is a row of {limits_path} too")
    rows += own
    saturation = [row for row in rows if row.figure == SAT_FIGURE]
    if len(saturation) != 1:
        _fail(config_path, f"{len(saturation)} rows of figure {SAT_FIGURE}, not one, whose saturation the datasheet states")
    saturation = saturation[0]

    values_path = os.path.join(run_dir, "spec", "values.csv")
    report_path = os.path.join(run_dir, "report.json")
    commit_path = os.path.join(run_dir, "commit")
    values = read_values(values_path)
    report = read_figures(report_path)
    figures = report["figures"]
    run_commit = read_commit(commit_path)
    drc_notes = read_checks(report, cells, report_path)
    check_fresh(report_path, commit_path, sources(root, config_path, limits_path))
    finished = read_finished(conf, cells, config_path)
    passive_run, passive_values, passive_units = None, {}, {}
    if sheet.passives:
        passives_path = os.path.normpath(os.path.join(root, sheet.passives))
        passive_run, passive_values, passive_units = read_passives(passives_path, kit.name)

    # cells by primitive, rows by cell
    by_primitive = {p: [] for p in sheet.primitives}
    for cell in cells:
        try:
            module, params = resolve(cell, [], kit)
        except UsageError as e:
            _fail(config_path, str(e))
        primitive = module.__name__.rpartition(".")[2]
        if primitive not in by_primitive:
            _fail(config_path, f"cell {cell} is a {primitive}, which is not drawn on {sheet.title}")
        by_primitive[primitive].append((cell, module, params))
        if f"{cell}.area_um2" not in figures:
            _fail(report_path, f"no figure {cell}.area_um2")
    bench_cell, bench_bias = _bench_cells(root, conf, cells, config_path)

    # every row of the limits has values or is open in the run, and every value a row
    known = {r.name: r for r in rows}
    open_rows, unmeasured = read_open(report)
    undrawn = [p for p in PRIMITIVES if p not in sheet.primitives]
    missing = []
    for row in rows:
        if row.name in values:
            continue
        bench = row.figure.rpartition(".")[0]
        if row.name not in open_rows and not (row.stretch and row.name in unmeasured):
            _fail(values_path, f"no value of row {row.name}")
        if bench in bench_cell or not undrawn:
            _fail(values_path, f"no value of row {row.name}, whose bench {bench} the config holds")
        missing.append(row)
    for extra in values:
        if extra not in known:
            _fail(values_path, f"row {extra} is no row of {limits_path} or {config_path}")
    for row in rows:
        for _, where, _ in values.get(row.name, []):
            if _corner_of(where) not in corners:
                _fail(values_path, f"row {row.name}: {where!r} names no corner of {limits_path}")
    rows_of = {}
    for row in rows:
        # the saturation row has a section of its own
        if row in missing or row is saturation:
            continue
        bench = row.figure.rpartition(".")[0]
        if bench not in bench_cell:
            _fail(limits_path, f"row {row.name}: the config has no [[bench]] {bench}")
        rows_of.setdefault(bench_cell[bench], []).append(row)

    if "mim_array" in sheet.primitives and "mim_cap" not in known:
        _fail(limits_path, "no row mim_cap, whose spread at the cap corners the datasheet states")

    # junction of one isolated p-well
    n_cells = [c for c, _, p in by_primitive["xbody_pair"] if p.flavour == "n"]
    if not n_cells:
        _fail(config_path, "no nfet xbody_pair cell, whose isolated p-well the datasheet measures")
    layout = conf.get("library", {}).get("layout", "build/gds/{cell}.gds")
    gds = os.path.normpath(os.path.join(root, layout.format(cell=n_cells[0])))
    area, perimeter = well_junction(gds, kit_name)
    deck = os.path.normpath(os.path.join(root, sheet.junction))
    pdk = _pdk_root(deck)
    card = sheet.card(pdk)
    magic = magic_area_cap(os.path.join(pdk, sheet.magic_tech)) if sheet.magic_tech else None
    mim_spread = _mim_spread(sheet, pdk) if "mim_array" in sheet.primitives else None
    tt = corners[typical]
    temp = tt.get("temp", NOMINAL_C)
    junction = run_junction(deck, area, perimeter, tt.get("vdd", kit.vdd), temp)
    hand = hand_cap_ff(card, area, perimeter, junction["well_vr"], temp)
    if abs(junction["well_cap_ff"] / hand - 1) > AGREE:
        _fail(deck, f"its junction capacitance {_num(junction['well_cap_ff'])} fF and the hand calculation's "
                    f"{_num(hand)} fF differ by more than {AGREE:.0%}")

    head = commit(root)
    config_name = os.path.relpath(config_path, root)
    not_run = report.get("not_run") or []
    verdict = f"verdict {report.get('verdict', 'not given')}" + (f", with {', '.join(not_run)} not run" if not_run else "")
    table = [["signoff", f"the sign-off run in build/signoff/{name}, whose spec/values.csv gives the rows, whose "
                         f"report.json gives the cells' areas ({verdict}) and whose commit file gives the commit "
                         "it judged", f"{config_name} at commit {run_commit}"]]
    if passive_run:
        table.append(["passives", f"the passive crossings, {passives.of_kit(kit.name).what} against "
                                  f"{', '.join(passives.MOS)}, read from {sheet.passives}", passive_run.replace("|", "/")])
    table.append(["junction", f"the junction deck at {typical} on {os.path.relpath(gds, root)}",
                  f"{sheet.junction} at commit {head}"])
    runs = {key: f"run {number}" for number, (key, _, _) in enumerate(table, start=1)}
    intro = (f"This datasheet describes the {WORDS[len(sheet.primitives)]} layout primitives of prism-tile on "
             f"{sheet.title} at {_num(kit.vdd)} V, each drawn by one generator that gives its schematic and its layout. "
             "Every figure names the run that made it.")
    if undrawn:
        intro += f" The library's {_join(undrawn)} are not drawn on {sheet.title} yet"
        if missing:
            open_names = [row.name for row in missing if not row.stretch]
            stretch = [row.name for row in missing if row.stretch]
            if open_names:
                intro += (f", so the rows of their benches, {_join(open_names)}, are open in the pending list of "
                          f"{runs['signoff']}")
            if stretch:
                intro += f", and the stretch {'row' if len(stretch) == 1 else 'rows'} {_join(stretch)} {'is' if len(stretch) == 1 else 'are'} not measured"
        intro += "."
    out = [
        f"*Generated by `make datasheet` from the sign-off run {name} ({config_name} at commit {run_commit}); do not edit this file.*",
        "",
        f"# Layout primitives on {sheet.title}",
        "",
        intro,
        "",
        "## 1. Runs",
        "",
        f"The figures come from the {WORDS[len(table)]} runs in this table, each named by its config or deck and its commit.",
        "",
    ]
    out += _table(["run", "what it is", "config or deck, and commit"], [[runs[key], what, where] for key, what, where in table])
    out += _unmet_section(report, runs)

    for number, primitive in enumerate(sheet.primitives, start=2):
        members = by_primitive[primitive]
        if not members:
            _fail(config_path, f"no cell of the primitive {primitive}")
        phrases = {key: getattr(sheet, key).format(**names) for key in ("isolation", "well_tie", "contact", "mim_unit")}
        description = DESCRIPTIONS[primitive].format(**names, **phrases)
        out += ["", f"## {number}. {primitive}", "", f"### {number}.1 Description", "", description, ""]
        out += _ports_section(number, primitive, members, names | phrases)
        out += _parameters_section(number, primitive, members, kit, sheet)
        drc = _drc_text(drc_notes, runs["signoff"], primitive, [c for c, _, _ in members], finished)
        out += _characteristics_section(number, primitive, members, rows_of, values, typical, figures, runs,
                                        passive_values, passive_units, kit.name, drc, bench_bias)
        if primitive == "xbody_pair":
            out += _junction_section(number, n_cells[0], area, perimeter, junction, card, hand, typical, temp, runs,
                                     sheet, names, magic)
        if primitive == "cascode_mirror":
            out += _vbg_section(number, passive_values, runs, sheet, kit.resistor)
        if primitive == "mim_array" and sheet.cap_corners:
            out += _mim_section(number, passive_values, mim_spread, known["mim_cap"], runs)
        elif primitive == "mim_array":
            out += _mim_model_section(number, passive_values, mim_spread, known["mim_cap"], runs, values,
                                      _unit_of(members, bench_cell.get("mim")))

    bench = saturation.figure.rpartition(".")[0]
    if bench not in bench_cell:
        _fail(config_path, f"row {saturation.name}: the config has no [[bench]] {bench}")
    if len(bench_bias[bench]) != 1:
        _fail(config_path, f"row {saturation.name}: the bench {bench} biases {bench_cell[bench]} from "
                           f"{len(bench_bias[bench])} of the config's cells, not one mirror")
    out += saturation_section(len(sheet.primitives) + 2, saturation, values, corners, run_dir, bench, bench_cell[bench],
                              bench_bias[bench][0], sheet, runs, open_rows, values_path, config_path)
    text = "\n".join(out)
    return re.sub(r"\n{3,}", "\n\n", text).rstrip("\n") + "\n"


def _join(words: list[str]) -> str:
    """a, b and c."""
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def _pdk_root(deck: str) -> str:
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise OSError(f"{deck}: PDK_ROOT is not set, so the deck finds no models")
    return pdk


def read_open(report: dict) -> tuple[dict[str, str], set[str]]:
    """Rows open in the run's pending list with their reasons, and stretch rows it did not measure."""
    spec = report.get("checks", {}).get("spec", {})
    open_rows = {item["name"]: item["pending"] for item in spec.get("items", [])
                 if isinstance(item, dict) and item.get("pending") and item.get("name")}
    unmeasured = set()
    for note in spec.get("notes", []):
        m = re.match(r"stretch row (\S+), not measured\b", str(note))
        if m:
            unmeasured.add(m.group(1))
    return open_rows, unmeasured


def _unmet_section(report: dict, runs: dict) -> list[str]:
    """Items that the sign-off run failed and that its pending list does not hold."""
    rows = []
    for check, result in report.get("checks", {}).items():
        if not isinstance(result, dict):
            continue
        failed = [item for item in result.get("items", [])
                  if isinstance(item, dict) and item.get("status") in ("fail", "error") and not item.get("pending")]
        for item in failed:
            rows.append([check, str(item.get("name", "")), str(item.get("text", "")).replace("|", "/")])
        if result.get("status") in ("fail", "error") and not failed:
            rows.append([check, "-", "; ".join(map(str, result.get("notes", []))).replace("|", "/") or result["status"]])
    if not rows:
        return []
    items = "item" if len(rows) == 1 else "items"
    return ["", f"{runs['signoff'].capitalize()} failed {len(rows)} {items} that its pending list does not hold.", ""] + \
        _table(["check", "item", f"what {runs['signoff']} says"], rows)


def _ports_section(number: int, primitive: str, members: list, names: dict) -> list[str]:
    lists = {cell: _ports(module, params) for cell, module, params in members}
    every = list(dict.fromkeys(p for ports in lists.values() for p in ports))
    notes = {port: text.format(**names) for port, text in PORTS[primitive].items()}
    rows = []
    for port in every:
        if port not in notes:
            raise InputError(f"{primitive}: no description of its port {port}")
        having = [params for cell, _, params in members if port in lists[cell]]
        lacking = [params for cell, _, params in members if port not in lists[cell]]
        rows.append([port, notes[port] + _only(having, lacking)])
    out = [f"### {number}.2 Ports", "", f"The generator's port list gives the ports of {primitive} in this order.", ""]
    return out + _table(["port", "what it is"], rows) + [""]


def _only(having: list, lacking: list) -> str:
    """Where only some cells have a port: the parameter value that tells them apart."""
    if not lacking:
        return ""
    # words (flavour, kind) before sizes
    fields = sorted(dataclasses.fields(having[0]), key=lambda f: not isinstance(getattr(having[0], f.name), str))
    for field in fields:
        with_port = {getattr(p, field.name) for p in having}
        if len(with_port) == 1 and not with_port & {getattr(p, field.name) for p in lacking}:
            return f" (only with {field.name} = {_word(with_port.pop())})"
    return f" (in {len(having)} of the {len(having) + len(lacking)} cells)"


def _parameters_section(number: int, primitive: str, members: list, kit, sheet: Sheet) -> list[str]:
    module = members[0][1]
    default = module.from_name(primitive, kit)
    plain = type(default)()
    rows = []
    for field in dataclasses.fields(default):
        seen = [getattr(params, field.name) for _, _, params in members]
        value = getattr(default, field.name)
        rows.append([field.name, _unit(value), _word(value), _range(seen)])
    out = [f"### {number}.3 Parameters", "",
           f"The parameters are those of {type(default).__name__} with its defaults, and the range runs over the config's "
           f"{len(members)} cells of this primitive, which section {number}.4 lists with their areas.", ""]
    out += _table(["name", "unit", "default", "range"], rows)
    changed = [f.name for f in dataclasses.fields(plain) if getattr(plain, f.name) != getattr(default, f.name)]
    if changed:
        taken = _join([f"{n} = {_word(getattr(default, n))}{' um' if _unit(getattr(default, n)) == 'um' else ''}" for n in changed])
        given = _join([f"{_word(getattr(plain, n))}{' um' if _unit(getattr(plain, n)) == 'um' else ''}" for n in changed])
        out += ["", f"On {sheet.title} the defaults take {taken}, where {type(default).__name__} itself has {given}."]
    if primitive == "xbody_pair":
        from ..primitives import xbody_pair

        p_default = xbody_pair.default(xbody_pair.XbodyPairParams(flavour="p"), kit)
        out += ["", f"The pfet flavour's cells take w = {_num(p_default.w)} um as their default width."]
    return out + [""]


def _drc_text(notes: list[str], run: str, primitive: str, cells: list[str], finished: set[str]) -> str:
    """What the run's DRC leaves out, from its report's notes, and which cells it takes as finished tiles."""
    if not notes:
        return f"{run.capitalize()}'s report notes no rule that its DRC leaves out."
    text = f"In {run}'s DRC, as its report notes, {_join(notes)}."
    if not any("density = true" in note for note in notes):
        return text
    marked = [cell for cell in cells if cell in finished]
    if not marked:
        text += (f" The config marks no cell of {primitive} as a finished tile with density = true, so the density "
                 "rules check none of them.")
    elif len(marked) == len(cells):
        text += (f" The config marks every cell of {primitive} as a finished tile with density = true, so the density "
                 "rules check them all.")
    else:
        tiles = "a finished tile" if len(marked) == 1 else "finished tiles"
        text += (f" The config marks {_join(marked)} as {tiles} with density = true, so the density rules check "
                 f"only {'this cell' if len(marked) == 1 else 'these cells'} of {primitive}.")
    return text


def _held_text(number: int, primitive: str, cells_named: list[str], others: int, run: str) -> str:
    """Which cells the run holds to its layout checks without simulating them."""
    checks = "DRC, LVS and extraction"
    if not others:
        held = cells_named[0] if len(cells_named) == 1 else "these"
        return f"The config holds no other cell of {primitive}, and {run} also holds {held} to {checks}."
    if others == 1:
        return (f"The other cell of the range in section {number}.3 is not simulated, and {run} holds it to "
                f"{checks} without a row.")
    return (f"The other {others} cells of the range in section {number}.3 are not simulated, and {run} holds them to "
            f"{checks} without a row.")


def _characteristics_section(number, primitive, members, rows_of, values, typical, figures, runs,
                             passive_values, passive_units, kit_name: str, drc: str, biases: dict) -> list[str]:
    out = [f"### {number}.4 Characteristics", ""]
    measured = [(cell, row) for cell, _, _ in members for row in rows_of.get(cell, [])]
    if measured:
        cells_named = list(dict.fromkeys(cell for cell, _ in measured))
        on_layout = all(n == "layout" for _, row in measured for _, _, n in values[row.name])
        benches = dict.fromkeys((row.figure.rpartition(".")[0], cell) for cell, row in measured)
        biased = "".join(f"The bench {bench} biases {cell} from {_join(biases[bench])}. "
                         for bench, cell in benches if biases.get(bench))
        out += [f"Each of the specification's rows for {primitive} is measured on the one cell that its bench "
                f"instantiates, named in the table, {'on its extracted layout ' if on_layout else ''}at every corner "
                f"of {runs['signoff']}. " + biased
                + _held_text(number, primitive, cells_named, len(members) - len(cells_named), runs["signoff"])
                + f" {drc} The table gives each row with its cell, its value at {typical}, its worst corner and its "
                "margin to the limit, where a negative margin is a row unmet.", ""]
        table = []
        for cell, row in measured:
            found = values[row.name]
            at_tt = [v for v in found if _corner_of(v[1]) == typical]
            if not at_tt:
                raise InputError(f"row {row.name} has no value at {typical}")
            worst, where = row.worst([(v, w) for v, w, _ in found])
            margin = row.margin(worst)
            netlists = sorted({n for _, _, n in found})
            verdict = "unmet" if margin < 0 else "met"
            unit = f" {row.unit}" if row.unit else ""
            worst_text = f"{_num(worst)}{unit} at {_where((worst, where), found)}"
            if row.statistic == "3sigma":
                side = "mean - 3 sigma" if worst == min(v for v, _, _ in found) else "mean + 3 sigma"
                worst_text = f"{_num(worst)}{unit} ({side}) at {where}"
            run = runs["signoff"] + ("" if netlists == ["layout"] else f" ({', '.join(netlists)} netlist)")
            table.append([row.name, cell, row.limit(), _values_text(at_tt, row), worst_text,
                          f"{_num(margin)}{unit} ({verdict})", run])
        out += _table(["row", "cell", "limit", typical, "worst corner", "margin", "run"], table) + [""]

        crossed = [row for _, row in measured if row.name in passive_values]
        if crossed:
            out += [f"At the passive crossings of {runs['passives']} ({passives.of_kit(kit_name).what} against "
                    f"{', '.join(passives.MOS)}, {passives.count(kit_name)} corners in all) the same "
                    "rows of the same cells span these values.", ""]
            table = []
            for row in crossed:
                found = passive_values[row.name]
                unit = f" {passive_units[row.name]}" if passive_units[row.name] else ""
                low, high = min(found, key=lambda v: v[0]), max(found, key=lambda v: v[0])
                outside = sum(row.margin(v) < 0 for v, _ in found)
                table.append([row.name, row.limit(), f"{_num(low[0])}{unit} at {_where(low, found)}",
                              f"{_num(high[0])}{unit} at {_where(high, found)}", f"{outside} of {len(found)}"])
            out += _table(["row", "limit", "least", "greatest", "corners past the limit"], table) + [""]
    else:
        out += [f"No row of the specification measures {primitive}, and {runs['signoff']} holds each of its cells "
                f"to DRC. {drc}", ""]

    has_wiring = [cell for cell, _, _ in members if f"{cell}.wiring_fF" in figures]
    if has_wiring and len(has_wiring) != len(members):
        raise InputError(f"report.json: wiring_fF for {', '.join(has_wiring)} only")
    head = ["cell", "area (um2)"] + (["wiring (fF)"] if has_wiring else [])
    table = [[cell, _area(figures[f"{cell}.area_um2"])] + ([f"{figures[f'{cell}.wiring_fF']:.2f}"] if has_wiring else [])
             for cell, _, _ in members]
    out += [f"The cells' bounding-box areas{' and wiring capacitance' if has_wiring else ''} are those of {runs['signoff']}.", ""]
    return out + _table(head, table) + [""]


def _junction_section(number, cell, area, perimeter, junction, card, hand, typical, temp, runs, sheet, names,
                      magic) -> list[str]:
    body, vr = junction["well_body_v"], junction["well_vr"]
    out = [f"### {number}.5 Layout notes", "",
           f"Each nfet's isolated p-well loads its body net{sheet.body_net} with the junction of the p-well "
           f"to the {names['dnwell']} under it and the {names['nwell']} ring round it{sheet.extraction} "
           f"One island of {cell}, measured on its layout {sheet.well_measure.format(**names)}, and its junction "
           f"capacitance at {sheet.bias} (body at {_num(body)} V, ring at {_num(body + vr)} V, reverse bias {_num(vr)} V, "
           f"{typical}, {_num(temp)} C) are given here, from {runs['junction']} beside the hand calculation.", ""]
    offset = card["perimeter_offset"]
    side = f"(P - {_num(offset)} um)" if offset else "P"
    formula = (f"C = CJ A / (1 + VR/VJ)^MJ + CJSW {side} / (1 + VR/PHP)^MJSW with "
               f"CJ = {_num(card['cj'] * 1e15)} fF/um2, MJ = {_num(card['mj'])}, VJ = {_num(card['vj'])} V, "
               f"CJSW = {_num(card['cjsw'] * 1e15)} fF/um, MJSW = {_num(card['mjsw'])} and PHP = {_num(card['php'])} V "
               f"from the kit's {card['name']} card")
    table = [
        ["p-well area A", f"{_num(area)} um2", f"{runs['junction']}, the layout of {cell}"],
        ["p-well perimeter P", f"{_num(perimeter)} um", f"{runs['junction']}, the layout of {cell}"],
        ["junction capacitance", f"{_num(junction['well_cap_ff'])} fF", f"{runs['junction']}, {sheet.diode}"],
        ["junction capacitance, by hand", f"{_num(hand)} fF", formula],
    ]
    if magic is not None:
        table.append(["junction capacitance in Magic's extraction", f"{_num(magic * area)} fF",
                      f"A times the fixed {_num(magic)} fF/um2 that the kit's Magic rules put between p-well and "
                      f"{names['dnwell']}"])
    out += _table(["figure", "value", "from"], table)
    note = sheet.card_note.format(offset=_num(offset), area_mult=_num(card.get("area_mult", 1)),
                                  perimeter_mult=_num(card.get("perimeter_mult", 1)), tref=_num(card.get("tref", NOMINAL_C)),
                                  nominal=_num(NOMINAL_C))
    return out + ["", note, ""]


def _cap_spread(path: str) -> dict[str, float]:
    """cap_carea of each cap corner over the typical one, from the kit's cornerCAP.lib."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise OSError(f"{path}: {e.strerror or e}") from None
    found = {}
    for corner in ("typ", "bcs", "wcs"):
        m = re.search(rf"(?ims)^\.lib\s+cap_{corner}\s*$.*?^\.param\s+cap_carea\s*=\s*([0-9.eE*+-]+)", text)
        if not m:
            _fail(path, f"no cap_carea in cap_{corner}")
        factors = [float(x) for x in m.group(1).split("*")]
        found[corner] = math.prod(factors)
    return {corner: found[corner] / found["typ"] for corner in ("bcs", "wcs")}


def _vbg_section(number, passive_values, runs, sheet: Sheet, resistor: str) -> list[str]:
    """The replica's VBG over the passive crossings, which no row holds."""
    found = passive_values.get("mirror.vbg_v")
    if not found:
        raise ValueError(f"{sheet.passives}: no mirror.vbg_v at the passive crossings")
    low, high = min(found), max(found)
    return [f"### {number}.5 Layout notes", "",
            f"The replica's VBG, MP's gate bias, is IREF's share in MREP times RVBG, so it follows the {resistor} corners: "
            f"over the {len(found)} crossings of {runs['passives']} it spans {low[0]:.3f} V at {low[1]} to "
            f"{high[0]:.3f} V at {high[1]}. No row holds VBG; the mirror bench prints it beside mirror_ratio.", ""]


def _mim_section(number, passive_values, spread, row, runs) -> list[str]:
    found = {corner: value for value, corner in passive_values[row.name]}
    moves = {}
    for level in ("bcs", "wcs"):
        ratios = []
        for mos in passives.MOS:
            # the res crossings hold cap typical at the same MOS corner
            typical = found[f"{mos}_res_bcs"]
            ratios.append((1 + found[f"{mos}_cap_{level}"] / 100) / (1 + typical / 100) - 1)
        moves[level] = (min(ratios) * 100, max(ratios) * 100)
    kit_text = " and ".join(f"{(spread[level] - 1) * 100:+.0f} % at {level}" for level in ("bcs", "wcs"))

    def span(level):
        low, high = moves[level]
        return f"{low:+.2f} %" if abs(high - low) < 0.005 else f"{low:+.2f} to {high:+.2f} %"

    cap_corners = [c for c in found if "_cap_" in c]
    past = sum(row.margin(found[c]) < 0 for c in cap_corners)
    return [f"### {number}.5 Layout notes", "",
            "The array's capacitance follows the kit's cap_cmim spread at the cap corners. The kit's corner library "
            f"moves cap_cmim's area capacitance by {kit_text} and leaves its perimeter term, and in {runs['passives']} "
            f"the array's capacitance moves by {span('bcs')} at bcs and {span('wcs')} at wcs against the crossing with "
            f"typical cap at the same MOS corner. The row {row.name} ({row.limit()}) is past its limit at {past} of the "
            f"{len(cap_corners)} cap crossings, and that spread is the kit's, not the layout's.", ""]


def mim_parameters(pdk: str, model: str = MIM_MODEL, legacy: str = MIM_LEGACY) -> dict[str, dict[str, float]]:
    """SKY130's cap_mim_m3_1 at each cap corner: the model's area capacitance ca (F/um2) and side
    growth dw (um), and the kit's legacy camimc (F/um2), which the model does not read."""
    found = {}
    for level, file_level in MIM_LEVELS.items():
        path = os.path.join(pdk, model.format(level=file_level))
        old = os.path.join(pdk, legacy.format(level=level))
        try:
            with open(path) as f:
                text = f.read()
            with open(old) as f:
                old_text = f.read()
        except OSError as e:
            raise OSError(f"{e.filename}: {e.strerror or e}") from None
        values = {}
        for key in ("ca", "dw"):
            # every section of the kit's library sets corner_factor = 1
            m = re.search(rf"(?m)^\.param\s+sw_cap_mim_{key}\s*=\s*\{{\s*({NUMBER})\s*\+\s*corner_factor\s*\*\s*({NUMBER})\s*\}}", text)
            if not m:
                _fail(path, f"no sw_cap_mim_{key} of the form {{A+corner_factor*B}}")
            values[key] = float(m.group(1)) + float(m.group(2))
        values["dw"] *= 1e6  # m to um
        m = re.search(rf"(?m)^\+\s*camimc\s*=\s*({NUMBER})", old_text)
        if not m:
            _fail(old, "no camimc")
        values["camimc"] = float(m.group(1))
        found[level] = values
    return found


def _mim_spread(sheet: Sheet, pdk: str) -> dict:
    if sheet.cap_corners:
        return _cap_spread(os.path.join(pdk, sheet.cap_corners))
    return mim_parameters(pdk, sheet.mim_model, sheet.mim_legacy)


def _unit_of(members: list, cell: str) -> float:
    for name, _, params in members:
        if name == cell:
            return params.unit
    raise InputError(f"the mim bench's cell {cell} is no mim_array cell of the config")


def _mim_model_section(number, passive_values, model, row, runs, values, unit) -> list[str]:
    """The array at the cap corners against the kit's model, where res and cap move together."""
    found = {corner: value for value, corner in passive_values[row.name]}
    typical = {_corner_of(where): value for value, where, _ in values[row.name]}
    levels = ("low", "high")
    moves = {}
    for level in levels:
        ratios = []
        for corner, value in found.items():
            if not corner.endswith(f"_cap_{level}"):
                continue
            mos = next((m for m in passives.MOS if corner.startswith(m + "_")), None)
            if mos not in typical:
                raise InputError(f"{row.name} at {corner}: {runs['signoff']} has no value at its MOS corner {mos}")
            ratios.append((1 + value / 100) / (1 + typical[mos] / 100) - 1)
        if not ratios:
            raise InputError(f"{row.name}: no crossing at cap {level}")
        moves[level] = (min(ratios) * 100, max(ratios) * 100)

    def span(level):
        low, high = moves[level]
        return f"{low:+.2f} %" if abs(high - low) < 0.005 else f"{low:+.2f} to {high:+.2f} %"

    def unit_cap(level):
        p = model[level]
        return p["ca"] * (unit + p["dw"]) ** 2

    every = ("low", "typical", "high")
    ca     = _join([_num(model[level]["ca"] * 1e15) for level in every])
    dw     = _join([_num(model[level]["dw"]) for level in every])
    camimc = _join([_num(model[level]["camimc"] * 1e15) for level in every])
    unit_moves = " and ".join(f"{(unit_cap(level) / unit_cap('typical') - 1) * 100:+.2f} % at {level}" for level in levels)
    past = sum(row.margin(v) < 0 for v in found.values())
    return [f"### {number}.5 Layout notes", "",
            "The array's capacitance follows the kit's cap_mim_m3_1 spread at the cap corners. The kit's model of "
            f"cap_mim_m3_1 takes an area capacitance of {ca} fF/um2 at low, typical and high cap, widens each side of a "
            f"unit by {dw} um and has no perimeter term, so that one unit of {_num(unit)} um moves by {unit_moves}. "
            f"In {runs['passives']} the array's capacitance moves by {span('low')} at low and {span('high')} at high "
            f"against {runs['signoff']}'s value at the same MOS corner, where res and cap are typical. The row "
            f"{row.name} ({row.limit()}) is past its limit at {past} of the {len(found)} crossings, all of which move "
            "the cap, and that spread is the kit's, not the layout's.", "",
            f"The model reads neither the kit's legacy camimc ({camimc} fF/um2 at low, typical and high) nor the "
            "legacy perimeter term cpmimc.", ""]


# ------------------------------------------------------------------------------------------------
# the current sources' saturation

def read_saturation(path: str) -> tuple[dict[str, dict[str, float]], float]:
    """One corner's run log of the reuse bench: device -> its vds, vdsat, sat and edge in mV, and the
    least sat that the bench printed."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except FileNotFoundError:
        _fail(path, "no such file")
    except OSError as e:
        _fail(path, f"can't be read ({e.strerror or e})")
    except UnicodeDecodeError:
        _fail(path, "not text")
    wanted = {f"{kind}_{dev}_mv" for kind in SAT_KINDS for dev, _, _ in SAT_DEVICES} | {"sat_least_mv"}
    found = {}
    for number, line in enumerate(lines, start=1):
        name = re.split(r"[\s=]", line.strip(), maxsplit=1)[0]
        if name not in wanted:
            continue
        m = re.fullmatch(rf"\s*(\w+)\s*=\s*({NUMBER})\s*", line)
        if not m:
            _fail(path, f"line {number} is not '{name} = NUMBER': {line.strip()[:80]!r}")
        if name in found:
            _fail(path, f"line {number}: {name} a second time")
        found[name] = float(m.group(2))
        if not math.isfinite(found[name]):
            _fail(path, f"line {number}: {name} is not finite")
    missing = [name for name in sorted(wanted) if name not in found]
    if missing:
        _fail(path, f"no line {_join(missing)}")

    devices = {dev: {kind: found[f"{kind}_{dev}_mv"] for kind in SAT_KINDS} for dev, _, _ in SAT_DEVICES}
    for dev, d in devices.items():
        if not _agree(d["sat"], d["vds"] - d["vdsat"]):
            _fail(path, f"sat_{dev}_mv = {_num(d['sat'])} is not vds_{dev}_mv - vdsat_{dev}_mv = {_num(d['vds'] - d['vdsat'])}")
    least = min(d["sat"] for d in devices.values())
    if not _agree(found["sat_least_mv"], least):
        _fail(path, f"sat_least_mv = {_num(found['sat_least_mv'])} is not the least sat_DEVICE_mv, {_num(least)}")
    return devices, found["sat_least_mv"]


def _agree(a: float, b: float) -> bool:
    return math.isclose(a, b, rel_tol=SAT_AGREE, abs_tol=SAT_AGREE)


def read_saturation_run(run_dir: str, bench: str, row: Row, values: list, corners: dict, values_path: str,
                        corners_path: str) -> dict[str, dict[str, dict[str, float]]]:
    """corner -> device -> figures from the run log of each corner of the row, in the order of values.csv.
    The row must have one value at every corner, and each log's least must be that value."""
    order = {}
    for value, where, _ in values:
        corner = _corner_of(where)
        if corner in order:
            _fail(values_path, f"row {row.name} has two values at {corner}")
        order[corner] = value
    missing = [c for c in corners if c not in order]
    if missing:
        _fail(values_path, f"row {row.name} has no value at {_join(missing)}, a corner of {corners_path}")
    found = {}
    for corner, value in order.items():
        folder = os.path.join(run_dir, "spec", bench, corner)
        if not os.path.isdir(folder):
            _fail(folder, f"no such folder, where the run keeps the bench {bench}'s log at {corner}")
        path = os.path.join(folder, "run.log")
        devices, least = read_saturation(path)
        if not _agree(least, value):
            _fail(path, f"sat_least_mv = {_num(least)}, where {values_path} gives row {row.name} {_num(value)} at {corner}")
        found[corner] = devices
    return found


def saturation_section(number, row, values, corners, run_dir, bench, cell, bias, sheet, runs, open_rows,
                       values_path, config_path) -> list[str]:
    """VDS - VDSAT and the 1 % point of every device that must be saturated, from the run's logs."""
    if row.name not in values:
        _fail(values_path, f"no value of row {row.name}, whose saturation section {number} states")
    if row.min is None or row.max is not None or row.unit != "mV":
        _fail(config_path, f"row {row.name} is not 'min = N' in mV, the VDS - VDSAT that every device must keep")
    found = read_saturation_run(run_dir, bench, row, values[row.name], corners, values_path, config_path)
    for corner in SAT_CORNERS:
        c = corners.get(corner)
        if c is None or corner not in found:
            _fail(config_path, f"no corner {corner}, at which section {number} gives every device's saturation")
        if c.get("process") != "tt" or not all(isinstance(c.get(k), (int, float)) for k in ("vdd", "temp")):
            _fail(config_path, f"corner {corner} is not the typical process with its vdd and temp")

    run = runs["signoff"]
    limit = _num(row.min)
    where = {"bias": bias, "stack": f"{cell}, branch A"}
    names = {dev: name for dev, name, _ in SAT_DEVICES}
    count = len(found)
    out = [f"## {number}. Saturation of the current sources", "",
           f"The bench {bench} biases {cell} from {bias} at the bench's IREF and reads, at each of the {count} "
           f"corners of {run}, every device that must be saturated, which are "
           f"{_join([names[d] for d, _, w in SAT_DEVICES if w == 'bias'])} of {bias} and "
           f"{_join([names[d] for d, _, w in SAT_DEVICES if w == 'stack'])} of branch A of {cell}. The run log of "
           f"each corner, spec/{bench}/CORNER/run.log in the folder of {run}, gives each device's VDS (VSD for a "
           f"pfet) at the operating point, the model's VDSAT ({sheet.vdsat}) read from a one-finger replica at the "
           "device's own terminal voltages, and VDS - VDSAT. The 1 % point of a device is the VDS at which the "
           "replica's drain current has fallen 1 % under its saturated line, the tangent to ID(VDS) at "
           "VDSAT + 250 mV.", ""]

    # the row, from values.csv
    worst, at = row.worst([(v, w) for v, w, _ in values[row.name]])
    corner = _corner_of(at)
    least = min(d["sat"] for d in found[corner].values())
    holders = [names[dev] for dev, d in found[corner].items() if d["sat"] == least]
    past = sum(row.margin(v) < 0 for v, _, _ in values[row.name])
    met = row.margin(worst) >= 0
    text = (f"The project's row {row.name} requires the least VDS - VDSAT of the {WORDS[len(SAT_DEVICES)]} devices to be "
            f"{row.limit()} at every corner. {run.capitalize()} {'meets' if met else 'does not meet'} it. Its least "
            f"value over the {count} corners is that of {_join(holders)} at "
            f"{_where((worst, corner), [(v, _corner_of(w)) for v, w, _ in values[row.name]])}, given in section "
            f"{number}.3, which leaves a margin of {_num(row.margin(worst))} mV")
    text += f", and {past} of the {count} corners fall short of the limit." if past else "."
    if row.name in open_rows:
        text += f" The row stands in the pending list of {run}."
    out += [f"### {number}.1 Requirement", "", text, ""]

    # the typical process at three temperatures
    named = [f"{c} ({_num(corners[c]['temp'])} C, VDD = {_num(corners[c]['vdd'])} V)" for c in SAT_CORNERS]
    out += [f"### {number}.2 At the typical process", "",
            f"The table gives each device's VDSAT, VDS - VDSAT and 1 % point in mV at {_join(named)}, from {run}.", ""]
    head = ["device", "cell"]
    for c in SAT_CORNERS:
        temp = f"{_num(corners[c]['temp'])} C"
        head += [f"VDSAT, {temp}", f"VDS - VDSAT, {temp}", f"1 % point, {temp}"]
    table = []
    for dev, name, part in SAT_DEVICES:
        line = [name, where[part]]
        for c in SAT_CORNERS:
            d = found[c][dev]
            line += [_num(d["vdsat"]), _num(d["sat"]), _num(d["edge"])]
        table.append(line)
    out += _table(head, table) + [""]

    # each device's least over the corners, and where its 1 % point lies far above VDSAT
    out += [f"### {number}.3 Least VDS - VDSAT over the corners", "",
            f"The table gives each device's least VDS - VDSAT over the {count} corners of {run}, the corner where it "
            "falls, and the device's VDSAT and 1 % point at that corner, in mV.", ""]
    table, far = [], []
    for dev, name, part in SAT_DEVICES:
        low = min(((found[c][dev]["sat"], c) for c in found), key=lambda v: v[0])
        d = found[low[1]][dev]
        table.append([name, where[part], _num(low[0]), _where(low, [(found[c][dev]["sat"], c) for c in found]),
                      _num(d["vdsat"]), _num(d["edge"])])
        gap = max(((found[c][dev]["edge"] - found[c][dev]["vdsat"], c) for c in found), key=lambda v: v[0])
        if gap[0] > row.min:
            far.append((name, gap))
    out += _table(["device", "cell", "least VDS - VDSAT", "corner", "VDSAT there", "1 % point there"], table) + [""]
    if not far:
        out += [f"At no corner of {run} does the 1 % point of a device lie more than {limit} mV above its VDSAT, so "
                f"{limit} mV over VDSAT reaches the 1 % point of every device.", ""]
    elif len(far) == 1:
        name, (gap, c) = far[0]
        out += [f"The 1 % point of {name} lies more than {limit} mV above its VDSAT at some corner of {run}, by up "
                f"to {_num(gap)} mV at {c}, so that {limit} mV over VDSAT does not reach the 1 % point of {name}.", ""]
    else:
        gaps = _join([f"{_num(gap)} mV at {c} for {name}" for name, (gap, c) in far])
        out += [f"The 1 % points of {_join([name for name, _ in far])} lie more than {limit} mV above their VDSAT "
                f"at some corner of {run}, by up to {gaps}, so that for these devices {limit} mV over VDSAT does not "
                "reach the 1 % point.", ""]
    return out
