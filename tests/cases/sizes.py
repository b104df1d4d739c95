# ------------------------------------------------------------------------------------------------
# tests/cases/sizes.py
# The size list: sets a designer picks, and sets the kit forbids
# ------------------------------------------------------------------------------------------------

# primitive, parameters, why the set is on the list
SIZES = [
    # xbody_pair, nfets
    ("xbody_pair", dict(w=1.0, ng=2), "least w"),
    ("xbody_pair", dict(w=0.6, ng=2), "review: M1.d on 0.3 um fingers"),
    ("xbody_pair", dict(w=10.0, ng=4), "review: the name of a size"),
    ("xbody_pair", dict(w=10.0, ng=16, l=1.0), "review: LU.a on the pfets, here on the nfets"),
    ("xbody_pair", dict(w=40.0, ng=16, l=1.0), "review: LU.a on the pfets, here on the nfets"),
    ("xbody_pair", dict(w=60.0, ng=8), "the LNA's MN of the schematic probe"),
    ("xbody_pair", dict(w=80.0, ng=32), "greatest w and ng"),
    ("xbody_pair", dict(w=20.0, ng=8, l=2.0), "greatest l"),
    ("xbody_pair", dict(w=10.0, ng=4, body="self"), "the uncoupled twin at a size"),
    ("xbody_pair", dict(w=0.6, l=1.0, ng=4, body="self"), "probe: 0.15 um fingers, M1.b at the gate strap"),
    ("xbody_pair", dict(w=1.0, l=0.5, ng=4, body="self"), "probe: 0.25 um fingers, M1.b at the gate strap"),
    # xbody_pair, pfets
    ("xbody_pair", dict(flavour="p", w=1.0, ng=2), "least w"),
    ("xbody_pair", dict(flavour="p", w=0.6, ng=2), "review: M1.d on 0.3 um fingers"),
    ("xbody_pair", dict(flavour="p", w=10.0, ng=16, l=1.0), "review: LU.a"),
    ("xbody_pair", dict(flavour="p", w=40.0, ng=16, l=1.0), "review: LU.a"),
    ("xbody_pair", dict(flavour="p", w=70.0, ng=16), "the LNA's MP of the noise study"),
    ("xbody_pair", dict(flavour="p", w=80.0, ng=32), "greatest w and ng"),
    ("xbody_pair", dict(flavour="p", w=40.0, ng=8, l=2.0), "greatest l"),
    ("xbody_pair", dict(flavour="p", w=20.0, ng=4, l=0.5), "long fingers of a short device"),
    ("xbody_pair", dict(flavour="p", w=80.0, ng=16, body="self"), "the uncoupled twin at a size"),
    # reuse_stack
    ("reuse_stack", dict(rf_l=4.5), "review: M4.b"),
    ("reuse_stack", dict(rf_l=5.0), "review: GP shorted to OUT"),
    ("reuse_stack", dict(rf_l=10.0), "review: GP shorted to OUT"),
    ("reuse_stack", dict(wn=10.0), "review: the pair's name inside the stack"),
    ("reuse_stack", dict(wn=60.0, wp=60.0, wbn=3.0, rf_l=6.0), "the LNA of the schematic probe"),
    ("reuse_stack", dict(wn=80.0, wp=70.0, ng=16, rf_l=7.0), "the LNA of the noise study, MN within 80 um"),
    ("reuse_stack", dict(l=0.5, wn=10.0, wp=20.0, ng=4), "longer input devices"),
    ("reuse_stack", dict(wbp=80.0, lbp=1.0, ngbp=4), "a smaller Mbp"),
    ("reuse_stack", dict(rb_w=1.0, rb_l=5.0), "a short Rb"),
    ("reuse_stack", dict(wbn=1.0, ngbn=2, lbn=0.5), "a weak foot"),
    ("reuse_stack", dict(wn=4.0, wp=16.0, ng=16, wbp=80.0, lbp=0.5, ngbp=2, wbn=8.0, rf_w=2.0, rf_l=12.0, rb_w=1.0, rb_l=30.0),
     "probe: 0.25 um input fingers, M1.b"),
    ("reuse_stack", dict(wn=8.0, wp=8.0, ng=16, lbp=0.5, wbn=1.0, ngbn=4, rf_w=0.5, rf_l=20.0, rb_w=1.0, rb_l=10.0),
     "probe: 0.5 um input fingers and a 0.25 um foot, M1.b"),
    # cascode_mirror
    ("cascode_mirror", dict(rvbg_l=40.0), "review: LU.b"),
    ("cascode_mirror", dict(k=10), "review: k 10"),
    ("cascode_mirror", dict(units=4), "more reference fingers"),
    ("cascode_mirror", dict(k=2), "least ratio"),
    ("cascode_mirror", dict(l_n=2.0, l_c=2.0), "shorter mirror devices"),
    ("cascode_mirror", dict(wf_c=16.0), "tall cascodes"),
    ("cascode_mirror", dict(rbias_l=5.0), "a short Rbias"),
    ("cascode_mirror", dict(ng_dp=2, ng_rep=4, wf_rep=5.0), "another diode and replica"),
    ("cascode_mirror", dict(k=12, wf_n=4.0, l_n=8.0, wf_c=2.0, l_c=1.0, ng_dp=2, ng_rep=4, wf_rep=20.0, rbias_l=50.0, rvbg_l=10.0),
     "probe: wide lower devices under narrow cascodes shorted a to b"),
    ("cascode_mirror", dict(k=1, wf_n=1.0, l_n=1.0, l_c=1.0, ng_dp=8, rbias_l=50.0, rvbg_l=0.5),
     "probe: a diode wider than the rows cut VBP"),
    ("cascode_mirror", dict(units=4, wf_n=1.0, ng_dp=8, wf_rep=20.0, rvbg_l=60.0), "probe: Metal1 to VSS wider than Slt.c"),
    ("cascode_mirror", dict(k=1, units=4, wf_n=0.5, l_n=0.5, wf_c=20.0, l_c=1.0, ng_dp=8, rbias_l=50.0, rvbg_l=10.0),
     "probe: two risers on one gap line closer than V3.b"),
    # mim_array
    ("mim_array", dict(rows=1, cols=1), "one unit"),
    ("mim_array", dict(rows=2, cols=2, unit=5.5), "review: Pin.g at small units"),
    ("mim_array", dict(rows=8, cols=8), "64 units, the LNA's budget"),
    ("mim_array", dict(rows=1, cols=1, unit=60.0), "greatest unit"),
    ("mim_array", dict(rows=2, cols=3, unit=60.0), "large units in a grid"),
    ("mim_array", dict(rows=4, cols=4, unit=10.0), "a bridge capacitor"),
    ("mim_array", dict(rows=1, cols=8, unit=20.0), "a strip"),
    ("mim_array", dict(rows=8, cols=8, unit=5.5), "many small units"),
    # guard_ring
    ("guard_ring", dict(inner_w=0.39, inner_h=0.39), "the smallest legal square ring (Act.e)"),
    ("guard_ring", dict(inner_w=0.21, inner_h=1.0), "the narrowest legal ring (Act.b)"),
    ("guard_ring", dict(inner_w=0.5, inner_h=0.5), "review: no contact fitted"),
    ("guard_ring", dict(inner_w=100.0, inner_h=100.0), "greatest ring"),
    ("guard_ring", dict(inner_w=1.0, inner_h=50.0), "long and thin"),
    ("guard_ring", dict(kind="n"), "an n+ ring"),
    ("guard_ring", dict(kind="n", inner_w=0.5, inner_h=0.5), "a small n+ ring"),
    ("guard_ring", dict(width=1.0), "a wide ring"),
    ("guard_ring", dict(inner_w=0.21, inner_h=1.0, width=2.0), "probe: contact arrays past 4 x 4 (Cnt.b1)"),
    ("guard_ring", dict(kind="n", inner_w=3.0, inner_h=0.72, width=2.0), "probe: contact arrays past 4 x 4 (Cnt.b1)"),
]

