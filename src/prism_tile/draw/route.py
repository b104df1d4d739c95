# ------------------------------------------------------------------------------------------------
# draw/route.py
# Wires, cut arrays and via stacks
# ------------------------------------------------------------------------------------------------
import math

import klayout.db as db

METALS = ("Metal1", "Metal2", "Metal3", "Metal4")
VIAS = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2", ("Metal3", "Metal4"): "Via3"}


def rect(cell, kit, layer: str, box: db.DBox):
    """One rectangle on `layer`."""
    cell.shapes(kit.layer(cell.layout(), layer)).insert(box)
    return box


def cut_array(cell, kit, layer: str, box: db.DBox, size: float, space: float, enc: float):
    """As many square cuts (contacts or vias) as fit in `box` less `enc` on each side, centred;
    a large array takes the wider array space across its columns (Cnt.b1, V1.b1, Vn.b1).

    Raises ValueError when not even one cut fits: a wire too small for its via is a drawing error."""
    r = kit.rules
    g = r.grid
    w, h = box.width() - 2 * enc, box.height() - 2 * enc

    def count(length, pitch_space):
        return math.floor((length + pitch_space) / (size + pitch_space) + 1e-9)

    nx, ny = count(w, space), count(h, space)
    most, wide = (4, r.cont_space_array) if layer == "Cont" else (3, r.via_space_array)
    space_x = space
    if nx > most and ny > most:
        space_x = max(space, wide)
        nx = count(w, space_x)
    if nx < 1 or ny < 1:
        raise ValueError(f"kit {kit.name}: no {layer} cut fits in {box}")
    span_x = nx * size + (nx - 1) * space_x
    span_y = ny * size + (ny - 1) * space
    x0 = round((box.left + (box.width() - span_x) / 2) / g) * g
    y0 = round((box.bottom + (box.height() - span_y) / 2) / g) * g
    li = kit.layer(cell.layout(), layer)
    for i in range(nx):
        for j in range(ny):
            x = x0 + i * (size + space_x)
            y = y0 + j * (size + space)
            cell.shapes(li).insert(db.DBox(x, y, x + size, y + size))
    return nx * ny


def via_stack(cell, kit, box: db.DBox, lower: str, upper: str):
    """Metal on every layer from `lower` to `upper` over `box`, with via arrays between them."""
    r = kit.rules
    i0, i1 = METALS.index(lower), METALS.index(upper)
    for m in METALS[i0 : i1 + 1]:
        rect(cell, kit, m, box)
    for a, b in zip(METALS[i0:i1], METALS[i0 + 1 : i1 + 1]):
        enc = r.m1_enc_via_end if a == "Metal1" else r.mn_enc_via_end
        cut_array(cell, kit, VIAS[(a, b)], box, r.via_w, r.via_space, enc)
    return box


def wire(cell, kit, layer: str, pts: list[tuple[float, float]], width: float):
    """A Manhattan path through `pts` on `layer`, drawn as overlapping rectangles of `width`."""
    hw = width / 2
    for (x0, y0), (x1, y1) in zip(pts, pts[1:]):
        if x0 != x1 and y0 != y1:
            raise ValueError("wire segments must be horizontal or vertical")
        rect(cell, kit, layer, db.DBox(min(x0, x1) - hw, min(y0, y1) - hw, max(x0, x1) + hw, max(y0, y1) + hw))
