# ------------------------------------------------------------------------------------------------
# draw/wells.py
# Isolated p-wells from the kit's isolbox
# ------------------------------------------------------------------------------------------------
import math
from dataclasses import dataclass

import klayout.db as db

from ..kits import KitError
from .route import rect
from .taps import tap_ring


@dataclass
class IsolatedWell:
    inner: db.DBox  # the p-well inside the n-well ring
    ring_m1: db.DBox  # outer extent of the ring's Metal1
    outer: db.DBox  # outer extent of the NWell ring


def isolated_pwell(cell, kit, inner: db.DBox) -> IsolatedWell:
    """Draw an isolated p-well whose inner p-well region covers at least `inner` (um)."""
    r = kit.rules
    ly = cell.layout()
    if kit.pcell_lib is None:
        return _drawn(cell, kit, inner)
    lib = kit.pcell_lib()
    if lib.layout().pcell_declaration("isolbox") is None:
        raise KitError(f"kit {kit.name}: the PCell library has no isolbox")
    ring = r.well_ring_w
    g = 2 * kit.rules.grid  # the PCell halves some sizes: keep them on grid
    lx = math.ceil((inner.width() + 2 * ring) / g - 1e-9) * g
    wy = math.ceil((inner.height() + 2 * ring) / g - 1e-9) * g
    box = ly.create_cell(
        "isolbox", lib.name(), {"l": f"{lx:.3f}u", "w": f"{wy:.3f}u", "cont_ring": "O", "wellwidth": f"{ring:g}u"}
    )
    # the PCell's origin is the inner corner of its ring
    cell.insert(db.DCellInstArray(box.cell_index(), db.DTrans(inner.left, inner.bottom)))
    m1 = box.dbbox_per_layer(kit.layer(ly, "m1")).moved(inner.left, inner.bottom)
    nw = box.dbbox_per_layer(kit.layer(ly, "nwell")).moved(inner.left, inner.bottom)
    real_inner = nw.enlarged(-ring, -ring)
    return IsolatedWell(inner=real_inner, ring_m1=m1, outer=nw)


NTAP_W = 0.41  # um, the n-tap ring in the middle of the n-well ring


def _drawn(cell, kit, inner: db.DBox) -> IsolatedWell:
    """dnwell under the p-well, a closed n-well ring over its edge and an n-tap ring in that."""
    r = kit.rules
    g = r.grid
    inner = db.DBox(*(round(v / g) * g for v in (inner.left, inner.bottom, inner.right, inner.top)))
    deep = inner.enlarged(r.nwell_in_dnwell, r.nwell_in_dnwell)
    outer = deep.enlarged(r.nwell_out_dnwell, r.nwell_out_dnwell)
    if min(deep.width(), deep.height()) < r.dnwell_w - 1e-9:
        deep = deep.enlarged(max(0.0, (r.dnwell_w - deep.width()) / 2), max(0.0, (r.dnwell_w - deep.height()) / 2))
    rect(cell, kit, "dnwell", deep)
    dbu = cell.layout().dbu
    ring = db.Region(outer.to_itype(dbu)) - db.Region(inner.to_itype(dbu))
    cell.shapes(kit.layer(cell.layout(), "nwell")).insert(ring)
    inset = round((r.well_ring_w - NTAP_W) / 2 / g) * g
    taps = outer.enlarged(-inset, -inset)
    tap_ring(cell, kit, taps, NTAP_W, "n")
    d = r.activ_enc_cont - r.m1_enc_cont
    return IsolatedWell(inner=inner, ring_m1=taps.enlarged(-d, -d), outer=outer)
