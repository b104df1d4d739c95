# ------------------------------------------------------------------------------------------------
# draw/pins.py
# Pin labels on metal in the top cell
# ------------------------------------------------------------------------------------------------
import klayout.db as db


def pin(cell, kit, metal: str, box: db.DBox, name: str):
    """Label `box` (already drawn on `metal`) as port `name`."""
    ly = cell.layout()
    cell.shapes(kit.layer(ly, metal + ".pin")).insert(box)
    cell.shapes(kit.layer(ly, metal + ".text")).insert(db.DText(name, db.DTrans(box.center().x, box.center().y)))
