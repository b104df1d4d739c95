mirror: case deck on SKY130
Xdut iref vbp vbg vdd 0 cascode_mirror
Xt t vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 m=24
.end
