# ------------------------------------------------------------------------------------------------
# kits/sky130.py
# SKY130 at 1.8 V, devices drawn by the library
# ------------------------------------------------------------------------------------------------
from . import Kit, KitError, Rules

# role: (the kit's name, GDS layer, datatype)
LAYERS = {
    "diff":     ("diff",        65, 20),
    "tap":      ("tap",         65, 44),
    "poly":     ("poly",        66, 20),
    "cont":     ("licon1",      66, 44),
    "npc":      ("npc",         95, 20),
    "li":       ("li1",         67, 20),
    "li.pin":   ("li1.pin",     67, 16),
    "li.text":  ("li1.label",   67,  5),
    "mcon":     ("mcon",        67, 44),
    "m1":       ("met1",        68, 20),
    "m1.pin":   ("met1.pin",    68, 16),
    "m1.text":  ("met1.label",  68,  5),
    "via1":     ("via",         68, 44),
    "m2":       ("met2",        69, 20),
    "m2.pin":   ("met2.pin",    69, 16),
    "m2.text":  ("met2.label",  69,  5),
    "via2":     ("via2",        69, 44),
    "m3":       ("met3",        70, 20),
    "m3.pin":   ("met3.pin",    70, 16),
    "m3.text":  ("met3.label",  70,  5),
    "via3":     ("via3",        70, 44),
    "m4":       ("met4",        71, 20),
    "m4.pin":   ("met4.pin",    71, 16),
    "m4.text":  ("met4.label",  71,  5),
    "via4":     ("via4",        71, 44),
    "m5":       ("met5",        72, 20),
    "m5.pin":   ("met5.pin",    72, 16),
    "m5.text":  ("met5.label",  72,  5),
    "nimp":     ("nsdm",        93, 44),
    "pimp":     ("psdm",        94, 20),
    "nwell":    ("nwell",       64, 20),
    "dnwell":   ("dnwell",      64, 18),
    "cap":      ("capm",        89, 44),
    "cap2":     ("cap2m",       97, 44),
    "polyres":  ("poly.res",    66, 13),
    "diffres":  ("diff.res",    65, 13),
    "rpm":      ("rpm",         86, 20),
    "urpm":     ("urpm",        79, 20),
}

