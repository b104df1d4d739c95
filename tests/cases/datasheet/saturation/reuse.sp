reuse: case deck, the stack biased from the mirror
Xbias iref vbp vbg vdd 0 cascode_mirror
Xdut gn_a gn_b gp_a gp_b sn_a sn_b sp_a sp_b out_a out_b vbp vbg vdd 0 reuse_stack
.end