# primitive, parameters, the parameter and rule that the error must name
REFUSED = [
    ("xbody_pair", dict(w=1.0, ng=32), "xbody_pair (sg13_lv_nmos): finger width w/ng = 0.03125 um is below the minimum 0.15 um"),
    ("xbody_pair", dict(w=3.0, ng=3), "ng = 3: the source straps need an even finger count"),
    ("xbody_pair", dict(l=0.12), "l = 0.12 um is below the minimum 0.13 um (Gat.a)"),
    ("xbody_pair", dict(flavour="p", w=0.51, ng=2), "xbody_pair (sg13_lv_pmos): finger width w/ng = 0.255 um is under 0.3 um and no multiple of 10 nm"),
    ("reuse_stack", dict(rf_l=0.4), "rf_l = 0.4 um is below the rppd PCell's 0.5 um"),
    ("reuse_stack", dict(ngbn=3), "ngbn = 3"),
    ("cascode_mirror", dict(k=10, units=1), "units = 1"),
    ("cascode_mirror", dict(rvbg_l=40.001), "rvbg_l = 40.001 um is off the 0.005 um grid"),
    ("mim_array", dict(unit=4.0), "unit = 4 um: its TopMetal1 bridges, 0.4 x unit, need 1.64 um (TM1.a)"),
    ("mim_array", dict(unit=80.0), "unit = 80 um: a cap_cmim holds at most 5625 um2 (MIM.g)"),
    ("mim_array", dict(rows=0), "rows = 0"),
    ("guard_ring", dict(inner_w=0.2), "inner_w = 0.2 um: the ring's inner Activ edges need 0.21 um (Act.b)"),
    ("guard_ring", dict(inner_w=0.38, inner_h=0.38), "inner_w x inner_h = 0.1444 um2: the ring's hole needs 0.15 um2 (Act.e)"),
    ("guard_ring", dict(width=0.25), "width = 0.25 um: a contact needs 0.3 um of tap (Cnt.a, Cnt.c)"),
]

