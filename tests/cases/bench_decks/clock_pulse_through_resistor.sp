* case: one ideal pulse through a fixed resistance, the same edges at every corner
vdd vdd 0 dc {vdd}
vck0 pk0 0 pulse(0 {vdd} 0.205n 90p 90p 410p 1n)
rck0 pk0 ck0 150
xwck0 ck0 0 wire um=150
xsde vsp vsn ck0 0 0 0 0 0 0 sde sdeb vdd 0 slicer_data
x2 m1p m1n vsp vsn hi hi 0 0 0 ibb vdd 0 ctle2