# rule values in um from the SKY130 periphery rules, each field named after its rule below
RULES = Rules(
    grid               = 0.005,
    mos_l_min          = 0.15,   # poly.1a
    finger_w_min       = 0.42,   # difftap.2
    finger_w_fine      = 0.0,    # every width on the grid takes contacts
    finger_w_step      = 0.005,
    cont_w             = 0.17,   # licon.1
    cont_space         = 0.17,   # licon.2
    cont_space_array   = 0.17,   # licon.2: no array rule
    activ_enc_cont     = 0.04,   # licon.5a
    poly_enc_cont      = 0.05,   # licon.8
    cont_poly_to_activ = 0.19,   # licon.14
    poly_to_activ      = 0.075,  # poly.4
    poly_space         = 0.21,   # poly.2
    activ_space        = 0.27,   # difftap.3
    activ_hole_area    = 0.0,    # no hole rule on tap
    psd_enc_activ      = 0.13,   # psd.5b, nsd.5b on taps (psd.5a on diffusion is 0.125)
    m1_w               = 0.14,   # met1.1
    m1_space           = 0.14,   # met1.2
    m1_enc_cont        = 0.03,   # met1.4, over mcon
    m1_area            = 0.083,  # met1.6
    mn_area            = 0.24,   # met3.6, m4.4a (met2.6 is 0.0676)
    mn_w               = 0.30,   # met3.1, met4.1 (met2.1 is 0.14)
    mn_space           = 0.30,   # met3.2, met4.2
    mn_space_wide      = 0.40,   # met3.3d, met4.5b
    via_w              = 0.15,   # via.1a (via2 and via3 in VIAS)
    via_space          = 0.17,   # via.2
    via_space_array    = 0.17,   # via.2: no array rule
    m1_enc_via         = 0.055,  # via.4a
    m1_enc_via_end     = 0.085,  # via.5a
    mn_enc_via_end     = 0.085,  # met2.5, via2.5
    nwell_enc_pactiv   = 0.18,   # difftap.8
    nwell_enc_ntap     = 0.18,   # difftap.10
    nwell_to_nactiv    = 0.34,   # difftap.9
    nwell_space        = 1.27,   # nwell.2a
    nwell_space_diff   = 1.27,   # nwell.2a
    nbl_to_pactiv      = 0.13,   # difftap.11: p-tap to the n-well ring
    nbl_to_nactiv      = 0.34,   # difftap.9: n-diffusion to the n-well ring
    nbl_space          = 6.3,    # dnwell.3
    well_ring_w        = 1.43,   # nwell.5a 1.03 inside the dnwell edge and nwell.7 0.4 outside
    psd_space          = 0.38,   # psd.1
    psd_hole_area      = 0.265,  # psd.11
    tie_distance       = 15.0,   # LU.2, LU.3
    tie_every_point    = True,   # LU.2, LU.3 as Magic checks them: no point of a diffusion out of reach
    iso_well_space     = 5.5,    # dnwell.3 6.3 less nwell.7 0.4 on each ring
    m1_hole_area       = 0.14,   # met1.7
    li_w               = 0.17,   # li.1
    li_space           = 0.17,   # li.3
    li_enc_cont_end    = 0.08,   # li.5
    li_area            = 0.0561, # li.6
    mcon_w             = 0.17,   # ct.1
    mcon_space         = 0.19,   # ct.2
    m1_enc_mcon        = 0.03,   # met1.4
    m1_enc_mcon_end    = 0.06,   # met1.5
    cont_to_gate       = 0.055,  # licon.11
    diff_enc_cont_end  = 0.06,   # licon.5c
    tap_enc_cont_end   = 0.12,   # licon.7
    poly_enc_cont_end  = 0.08,   # licon.8a
    poly_endcap        = 0.13,   # poly.8
    diff_past_gate     = 0.25,   # poly.7
    npc_enc_cont       = 0.10,   # licon.15
    implant_enc_diff   = 0.125,  # psd.5a, nsd.5a
    nwell_w            = 0.84,   # nwell.1
    dnwell_w           = 3.0,    # dnwell.2
    nwell_out_dnwell   = 0.4,    # nwell.7
    nwell_in_dnwell    = 1.03,   # nwell.5a
    dnwell_to_nwell    = 4.5,    # nwell.7
    names={
        "mos_l_min": "poly.1a", "finger_w_min": "difftap.2", "cont_w": "licon.1", "cont_space": "licon.2",
        "activ_enc_cont": "licon.5a", "poly_enc_cont": "licon.8", "cont_poly_to_activ": "licon.14",
        "poly_to_activ": "poly.4", "poly_space": "poly.2", "activ_space": "difftap.3", "activ_hole_area": "none",
        "psd_enc_activ": "psd.5b", "m1_w": "met1.1", "m1_space": "met1.2", "m1_enc_cont": "met1.4",
        "m1_area": "met1.6", "mn_area": "met3.6", "mn_w": "met3.1", "mn_space": "met3.2", "via_w": "via.1a",
        "via_space": "via.2", "m1_enc_via": "via.4a", "m1_enc_via_end": "via.5a", "mn_enc_via_end": "met2.5",
        "nwell_enc_pactiv": "difftap.8", "nwell_enc_ntap": "difftap.10", "nwell_to_nactiv": "difftap.9",
        "nwell_space": "nwell.2a", "nbl_space": "dnwell.3", "well_ring_w": "nwell.5a, nwell.7",
        "psd_space": "psd.1", "m1_hole_area": "met1.7", "psd_hole_area": "psd.11", "tie_distance": "LU.2", "tie_every_point": "LU.2, LU.3", "tie_distance_n": "LU.2", "tie_distance_p": "LU.3", "li_w": "li.1",
        "li_space": "li.3", "li_enc_cont_end": "li.5", "li_area": "li.6", "mcon_w": "ct.1", "mcon_space": "ct.2",
        "m1_enc_mcon": "met1.4", "m1_enc_mcon_end": "met1.5", "cont_to_gate": "licon.11",
        "diff_enc_cont_end": "licon.5c", "tap_enc_cont_end": "licon.7", "poly_enc_cont_end": "licon.8a",
        "poly_endcap": "poly.8", "diff_past_gate": "poly.7", "npc_enc_cont": "licon.15",
        "implant_enc_diff": "psd.5a", "nwell_w": "nwell.1", "dnwell_w": "dnwell.2",
        "nwell_out_dnwell": "nwell.7", "nwell_in_dnwell": "nwell.5a", "dnwell_to_nwell": "nwell.7",
    },
)

