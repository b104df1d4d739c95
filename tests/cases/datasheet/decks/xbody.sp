xbody: case deck
Xdut d1 d2 g1 g2 s1 s2 vdd 0 xbody_pair
.end
