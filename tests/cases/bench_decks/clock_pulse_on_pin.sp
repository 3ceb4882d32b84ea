* case: an ideal pulse straight on the slicers' clock pin
vdd vdd 0 dc {vdd}
vsp vp 0 dc 1.3
vsn vn 0 dc 1.3
rp vp vsp 428
rn vn vsn 428
vck0 ck0 0 pulse(0 {vdd} 0.2n 30p 30p 470p 1n)
xsde vsp vsn ck0 0 0 0 0 0 0 sde sdeb vdd 0 slicer_data
xwsde sde 0 wire um=20