# each via: (width, space, lower metal's enclosure, its enclosure on two opposite sides, upper
# metal's enclosure, its enclosure on two opposite sides); every via is a fixed square
VIAS = {
    "via1": (0.15, 0.17, 0.055, 0.085, 0.055, 0.085),  # via.1a, via.2, via.4a, via.5a, met2.4, met2.5
    "via2": (0.20, 0.20, 0.040, 0.085, 0.065, 0.065),  # via2.1a, via2.2, via2.4, via2.5, met3.4
    "via3": (0.20, 0.20, 0.060, 0.090, 0.065, 0.065),  # via3.1, via3.2, via3.4, via3.5, met4.3
}

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


def hdl21_mos(flavour: str, w: float, l: float, ng: int):
    """sky130-hdl21's device for a MOS of flavour 'n' or 'p', total width w and length l in um.

    Each finger is one device (m = ng): the kit's models pick their bin by w alone, so a wide
    device of narrow fingers (w = 20, nf = 8) takes a wide finger's bin and fails to simulate.
    mult = ng as well: the models scale their mismatch by 1/sqrt(l w mult) and ignore m, so
    each finger draws its own, as the layout's extraction gives ng devices."""
    import sky130_hdl21.primitives as prim
    from sky130_hdl21.pdk_data import MosParams

    device = {"n": prim.NMOS_1p8V_STD, "p": prim.PMOS_1p8V_STD}.get(flavour)
    if device is None:
        raise KitError(f"kit sky130: MOS flavour {flavour!r} is not 'n' or 'p'")

    # ad, As, pd and ps from the package: a lone finger's diffusions at nf = 1; nrd and nrs at
    # the model's own 0.14/w, as the extraction writes none (the package's 0.29/w costs 3 % of a
    # short finger's current)
    import hdl21 as h

    params = MosParams(w=round(w / ng, 4), l=round(l, 4), nf=1, mult=ng, m=ng,
                       nrd=h.Literal("0.14 / w"), nrs=h.Literal("0.14 / w"))
    return device(params)


RES_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)  # um, res_high_po's fixed widths


def hdl21_res(kind: str, w: float, l: float):
    """sky130-hdl21's res_high_po of body width w (one of the fixed widths) and length l in um,
    ports p, n and b (the body)."""
    import sky130_hdl21.primitives as prim
    from sky130_hdl21.pdk_data import Sky130PrecResParams

    if kind != "res_high_po":
        raise KitError(f"kit sky130: resistor kind {kind!r} is not drawn (res_high_po only)")
    fixed = [x for x in RES_WIDTHS if abs(x - w) < 1e-9]
    if not fixed:
        raise KitError(f"kit sky130: res_high_po w = {w:g} um is none of the fixed widths {RES_WIDTHS}")
    device = getattr(prim, f"PP_PREC_{fixed[0]:.2f}".replace(".", "p"))
    return device(Sky130PrecResParams(l=round(l, 4), mult=1, m=1))


def hdl21_mim(w: float, l: float, m: int):
    """sky130-hdl21's cap_mim_m3_1 (ports p = top plate, capm under met4; n = bottom plate,
    met3), w and l in um, m units in parallel.

    Write one instance a unit: the package's Sky130MimParams counts units in mf, a parameter
    the kit's model does not take and ngspice drops without a word."""
    import hdl21 as h
    import sky130_hdl21.primitives as prim
    from sky130_hdl21.pdk_data import Sky130MimParams

    unit = prim.MIM_M3(Sky130MimParams(w=round(w, 4), l=round(l, 4), mf=1))
    return h.InstanceArray(of=unit, n=m)


# cap_mim_m3_1 in the kit's ngspice model at the typical corner: area and perimeter terms of
# the drawn size less m3_dw
MIM_CAREA  = 2.00e-15  # F/um2, camimc
MIM_CPERIM = 0.19e-15  # F/um, cpmimc
MIM_DW     = -0.025    # um, m3_dw


def mim_nominal(w: float, l: float) -> float:
    """Nominal capacitance (F) of one cap_mim_m3_1 of w x l um at the typical corner."""
    wc, lc = w + MIM_DW, l + MIM_DW
    return MIM_CAREA * wc * lc + MIM_CPERIM * 2 * (wc + lc)


