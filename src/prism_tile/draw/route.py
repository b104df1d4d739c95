# ------------------------------------------------------------------------------------------------
# draw/route.py
# Wires, cut arrays and via stacks
# ------------------------------------------------------------------------------------------------
import math

import klayout.db as db

METALS = ("m1", "m2", "m3", "m4")
VIAS = {("m1", "m2"): "via1", ("m2", "m3"): "via2", ("m3", "m4"): "via3"}


def rect(cell, kit, layer: str, box: db.DBox):
    """One rectangle on `layer`."""
    cell.shapes(kit.layer(cell.layout(), layer)).insert(box)
    return box


def cut_array(cell, kit, layer: str, box: db.DBox, size: float, space: float, enc: float, enc_y: float = None,
              spread: bool = False):
    """As many square cuts (contacts or vias) as fit in `box` less `enc` on each side (`enc_y` at
    the top and bottom where given), centred; a large array takes the wider array space across its
    columns (Cnt.b1, V1.b1, Vn.b1). With `spread` the cuts spread out to the enclosure on every
    side, so that a short bar's corners are contacted too.

    Raises ValueError when not even one cut fits: a wire too small for its via is a drawing error."""
    r = kit.rules
    g = r.grid
    w, h = box.width() - 2 * enc, box.height() - 2 * (enc if enc_y is None else enc_y)

    def count(length, pitch_space):
        return math.floor((length + pitch_space) / (size + pitch_space) + 1e-9)

    nx, ny = count(w, space), count(h, space)
    most, wide = (4, r.cont_space_array) if layer == "cont" else (3, r.via_space_array)
    space_x = space
    if nx > most and ny > most:
        space_x = max(space, wide)
        nx = count(w, space_x)
    if nx < 1 or ny < 1:
        raise ValueError(f"kit {kit.name}: no {layer} cut fits in {box}")
    space_y = space
    if spread:
        if nx > 1:
            space_x = math.floor((w - nx * size) / (nx - 1) / g + 1e-9) * g
        if ny > 1:
            space_y = math.floor((h - ny * size) / (ny - 1) / g + 1e-9) * g
    span_x = nx * size + (nx - 1) * space_x
    span_y = ny * size + (ny - 1) * space_y
    x0 = round((box.left + (box.width() - span_x) / 2) / g) * g
    y0 = round((box.bottom + (box.height() - span_y) / 2) / g) * g
    li = kit.layer(cell.layout(), layer)
    for i in range(nx):
        for j in range(ny):
            x = x0 + i * (size + space_x)
            y = y0 + j * (size + space_y)
            cell.shapes(li).insert(db.DBox(x, y, x + size, y + size))
    return nx * ny


def via_stack(cell, kit, box: db.DBox, lower: str, upper: str):
    """Metal on every layer from `lower` to `upper` over `box`, with via arrays between them."""
    r = kit.rules
    i0, i1 = METALS.index(lower), METALS.index(upper)
    for m in METALS[i0 : i1 + 1]:
        rect(cell, kit, m, box)
    for a, b in zip(METALS[i0:i1], METALS[i0 + 1 : i1 + 1]):
        via = VIAS[(a, b)]
        if via in kit.vias:
            # the larger of the two metals' enclosures on two opposite sides, all round
            size, space, _, low_end, _, up_end = kit.vias[via]
            cut_array(cell, kit, via, box, size, space, max(low_end, up_end))
            continue
        enc = r.m1_enc_via_end if a == "m1" else r.mn_enc_via_end
        cut_array(cell, kit, via, box, r.via_w, r.via_space, enc)
    return box


def via_side(kit, via: str) -> float:
    """The least square (um) that takes one cut of `via` with its metals' enclosures."""
    r = kit.rules
    if via in kit.vias:
        size, _, _, low_end, _, up_end = kit.vias[via]
        return size + 2 * max(low_end, up_end)
    return r.via_w + 2 * (r.m1_enc_via_end if via == "via1" else r.mn_enc_via_end)


def on_grid(kit, value: float) -> float:
    """`value` (um) on the kit's grid."""
    g = kit.rules.grid
    return round(value / g) * g


def wire(cell, kit, layer: str, pts: list[tuple[float, float]], width: float):
    """A Manhattan path through `pts` on `layer`, drawn as overlapping rectangles of `width`.

    Each point goes to the kit's grid first: a centre derived from an odd number of grid steps
    would put the wire's edges half a step off, and two coordinates that differ by rounding alone
    become one."""
    hw = width / 2
    pts = [(on_grid(kit, x), on_grid(kit, y)) for x, y in pts]
    for (x0, y0), (x1, y1) in zip(pts, pts[1:]):
        if x0 != x1 and y0 != y1:
            raise ValueError(f"wire segments must be horizontal or vertical: ({x0:g}, {y0:g}) to ({x1:g}, {y1:g})")
        rect(cell, kit, layer, db.DBox(min(x0, x1) - hw, min(y0, y1) - hw, max(x0, x1) + hw, max(y0, y1) + hw))