# SKY130: the sets above of the primitives drawn on it, with each L under the kit's least L
# (0.15 um, its default) raised to it; the sets it refuses are in SKY130_REFUSED
SKY130_SIZES = [
    # xbody_pair, nfets
    ("xbody_pair", dict(w=1.0, ng=2), "least w"),
    ("xbody_pair", dict(w=10.0, ng=4), "review: the name of a size"),
    ("xbody_pair", dict(w=10.0, ng=16, l=1.0), "review: LU.a on the pfets, here on the nfets"),
    ("xbody_pair", dict(w=40.0, ng=16, l=1.0), "review: LU.a on the pfets, here on the nfets"),
    ("xbody_pair", dict(w=60.0, ng=8), "the LNA's MN of the schematic probe"),
    ("xbody_pair", dict(w=80.0, ng=32), "greatest w and ng"),
    ("xbody_pair", dict(w=20.0, ng=8, l=2.0), "greatest l"),
    ("xbody_pair", dict(w=10.0, ng=4, body="self"), "the uncoupled twin at a size"),
    # xbody_pair, pfets
    ("xbody_pair", dict(flavour="p", w=1.0, ng=2), "least w"),
    ("xbody_pair", dict(flavour="p", w=10.0, ng=16, l=1.0), "review: LU.a"),
    ("xbody_pair", dict(flavour="p", w=40.0, ng=16, l=1.0), "review: LU.a"),
    ("xbody_pair", dict(flavour="p", w=70.0, ng=16), "the LNA's MP of the noise study"),
    ("xbody_pair", dict(flavour="p", w=80.0, ng=32), "greatest w and ng"),
    ("xbody_pair", dict(flavour="p", w=40.0, ng=8, l=2.0), "greatest l"),
    ("xbody_pair", dict(flavour="p", w=20.0, ng=4, l=0.5), "long fingers of a short device"),
    ("xbody_pair", dict(flavour="p", w=80.0, ng=16, body="self"), "the uncoupled twin at a size"),
    # xbody_pair, the least finger of the kit
    ("xbody_pair", dict(w=0.84, ng=2), "0.42 um fingers, the least (difftap.2)"),
    ("xbody_pair", dict(flavour="p", w=1.68, ng=4, l=1.0), "0.42 um fingers, the least (difftap.2)"),
    # guard_ring
    ("guard_ring", dict(inner_w=0.39, inner_h=0.39), "a small square ring"),
    ("guard_ring", dict(inner_w=0.36, inner_h=0.36), "the smallest legal square ring (met1.7)"),
    ("guard_ring", dict(inner_w=0.27, inner_h=1.0), "the narrowest legal ring (difftap.3)"),
    ("guard_ring", dict(inner_w=0.5, inner_h=0.5), "review: no contact fitted"),
    ("guard_ring", dict(inner_w=100.0, inner_h=100.0), "greatest ring"),
    ("guard_ring", dict(inner_w=1.0, inner_h=50.0), "long and thin"),
    ("guard_ring", dict(kind="n"), "an n+ ring"),
    ("guard_ring", dict(kind="n", inner_w=0.5, inner_h=0.5), "a small n+ ring"),
    ("guard_ring", dict(width=1.0), "a wide ring"),
    ("guard_ring", dict(width=0.25), "the narrowest tap a licon takes (licon.1, licon.5a)"),
    ("guard_ring", dict(inner_w=0.27, inner_h=1.0, width=2.0), "contact arrays past 4 x 4 in the narrowest ring"),
    ("guard_ring", dict(kind="n", inner_w=3.0, inner_h=0.72, width=2.0), "probe: contact arrays past 4 x 4 (Cnt.b1)"),
]

