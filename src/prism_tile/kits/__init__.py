# ------------------------------------------------------------------------------------------------
# kits/__init__.py
# Kit facts: layers, rules, devices, supply
# ------------------------------------------------------------------------------------------------
import math
from dataclasses import dataclass, field, fields
from typing import Callable


class KitError(ValueError):
    """A kit cannot draw what was asked, or the kit is not known."""


class SizeError(KitError):
    """A primitive refuses a size: the message names the parameter and the rule."""


@dataclass(frozen=True)
class Rules:
    """Rule values in um, each named after the kit rule it comes from."""

    grid: float
    mos_l_min: float
    finger_w_min: float
    finger_w_fine: float  # below this width a finger must be a multiple of finger_w_step
    finger_w_step: float
    cont_w: float  # Cnt.a
    cont_space: float  # Cnt.b
    cont_space_array: float  # Cnt.b1: arrays of more than 4 x 4
    activ_enc_cont: float  # Cnt.c
    poly_enc_cont: float  # Cnt.d
    cont_poly_to_activ: float  # Cnt.e
    poly_to_activ: float  # Gat.d
    poly_space: float  # Gat.b
    activ_space: float  # Act.b
    activ_hole_area: float  # Act.e, um2
    psd_enc_activ: float  # pSD.c1
    m1_w: float  # M1.a
    m1_space: float  # M1.b
    m1_enc_cont: float  # M1.c (as drawn by the kit PCells)
    m1_area: float  # M1.d, um2
    mn_area: float  # Mn.d, um2
    mn_w: float  # Mn.a
    mn_space: float  # Mn.b
    mn_space_wide: float  # Mn.e
    via_w: float  # V1.a, Vn.a
    via_space: float  # V1.b, Vn.b
    via_space_array: float  # V1.b1, Vn.b1: arrays of more than 3 x 3
    m1_enc_via: float  # V1.c
    m1_enc_via_end: float  # V1.c1
    mn_enc_via_end: float  # Vn.c1
    nwell_enc_pactiv: float  # NW.c
    nwell_enc_ntap: float  # NW.e
    nwell_to_nactiv: float  # NW.d
    nwell_space: float  # NW.b
    nwell_space_diff: float  # NW.b1
    nbl_to_pactiv: float  # NBL.f
    nbl_to_nactiv: float  # NBL.e
    nbl_space: float  # NBL.b
    well_ring_w: float  # the n-well ring of the isolated p-well (isolbox wellwidth)
    psd_space: float  # pSD.b
    psd_hole_area: float  # pSD.l, um2
    tie_distance: float  # LU.a, LU.b: diffusion to its well tie
    iso_well_space: float  # between two isolated p-wells' n-well rings
    m1_hole_area: float = 0.0  # um2, a hole in the first metal (0 where the kit has no rule)
    # kits with local interconnect between contact and first metal (0 where the kit has none)
    li_w: float = 0.0
    li_space: float = 0.0
    li_enc_cont_end: float = 0.0
    li_area: float = 0.0  # um2
    mcon_w: float = 0.0
    mcon_space: float = 0.0
    m1_enc_mcon: float = 0.0
    m1_enc_mcon_end: float = 0.0
    # devices the library draws itself (0 where the kit's PCells draw them)
    cont_to_gate: float = 0.0
    diff_enc_cont_end: float = 0.0
    tap_enc_cont_end: float = 0.0
    poly_enc_cont_end: float = 0.0
    poly_endcap: float = 0.0
    diff_past_gate: float = 0.0
    npc_enc_cont: float = 0.0
    implant_enc_diff: float = 0.0
    nwell_w: float = 0.0
    dnwell_w: float = 0.0
    nwell_out_dnwell: float = 0.0
    nwell_in_dnwell: float = 0.0
    dnwell_to_nwell: float = 0.0  # an n-well to another net's deep n-well (0 where the isolbox keeps it)
    tie_every_point: bool = False  # tie_distance holds at every point of a diffusion (else at some point of it)
    names: dict = field(default_factory=dict, compare=False)  # field -> the kit's rule name

    def rule(self, field_name: str) -> str:
        """The kit's name of the rule behind `field_name`, as its DRC manual spells it."""
        return self.names.get(field_name, field_name)


