# ------------------------------------------------------------------------------------------------
# kits/sg13g2.py
# IHP SG13G2 at 1.2 V, devices from SG13_dev PCells
# ------------------------------------------------------------------------------------------------
import functools
import os
import shutil
import sys
import tempfile

from . import Kit, KitError, Rules

# role: (the kit's name, GDS layer, datatype)
LAYERS = {
    "diff":      ("Activ",              1,  0),
    "tap":       ("Activ",              1,  0),
    "poly":      ("GatPoly",            5,  0),
    "cont":      ("Cont",               6,  0),
    "nimp":      ("nSD",                7,  0),
    "m1":        ("Metal1",             8,  0),
    "m1.pin":    ("Metal1.pin",         8,  2),
    "m1.text":   ("Metal1.text",        8, 25),
    "m2":        ("Metal2",            10,  0),
    "m2.pin":    ("Metal2.pin",        10,  2),
    "m2.text":   ("Metal2.text",       10, 25),
    "pimp":      ("pSD",               14,  0),
    "via1":      ("Via1",              19,  0),
    "via2":      ("Via2",              29,  0),
    "m3":        ("Metal3",            30,  0),
    "m3.pin":    ("Metal3.pin",        30,  2),
    "m3.text":   ("Metal3.text",       30, 25),
    "via3":      ("Via3",              49,  0),
    "m4":        ("Metal4",            50,  0),
    "m4.pin":    ("Metal4.pin",        50,  2),
    "m4.text":   ("Metal4.text",       50, 25),
    "cap":       ("MIM",               36,  0),
    "via4":      ("Via4",              66,  0),
    "m5":        ("Metal5",            67,  0),
    "m5.pin":    ("Metal5.pin",        67,  2),
    "m5.text":   ("Metal5.text",       67, 25),
    "topvia1":   ("TopVia1",          125,  0),
    "tm1":       ("TopMetal1",        126,  0),
    "tm1.pin":   ("TopMetal1.pin",    126,  2),
    "tm1.text":  ("TopMetal1.text",   126, 25),
    "capvia":    ("Vmim",             129,  0),
    "nwell":     ("NWell",             31,  0),
    "dnwell":    ("nBuLay",            32,  0),
    "substrate": ("Substrate",         40,  0),
    "text":      ("TEXT",              63,  0),
}

RULES = Rules(
    grid=0.005,
    mos_l_min=0.13,  # Gat.a1
    finger_w_min=0.15,  # the nmos PCell's Wmin
    finger_w_fine=0.3,  # signoff: a finger under 0.3 um that is no multiple of 10 nm gets no contacts
    finger_w_step=0.01,
    cont_w=0.16,  # Cnt.a
    cont_space=0.18,  # Cnt.b
    cont_space_array=0.20,  # Cnt.b1
    activ_enc_cont=0.07,  # Cnt.c
    poly_enc_cont=0.07,  # Cnt.d
    cont_poly_to_activ=0.14,  # Cnt.e
    poly_to_activ=0.07,  # Gat.d
    poly_space=0.18,  # Gat.b
    activ_space=0.21,  # Act.b
    activ_hole_area=0.15,  # Act.e
    psd_enc_activ=0.03,  # pSD.c1
    m1_w=0.16,  # M1.a
    m1_space=0.18,  # M1.b
    m1_enc_cont=0.05,  # M1.c1 endcap, as the PCells draw it
    m1_area=0.09,  # M1.d
    mn_area=0.144,  # Mn.d
    mn_w=0.20,  # Mn.a
    mn_space=0.21,  # Mn.b
    mn_space_wide=0.24,  # Mn.e
    via_w=0.19,  # V1.a
    via_space=0.22,  # V1.b
    via_space_array=0.29,  # V1.b1, Vn.b1
    m1_enc_via=0.01,  # V1.c
    m1_enc_via_end=0.05,  # V1.c1
    mn_enc_via_end=0.05,  # Vn.c1
    nwell_enc_pactiv=0.31,  # NW.c
    nwell_enc_ntap=0.24,  # NW.e
    nwell_to_nactiv=0.31,  # NW.d
    nwell_space=0.62,  # NW.b
    nwell_space_diff=1.80,  # NW.b1
    nbl_to_pactiv=0.50,  # NBL.f
    nbl_to_nactiv=1.00,  # NBL.e
    nbl_space=1.50,  # NBL.b
    well_ring_w=1.05,  # isolbox wellwidth
    psd_space=0.31,  # pSD.b
    psd_hole_area=0.25,  # pSD.l
    tie_distance=20.0,  # LU.a, LU.b
    iso_well_space=1.0,  # NW.b 0.62, NBL.b 1.5 with the isolbox's nBuLay inside its ring
    names={"mos_l_min": "Gat.a", "finger_w_min": "the nmos PCell's Wmin", "m1_area": "M1.d", "activ_space": "Act.b",
           "activ_hole_area": "Act.e", "cont_w": "Cnt.a", "tie_distance_n": "LU.b", "tie_distance_p": "LU.a", "activ_enc_cont": "Cnt.c", "m1_enc_cont": "M1.c1"},
)


