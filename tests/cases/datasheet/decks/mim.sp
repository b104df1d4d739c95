mim: case deck
Xdut top bot 0 mim_array
.end
