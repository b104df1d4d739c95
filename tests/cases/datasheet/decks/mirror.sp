mirror: case deck
Xdut iref vbp vbg vdd 0 cascode_mirror
Xt t vbp vdd vdd sg13_lv_pmos w=160u l=2u ng=8
.end
