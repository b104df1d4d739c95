# ------------------------------------------------------------------------------------------------
# draw/wells.py
# Isolated p-wells from the kit's isolbox
# ------------------------------------------------------------------------------------------------
import math
from dataclasses import dataclass

import klayout.db as db

from ..kits import KitError


@dataclass
class IsolatedWell:
    inner: db.DBox  # the p-well inside the n-well ring
    ring_m1: db.DBox  # outer extent of the ring's Metal1
    outer: db.DBox  # outer extent of the NWell ring


def isolated_pwell(cell, kit, inner: db.DBox) -> IsolatedWell:
    """Draw an isolated p-well whose inner p-well region covers at least `inner` (um)."""
    r = kit.rules
    ly = cell.layout()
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
    m1 = box.dbbox_per_layer(kit.layer(ly, "Metal1")).moved(inner.left, inner.bottom)
    nw = box.dbbox_per_layer(kit.layer(ly, "NWell")).moved(inner.left, inner.bottom)
    real_inner = nw.enlarged(-ring, -ring)
    return IsolatedWell(inner=real_inner, ring_m1=m1, outer=nw)