@functools.cache
def pcell_lib():
    """The kit's SG13_dev PCell library, registered with klayout.db.

    The kit's `libs.tech/klayout/python` and its pycell4klayout API are put on sys.path; a missing
    kit is a KitError.
    """
    import klayout.db as db

    root = os.environ.get("PDK_ROOT", "")
    base = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "python")
    api = os.path.join(base, "pycell4klayout-api", "source", "python")
    if not os.path.isdir(os.path.join(base, "sg13g2_pycell_lib")):
        raise KitError(f"kit ihp-sg13g2: no PCell library under {base} (is PDK_ROOT set?)")
    for p in (base, api):
        if p not in sys.path:
            sys.path.append(p)
    # The kit's loader writes each preprocessed PCell module to a fixed name in the temporary
    # folder and deletes it after import, so two processes loading at once (parallel builds, the
    # faults check) delete each other's files. Each process gets a folder of its own.
    saved = tempfile.tempdir
    tempfile.tempdir = tempfile.mkdtemp(prefix="prism-tile-pcells-")
    try:
        import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)
    finally:
        shutil.rmtree(tempfile.tempdir, ignore_errors=True)
        tempfile.tempdir = saved

    lib = db.Library.library_by_name("SG13_dev")
    if lib is None:
        raise KitError("kit ihp-sg13g2: the SG13_dev PCell library did not register")
    return lib


def hdl21_mos(flavour: str, w: float, l: float, ng: int):
    """The kit's Hdl21 device for a MOS of flavour 'n' or 'p', total width w and length l in um."""
    import ihp_hdl21.primitives as prim
    from hdl21.prefix import µ
    from ihp_hdl21.pdk_data import IhpMosParams

    dev = {"n": prim.LV_NMOS, "p": prim.LV_PMOS}.get(flavour)
    if dev is None:
        raise KitError(f"kit ihp-sg13g2: MOS flavour {flavour!r} is not 'n' or 'p'")
    return dev(IhpMosParams(w=w * µ, l=l * µ, ng=ng))


def hdl21_res(kind: str, w: float, l: float):
    """The kit's Hdl21 resistor (ports p, n, b) of kind 'rppd', width w and length l in um."""
    import ihp_hdl21.primitives as prim
    from hdl21.prefix import µ
    from ihp_hdl21.pdk_data import IhpResParams

    dev = {"rppd": prim.RPPD}.get(kind)
    if dev is None:
        raise KitError(f"kit ihp-sg13g2: resistor kind {kind!r} is not drawn (rppd only)")
    return dev(IhpResParams(w=w * µ, l=l * µ))


def hdl21_mim(w: float, l: float, m: int):
    """The kit's Hdl21 MIM capacitor cap_cmim (ports p = top plate, n = bottom plate), w and l in
    um, m units in parallel."""
    import ihp_hdl21.primitives as prim
    from hdl21.prefix import µ
    from ihp_hdl21.pdk_data import IhpCapParams

    return prim.CAP_CMIM(IhpCapParams(w=w * µ, l=l * µ, m=m))


# cap_cmim in the kit's ngspice model (capacitors_mod.lib, cornerCAP.lib cap_typ): area and
# perimeter terms, per um2 and per um
MIM_CAREA = 1.5e-15  # F/um2, cap_carea
MIM_CPERIM = 40e-18  # F/um, CJSW of cmim_core


def mim_nominal(w: float, l: float) -> float:
    """Nominal capacitance (F) of one cap_cmim of w x l um at the typical corner."""
    return MIM_CAREA * w * l + MIM_CPERIM * 2 * (w + l)


# least and greatest of each parameter that the size list signs off on this kit
BOUNDS = {
    "xbody_pair":     {"w": (0.6, 100.0), "l": (0.13, 2.0), "ng": (2, 32)},
    "reuse_stack":    {"wn": (4.0, 80.0), "wp": (8.0, 100.0), "l": (0.13, 0.5), "ng": (4, 16), "wbp": (80.0, 640.0), "lbp": (0.5, 2.0), "ngbp": (2, 32), "wbn": (1.0, 8.0), "lbn": (0.13, 0.5), "ngbn": (2, 4), "rf_w": (0.5, 2.0), "rf_l": (3.8, 20.0), "rb_w": (0.5, 2.995), "rb_l": (5.0, 30.0)},
    "cascode_mirror": {"k": (1, 12), "units": (2, 4), "wf_n": (0.5, 14.7), "l_n": (0.5, 8.0), "wf_c": (1.0, 20.0), "l_c": (1.0, 4.0), "wf_p": (20.0, 38.0), "l_p": (2.0, 4.0), "l_rep": (0.0, 2.0), "ng_dp": (2, 16), "ng_rep": (2, 12), "wf_rep": (1.0, 20.0), "rbias_l": (5.0, 50.0), "rvbg_l": (0.5, 60.0)},
    "mim_array":      {"rows": (1, 8), "cols": (1, 8), "unit": (5.5, 60.0)},
    "guard_ring":     {"inner_w": (0.21, 100.0), "inner_h": (0.39, 100.0), "width": (0.36, 2.0)},
}

KIT = Kit(
    name="ihp-sg13g2",
    vdd=1.2,
    nfet="sg13_lv_nmos",
    pfet="sg13_lv_pmos",
    table=LAYERS,
    rules=RULES,
    hdl21_mos=hdl21_mos,
    hdl21_res=hdl21_res,
    hdl21_mim=hdl21_mim,
    mim_nominal=mim_nominal,
    pcell_lib=pcell_lib,
    bounds=BOUNDS,
)
