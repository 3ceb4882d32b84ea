* case: the bench-side include read, but ck180 held by an ideal pulse over its driver
.include lane_clocks.spice
vdd vdd 0 dc {vdd}
vsp vp 0 dc 1.3
vsn vn 0 dc 1.3
rp vp vsp 428
rn vn vsn 428
vbp bp 0 pulse({vdd} 0 0.2n 30p 30p 470p 1n)
vbn bn 0 pulse(0 {vdd} 0.2n 30p 30p 470p 1n)
xck bp bn ck0 ck180x vdd 0 cknets
vck180 ck180 0 pulse({vdd} 0 0.2n 30p 30p 470p 1n)
xsde vsp vsn ck0 0 0 0 0 0 0 sde sdeb vdd 0 slicer_data
xsdo vsp vsn ck180 0 0 0 0 0 0 sdo sdob vdd 0 slicer_data
xwsde sde 0 wire um=20
xwsdo sdo 0 wire um=20