@dataclass(frozen=True)
class Kit:
    name: str  # the signoff kit name
    vdd: float  # nominal supply, V
    nfet: str
    pfet: str
    table: dict[str, tuple[str, int, int]]  # role -> (the kit's layer name, GDS layer, datatype)
    rules: Rules
    stack: tuple = ("cont", "m1", "via1", "m2", "via2", "m3", "via3", "m4")  # contact up to the fourth metal
    defaults: dict = field(default_factory=dict, repr=False)  # primitive -> its LNA's default sizes on this kit
    finger_param: str = "ng"  # the SPICE parameter of a MOS that counts its fingers
    n_implant: bool = False  # n+ taps need an implant of their own (on SG13G2 n+ is Activ without pSD)
    vias: dict = field(default_factory=dict, repr=False)  # via -> (w, space, lower enc, its end, upper enc, its end), where levels differ
    hdl21_mos: Callable = field(repr=False, default=None)  # (flavour, w, l, ng) -> Hdl21 device
    hdl21_res: Callable = field(repr=False, default=None)  # (kind, w, l) -> Hdl21 resistor (p, n, b)
    hdl21_mim: Callable = field(repr=False, default=None)  # (w, l, m) -> Hdl21 MIM capacitor (p = top, n = bottom)
    mim_nominal: Callable = field(repr=False, default=None)  # (w, l) -> F, one unit at the typical corner
    resistor: str = "rppd"  # the kit's resistor that the primitives draw
    res_widths: tuple = ()  # its fixed body widths, um (empty where any width on the grid is drawn)
    res_l_min: float = 0.5  # its least body length, um
    res_narrow: float = 0.5  # the narrowest body, um: the bias resistors' width
    mim: dict = field(default_factory=dict, repr=False)  # the MIM's layers and rules, where the library draws it
    pcell_lib: Callable = field(repr=False, default=None)  # returns the kit's PCell library
    bounds: dict = field(default_factory=dict, repr=False)  # primitive -> {parameter: (least, greatest)}: the size list's range

    layers: dict = field(init=False, repr=False, compare=False)  # role -> (GDS layer, datatype)

    def __post_init__(self):
        object.__setattr__(self, "layers", {role: (layer, datatype) for role, (_, layer, datatype) in self.table.items()})

    def name_of(self, role: str) -> str:
        """The kit's own name of the layer of `role` ('nwell' is NWell on SG13G2)."""
        return self.table[role][0] if role in self.table else role

    def layer(self, layout, name):
        """Layer index of role `name` (e.g. 'm1', 'm1.pin') in `layout`."""
        if name not in self.layers:
            raise KitError(f"kit {self.name}: no layer {name!r}")
        return layout.layer(*self.layers[name])

    def within(self, owner: str, params) -> None:
        """Refuse a numeric parameter of the primitive `owner` outside the range that the size list
        signs off on this kit, naming the parameter and the bound."""
        bounds = self.bounds.get(owner)
        if bounds is None:
            raise KitError(f"kit {self.name}: no signed-off range of {owner}")
        for f in fields(params):
            value = getattr(params, f.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                continue
            if f.name not in bounds:
                raise KitError(f"kit {self.name}: no signed-off range of {owner} {f.name}")
            least, greatest = bounds[f.name]
            unit = "" if isinstance(value, int) else " um"
            said = f"kit {self.name}: {owner} {f.name} = {number(value)}{unit}"
            if value < least - 1e-9:
                raise SizeError(f"{said} is under {number(least)}{unit}, the least the size list signs off on {self.name}")
            if value > greatest + 1e-9:
                raise SizeError(f"{said} is over {number(greatest)}{unit}, the greatest the size list signs off on {self.name}")

    def snap_check(self, what: str, value_um: float) -> float:
        """Return value_um if it lies on the kit grid, else raise a KitError naming it."""
        steps = round(value_um / self.rules.grid)
        if abs(steps * self.rules.grid - value_um) > 1e-9:
            raise SizeError(f"kit {self.name}: {what} = {value_um:.6g} um is off the {self.rules.grid} um grid")
        return steps * self.rules.grid


def number(value) -> str:
    """`value` as short as it reads back exactly: 1e+06, 0.505, 1000.005."""
    short = f"{value:g}"
    return short if float(short) == value else repr(value)


def finite(kit: "Kit", owner: str, params) -> None:
    """Refuse a NaN or an infinity in any numeric parameter of `owner`, naming it and its range."""
    for f in fields(params):
        value = getattr(params, f.name)
        if isinstance(value, float) and not math.isfinite(value):
            least, greatest = kit.bounds.get(owner, {}).get(f.name, (None, None))
            span = f": the size list signs off {number(least)} to {number(greatest)} um on {kit.name}" if least is not None else ""
            raise SizeError(f"kit {kit.name}: {owner} {f.name} = {value} is no finite number{span}")


def require(kit) -> "Kit":
    """`kit` itself; anything else is a TypeError, so a missing kit never reaches the drawing."""
    if not isinstance(kit, Kit):
        raise TypeError(f"a Kit is required (from prism_tile.kits.kit(name)), not {kit!r}")
    return kit


KNOWN = ("ihp-sg13g2", "sky130")


def kit(name: str) -> Kit:
    """The Kit of `name`; an unknown name is a KitError that lists the known kits."""
    if name == "ihp-sg13g2":
        from . import sg13g2

        return sg13g2.KIT
    if name == "sky130":
        from . import sky130

        return sky130.kit()
    raise KitError(f"unknown kit {name!r}: known kits are {', '.join(KNOWN)}")