SKY130_REFUSED = [
    ("xbody_pair", dict(w=0.6, ng=2), "xbody_pair (sky130_fd_pr__nfet_01v8): finger width w/ng = 0.3 um is below the minimum 0.42 um (difftap.2)"),
    ("xbody_pair", dict(w=0.6, l=1.0, ng=4, body="self"), "finger width w/ng = 0.15 um is below the minimum 0.42 um (difftap.2)"),
    ("xbody_pair", dict(w=1.0, l=0.5, ng=4, body="self"), "finger width w/ng = 0.25 um is below the minimum 0.42 um (difftap.2)"),
    ("xbody_pair", dict(flavour="p", w=0.6, ng=2), "xbody_pair (sky130_fd_pr__pfet_01v8): finger width w/ng = 0.3 um is below the minimum 0.42 um (difftap.2)"),
    ("xbody_pair", dict(w=0.83, ng=2), "finger width w/ng = 0.415 um is below the minimum 0.42 um (difftap.2)"),
    ("xbody_pair", dict(l=0.13), "l = 0.13 um is below the minimum 0.15 um (poly.1a)"),
    ("guard_ring", dict(inner_w=0.21, inner_h=1.0), "inner_w = 0.21 um: the ring's inner tap edges need 0.27 um (difftap.3)"),
    ("guard_ring", dict(inner_w=0.21, inner_h=1.0, width=2.0), "inner_w = 0.21 um: the ring's inner tap edges need 0.27 um (difftap.3)"),
    ("guard_ring", dict(inner_w=0.35, inner_h=0.35), "the hole of its met1 is 0.1369 um2, under 0.14 um2 (met1.7)"),
    ("guard_ring", dict(width=0.24), "width = 0.24 um: a contact needs 0.25 um of tap (licon.1, licon.5a)"),
]
