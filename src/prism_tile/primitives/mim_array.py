# ------------------------------------------------------------------------------------------------
# mim_array.py
# Unit MIM capacitors in parallel, shield ring to VSS
# ------------------------------------------------------------------------------------------------
from dataclasses import dataclass

import hdl21 as h
import klayout.db as db

from .. import Part, naming
from ..draw.cells import own_names, tile
from ..draw.pins import pin
from ..draw.route import cut_array, rect
from ..kits import SizeError, finite, require
from . import guard_ring

# SG13G2: the kit's cmim PCell
M5_ENC     = 0.6   # um, Metal5 round the MIM as the cmim PCell draws it (MIM.c)
TM1_COLLAR = 0.65  # um, TopMetal1 round each MIM: a bridge leaving it keeps 0.6 um from the MIM (MIM.e)
PLATE_GAP  = 2.0   # um, between neighbouring Metal5 plates (Mn.f)
BRIDGE_MIN = 1.64  # um, TM1.a
MIM_AREA   = 5625  # um2, MIM.g: largest unit

# both kits
BRIDGE     = 4.0   # um, widest bridge between plates
SHIELD_GAP = 1.0   # um, bottom plates to the shield ring
BOT_TAB    = 3.0   # um, bottom plate tab out of the first plate for the BOT pin
PORTS      = ["TOP", "BOT", "VSS"]


@dataclass
class MimArrayParams:
    rows: int = 3
    cols: int = 5
    unit: float = 30.0  # um, side of one square MIM
    ring: bool = True  # shield ring to VSS


def default(kit=None) -> MimArrayParams:
    """The default size on `kit` (without one, the dataclass's)."""
    return naming.on_kit("mim_array", MimArrayParams(), kit)


def cell_name(p: MimArrayParams, kit=None) -> str:
    return naming.name("mim_array", p, default(kit))


def from_name(name: str, kit=None) -> MimArrayParams:
    return naming.parse(name, "mim_array", default(kit), lambda q: cell_name(q, kit))


def check(p: MimArrayParams, kit) -> None:
    """Refuse an array the kit's rules forbid, naming the parameter and the rule, then one outside
    the signed-off range, naming the bound."""
    finite(kit, "mim_array", p)
    if p.rows < 1 or p.cols < 1:
        raise SizeError(f"mim_array rows = {p.rows}, cols = {p.cols}: at least one unit")
    kit.snap_check("mim_array unit", p.unit)
    if kit.mim:
        _check_own(p, kit)
    else:
        if p.unit * p.unit > MIM_AREA + 1e-9:
            raise SizeError(f"mim_array unit = {p.unit:g} um: a cap_cmim holds at most {MIM_AREA} um2 (MIM.g)")
        if 0.4 * p.unit < BRIDGE_MIN - 1e-9:
            raise SizeError(f"mim_array unit = {p.unit:g} um: its TopMetal1 bridges, 0.4 x unit, need {BRIDGE_MIN} um (TM1.a)")
    kit.within("mim_array", p)


def _check_own(p: MimArrayParams, kit) -> None:
    """The unit against the rules of a MIM the library draws (SKY130's capm)."""
    m = kit.mim
    cap = kit.name_of(m["cap"])
    # the least side: the cap's own width, a cut inside it, the bridges of 0.4 x unit
    least = {
        "capm.1":         m["capm.1"],
        "via3.1, capm.4": m["via3.1"] + 2 * m["capm.4"],
        "m4.1":           m["m4.1"] / 0.4,
    }
    rule = max(least, key=least.get)
    if p.unit < least[rule] - 1e-9:
        raise SizeError(f"mim_array unit = {p.unit:g} um: a {cap} needs {least[rule]:g} um a side ({rule})")
    if p.unit > m["wmax"] + 1e-9:
        raise SizeError(f"mim_array unit = {p.unit:g} um: the kit lays out a cap_mim_m3_1 of at most {m['wmax']:g} um a side "
                        "(wmax, lmax of Magic's device generator)")


def schematic(p: MimArrayParams, kit, name: str) -> h.Module:
    m = h.Module(name=name)
    for port in PORTS:
        setattr(m, port, h.Port())
    m.C = kit.hdl21_mim(p.unit, p.unit, p.rows * p.cols)(p=m.TOP, n=m.BOT)
    return m


def nominal(p: MimArrayParams, kit) -> float:
    """The array's nominal capacitance, F, at the typical corner."""
    return p.rows * p.cols * kit.mim_nominal(p.unit, p.unit)


def build(params: MimArrayParams, kit) -> Part:
    p = params
    require(kit)
    check(p, kit)
    name = cell_name(p, kit)
    ly, top = tile(name)
    plates = _draw_own(top, kit, p) if kit.mim else _draw_cmim(top, kit, p)
    bound = plates
    if p.ring:
        bound = guard_ring.around(top, kit, plates, SHIELD_GAP)
        d = kit.rules.activ_enc_cont - kit.rules.m1_enc_cont
        pin(top, kit, "m1", db.DBox(bound.left + 1.0, bound.bottom + d, bound.right - 1.0, bound.bottom + 0.36 - d), "VSS")
    own_names(ly, top)
    return Part(name=name, module=schematic(p, kit, name), layout=ly, cell=top, ports=list(PORTS))