# least and greatest of each parameter that the size list signs off on this kit
BOUNDS = {
    "xbody_pair":     {"w": (0.84, 80.0), "l": (0.15, 2.0), "ng": (2, 32)},
    "reuse_stack":    {"wn": (10.0, 80.0), "wp": (20.0, 80.0), "l": (0.15, 0.5), "ng": (4, 16), "wbp": (80.0, 480.0), "lbp": (1.0, 4.0), "ngbp": (4, 24), "wbn": (1.0, 40.0), "lbn": (0.15, 2.0), "ngbn": (2, 16), "rf_w": (0.35, 5.73), "rf_l": (0.51, 10.0), "rb_w": (0.35, 5.73), "rb_l": (0.51, 30.0)},
    "cascode_mirror": {"k": (1, 12), "units": (2, 8), "wf_n": (0.42, 14.7), "l_n": (0.15, 8.0), "wf_c": (0.42, 26.46), "l_c": (0.15, 4.0), "wf_p": (0.42, 27.7), "l_p": (0.15, 4.0), "l_rep": (0.0, 2.0), "ng_dp": (2, 16), "ng_rep": (2, 12), "wf_rep": (0.42, 20.0), "rbias_l": (0.51, 50.0), "rvbg_l": (0.51, 60.0)},
    "mim_array":      {"rows": (1, 8), "cols": (1, 8), "unit": (1.0, 30.0)},
    "guard_ring":     {"inner_w": (0.27, 100.0), "inner_h": (0.36, 100.0), "width": (0.25, 2.0)},
}

KIT = Kit(
    name="sky130",
    vdd=1.8,
    nfet=NFET,
    pfet=PFET,
    table=LAYERS,
    rules=RULES,
    stack=("cont", "li", "mcon", "m1", "via1", "m2", "via2", "m3", "via3", "m4"),
    vias=VIAS,
    n_implant=True,
    finger_param="nf",
    # the SKY130 LNA at 1.8 V: 0.2 mA a branch from 20 uA of reference; Mbp 1 um long, because at
    # 2 um its VSG leaves the mirror's output cascode out of saturation at 1.62 V and -40 C
    defaults={
        "xbody_pair":     {"l": 0.15},
        "reuse_stack":    {"wn": 80.0, "wp": 80.0, "l": 0.15, "wbp": 480.0, "lbp": 1.0, "ngbp": 24, "lbn": 0.15,
                           "rf_w": 0.69, "rf_l": 1.6, "rb_w": 0.35, "rb_l": 8.5},
        "cascode_mirror": {"wf_n": 6.0, "wf_c": 20.0, "l_p": 1.0, "ng_dp": 12, "wf_rep": 20.0, "rbias_l": 8.0,
                           "rvbg_l": 22.3},
        "mim_array":      {"rows": 3, "cols": 4, "unit": 29.0},
        "bench":          {"iref": 20e-6},
    },
    hdl21_mos=hdl21_mos,
    hdl21_res=hdl21_res,
    hdl21_mim=hdl21_mim,
    mim_nominal=mim_nominal,
    # cap_mim_m3_1 drawn by the library: plate and cut layers, then values in um after their rules
    mim={
        "bottom":  "m3",
        "cap":     "cap",
        "cut":     "via3",
        "top":     "m4",
        "capm.1":  1.0,    # capm width
        "capm.2a": 0.84,   # capm space
        "capm.2b": 1.2,    # bottom plates, capm grown by capm.3, apart
        "capm.3":  0.14,   # met3 encloses capm
        "capm.4":  0.14,   # capm encloses via3
        "capm.5":  0.14,   # capm to via3 outside it
        "capm.8":  0.1,    # via2 to capm
        "capm.11": 1.34,   # capm to unrelated met3: Magic's rules (the KLayout deck's is 0.5)
        "via3.1":  0.2,    # via3 side
        "via3.2":  0.2,    # via3 space
        "m4.3":    0.065,  # met4 encloses via3
        "m4.1":    0.3,    # met4 width, met3.1 the same
        "m4.5a":   0.4,    # met4 within 0.4 um of a wide met4 plate, apart (Magic's met4.5a)
        # no rule caps a unit: Magic's device generator of the kit stops at 30 um a side (its
        # defaults wmax and lmax), the largest unit the kit itself lays out
        "wmax":    30.0,
    },
    resistor="res_high_po",
    res_widths=RES_WIDTHS,
    res_l_min=0.51,  # Magic: the body less 0.08 um at each contact end is 0.35 um at least (P+ poly.1a)
    res_narrow=0.35,
    bounds=BOUNDS,
)


def kit():
    return KIT
