# ------------------------------------------------------------------------------------------------
# __init__.py
# Part: what a generator returns
# ------------------------------------------------------------------------------------------------
from __future__ import annotations

from dataclasses import dataclass, field
from typing import TYPE_CHECKING

# Hdl21 takes most of a second to import: a check that reads built views does without it
if TYPE_CHECKING:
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
