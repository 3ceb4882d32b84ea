* wire level of comet-rx: an estimated route between blocks, before layout.
* 0.18 fF a um to ground: met2 0.3 um wide, area 17.5 aF/um2, fringe 37.8 aF/um a side, and
* sidewall 50 aF/um to a neighbour 0.3 um away on each side (the kit's Magic extraction rules).
.subckt wire a vss um=100
Cw a vss {um*0.18f}
.ends wire
