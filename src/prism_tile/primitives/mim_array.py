"""mim_array: unit MIM capacitors in parallel, a shield ring around them tied to VSS.

Ports TOP (TopMetal1, the top plate) BOT (Metal5, the bottom plate) VSS (the shield ring).
The units sit in a rows x cols grid, symmetric about the array's centre, so that the array's
centroid is its centre whatever the count; bottom plates are joined by Metal5 bridges in the
lower part of each gap, top plates by TopMetal1 bridges in the upper part, so the two bridge sets
never overlap.

Unit: cap_cmim 30 x 30 um, 1.355 pF at the typical corner (1.5 fF/um2 x 900 um2 + 0.04 fF/um x
120 um, the kit's model). The LNA's coupling capacitors (six of 10 to 20 pF and two GN-GP bridges
of a few pF, architecture section 6, estimate) then take at most 64 units; the sizing step sets
their counts. The `mim` bench measures a 15-unit array (3 x 5), 20.3 pF nominal.
"""
from dataclasses import dataclass

import hdl21 as h
import klayout.db as db

from .. import Part
from ..draw.pins import pin
from ..draw.route import rect
from . import guard_ring

M5_ENC = 0.6  # um, Metal5 around the MIM as the kit's cmim PCell draws it (MIM.c)
TM1_COLLAR = 0.65  # um, TopMetal1 drawn around each MIM, so that a bridge leaving it keeps 0.6 um from the MIM (MIM.e)
PLATE_GAP = 2.0  # um, between neighbouring units' Metal5 plates (Mn.f 0.6 for wide lines, with room)
BRIDGE = 4.0  # um, width of a bridge between plates (TM1.a 1.64)
SHIELD_GAP = 1.0  # um, Metal5 plates to the shield ring
PORTS = ["TOP", "BOT", "VSS"]


@dataclass
class MimArrayParams:
    rows: int = 3
    cols: int = 5
    unit: float = 30.0  # um, side of one square cap_cmim
    ring: bool = True


def schematic(p: MimArrayParams, kit, name: str) -> h.Module:
    m = h.Module(name=name)
    for port in PORTS:
        setattr(m, port, h.Port())
    m.C = kit.hdl21_mim(p.unit, p.unit, p.rows * p.cols)(p=m.TOP, n=m.BOT)
    return m


def nominal(p: MimArrayParams, kit) -> float:
    """The array's nominal capacitance, F, at the typical corner."""
    return p.rows * p.cols * kit.mim_nominal(p.unit, p.unit)


def build(p: MimArrayParams = MimArrayParams(), kit=None, name: str = "mim_array") -> Part:
    if p.rows < 1 or p.cols < 1:
        raise ValueError(f"mim_array {p.rows} x {p.cols}: at least one unit")
    kit.snap_check("cmim side", p.unit)
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(name)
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
            rect(top, kit, "TopMetal1", db.DBox(x - TM1_COLLAR, y - TM1_COLLAR, x + u + TM1_COLLAR, y + u + TM1_COLLAR))
    # bridges: Metal5 low in each gap, TopMetal1 high in each gap
    lo, hi = 0.1 * u, 0.9 * u - BRIDGE
    for r in range(p.rows):
        for c in range(p.cols):
            x, y = x0 + c * pitch, y0 + r * pitch
            if c + 1 < p.cols:
                rect(top, kit, "Metal5", db.DBox(x + u, y + lo, x + pitch, y + lo + BRIDGE))
                rect(top, kit, "TopMetal1", db.DBox(x + u, y + hi, x + pitch, y + hi + BRIDGE))
            if r + 1 < p.rows:
                rect(top, kit, "Metal5", db.DBox(x + lo, y + u, x + lo + BRIDGE, y + pitch))
                rect(top, kit, "TopMetal1", db.DBox(x + hi, y + u, x + hi + BRIDGE, y + pitch))
    plates = db.DBox(x0 - M5_ENC - 3.0, y0 - M5_ENC, x0 + (p.cols - 1) * pitch + u + M5_ENC, y0 + (p.rows - 1) * pitch + u + M5_ENC)
    # pins: TOP on the first unit's top plate, BOT on its bottom plate's rim outside the top plate
    pin(top, kit, "TopMetal1", db.DBox(x0 + 2, y0 + 2, x0 + 6, y0 + 6), "TOP")
    tab = db.DBox(x0 - M5_ENC - 3.0, y0 + 2, x0 - M5_ENC + 0.1, y0 + 6)  # a Metal5 tab out of the first plate
    rect(top, kit, "Metal5", tab)
    pin(top, kit, "Metal5", tab, "BOT")
    bound = plates
    if p.ring:
        bound = guard_ring.around(top, kit, plates, SHIELD_GAP)
        d = kit.rules.activ_enc_cont - kit.rules.m1_enc_cont
        pin(top, kit, "Metal1", db.DBox(bound.left + 1.0, bound.bottom + d, bound.right - 1.0, bound.bottom + 0.36 - d), "VSS")
    return Part(name=name, module=schematic(p, kit, name), layout=ly, cell=top, ports=list(PORTS))