def _draw_cmim(top, kit, p: MimArrayParams) -> db.DBox:
    """The kit's cmim PCells on Metal5 plates, TopMetal1 over them; returns the plates' box."""
    ly = top.layout()
    lib = kit.pcell_lib()
    unit = ly.create_cell("cmim", lib.name(), {"w": f"{p.unit:g}u", "l": f"{p.unit:g}u"})
    u = p.unit
    pitch = u + 2 * M5_ENC + PLATE_GAP
    x0 = -(p.cols * pitch - PLATE_GAP - 2 * M5_ENC) / 2
    y0 = -(p.rows * pitch - PLATE_GAP - 2 * M5_ENC) / 2
    for r in range(p.rows):
        for c in range(p.cols):
            x, y = x0 + c * pitch, y0 + r * pitch
            top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(x, y)))
            rect(top, kit, "tm1", db.DBox(x - TM1_COLLAR, y - TM1_COLLAR, x + u + TM1_COLLAR, y + u + TM1_COLLAR))
    # bridges: Metal5 low in each gap, TopMetal1 high
    g = kit.rules.grid
    snap = lambda v: round(v / g) * g  # noqa: E731
    bridge = snap(min(BRIDGE, 0.4 * u))
    lo, hi = snap(0.1 * u), snap(0.9 * u) - bridge
    for r in range(p.rows):
        for c in range(p.cols):
            x, y = x0 + c * pitch, y0 + r * pitch
            if c + 1 < p.cols:
                rect(top, kit, "m5", db.DBox(x + u, y + lo, x + pitch, y + lo + bridge))
                rect(top, kit, "tm1", db.DBox(x + u, y + hi, x + pitch, y + hi + bridge))
            if r + 1 < p.rows:
                rect(top, kit, "m5", db.DBox(x + lo, y + u, x + lo + bridge, y + pitch))
                rect(top, kit, "tm1", db.DBox(x + hi, y + u, x + hi + bridge, y + pitch))
    plates = db.DBox(x0 - M5_ENC - BOT_TAB, y0 - M5_ENC, x0 + (p.cols - 1) * pitch + u + M5_ENC, y0 + (p.rows - 1) * pitch + u + M5_ENC)
    # pins: TOP on the first unit's top plate, BOT on a tab out of its bottom plate
    a, b = snap(0.25 * u), snap(0.75 * u)
    pin(top, kit, "tm1", db.DBox(x0 + a, y0 + a, x0 + b, y0 + b), "TOP")
    tab = db.DBox(x0 - M5_ENC - BOT_TAB, y0 + a, x0 - M5_ENC + 0.1, y0 + b)
    rect(top, kit, "m5", tab)
    pin(top, kit, "m5", tab, "BOT")
    return plates


def _unit(ly, kit, u: float) -> db.Cell:
    """One square MIM of side `u` drawn by the library: the cap layer on its bottom plate, a cut
    array on the cap up to the top plate."""
    m = kit.mim
    cell = ly.create_cell("mim_unit")
    e = m["capm.3"]
    inset = m["capm.4"] - m["m4.3"]
    rect(cell, kit, m["cap"], db.DBox(0, 0, u, u))
    rect(cell, kit, m["bottom"], db.DBox(-e, -e, u + e, u + e))
    plate = rect(cell, kit, m["top"], db.DBox(inset, inset, u - inset, u - inset))
    cut_array(cell, kit, m["cut"], plate, m["via3.1"], m["via3.2"], m["m4.3"])
    return cell


def _draw_own(top, kit, p: MimArrayParams) -> db.DBox:
    """Units of the library's own MIM: bottom plates and bridges on the lower metal, top plates
    and bridges on the upper; returns the bottom plates' box."""
    m = kit.mim
    g = kit.rules.grid
    snap = lambda v: round(v / g) * g  # noqa: E731
    u = p.unit
    e = m["capm.3"]
    inset = m["capm.4"] - m["m4.3"]
    # plates apart by capm.2b, and each plate's edge capm.11 from its neighbour's cap
    gap = max(m["capm.2b"], m["capm.11"] - e)
    pitch = u + 2 * e + gap
    x0 = snap(-(p.cols * pitch - gap) / 2 + e)
    y0 = snap(-(p.rows * pitch - gap) / 2 + e)
    unit = _unit(top.layout(), kit, u)
    top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(x0, y0), db.DVector(pitch, 0), db.DVector(0, pitch), p.cols, p.rows))
    # bridges: bottom metal low in each gap, top metal high
    bridge = snap(min(BRIDGE, 0.4 * u))
    # keep the two top bridges at a plate's corner m4.5a apart round it, on units under 4.75 um
    lo, hi = snap(0.1 * u), min(snap(0.9 * u), u - inset - m["m4.5a"]) - bridge
    for r in range(p.rows):
        for c in range(p.cols):
            x, y = x0 + c * pitch, y0 + r * pitch
            if c + 1 < p.cols:
                rect(top, kit, m["bottom"], db.DBox(x + u, y + lo, x + pitch, y + lo + bridge))
                rect(top, kit, m["top"], db.DBox(x + u - inset, y + hi, x + pitch + inset, y + hi + bridge))
            if r + 1 < p.rows:
                rect(top, kit, m["bottom"], db.DBox(x + lo, y + u, x + lo + bridge, y + pitch))
                rect(top, kit, m["top"], db.DBox(x + hi, y + u - inset, x + hi + bridge, y + pitch + inset))
    plates = db.DBox(x0 - e - BOT_TAB, y0 - e, x0 + (p.cols - 1) * pitch + u + e, y0 + (p.rows - 1) * pitch + u + e)
    # pins: TOP on the first unit's top plate, BOT on a tab out of its bottom plate
    a, b = snap(0.25 * u), snap(0.75 * u)
    pin(top, kit, m["top"], rect(top, kit, m["top"], db.DBox(x0 + a, y0 + a, x0 + b, y0 + b)), "TOP")
    tab = rect(top, kit, m["bottom"], db.DBox(x0 - e - BOT_TAB, y0 + a, x0 - e + 0.1, y0 + b))
    pin(top, kit, m["bottom"], tab, "BOT")
    return plates
