# ------------------------------------------------------------------------------------------------
# draw/cells.py
# Child tiles placed in a parent; cell names owned by the tile
# ------------------------------------------------------------------------------------------------
import klayout.db as db


def tile(name: str) -> tuple[db.Layout, db.Cell]:
    """A new layout in um-scale database units, with the tile's top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def adopt(layout: db.Layout, part, kit) -> db.Cell:
    """A copy of `part`'s cell tree in `layout`, without its pin shapes and labels: the parent
    labels its own ports."""
    cell = layout.create_cell(part.name)
    cell.copy_tree(part.cell)
    marks = [name for name in kit.layers if name.endswith((".pin", ".text"))]
    for index in [cell.cell_index(), *cell.called_cells()]:
        for name in marks:
            layer = layout.find_layer(*kit.layers[name])
            if layer is not None:
                layout.cell(index).shapes(layer).clear()
    return cell


def own_names(layout: db.Layout, top: db.Cell) -> None:
    """Rename every cell under `top` to TOP__NAME, so that two tiles read into one layout share
    no cell; PCell variants become static cells of that name."""
    prefix = top.name + "__"
    for index in top.called_cells():
        cell = layout.cell(index)
        if not cell.name.startswith(prefix):
            cell.name = prefix + cell.name.replace("$", "_")
