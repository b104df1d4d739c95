"""prism-tile: analog layout primitives drawn on IHP SG13G2 and SKY130.

Each primitive is one generator, `build(params, kit) -> Part`, that returns its schematic
(an Hdl21 module) and its layout (a klayout.db cell).
"""
from dataclasses import dataclass, field

import hdl21 as h
import klayout.db as db


@dataclass
class Part:
    """What a generator returns: schematic, layout and the intent the layout check reads."""

    name: str
    module: h.Module
    layout: db.Layout
    cell: db.Cell
    ports: list[str]
    body_nets: dict[str, str] = field(default_factory=dict)  # device -> body net
    isolated: list[str] = field(default_factory=list)  # devices that need an isolated p-well
    landings: dict = field(default_factory=dict)  # terminal -> DBox (um) where a parent may land a via stack
