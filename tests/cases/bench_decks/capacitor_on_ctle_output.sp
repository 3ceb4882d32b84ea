* case: the four slicers on ctle2's outputs as lumped capacitors
vdd vdd 0 dc {vdd}
x2 m1p m1n o2p o2n hi hi 0 0 0 ibb vdd 0 ctle2
xwo2p o2p 0 wire um=100
xwo2n o2n 0 wire um=100
cslp o2p 0 40f
csln o2n 0 40f
