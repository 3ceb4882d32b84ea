* case: a bench-side include that is not there, so the clock nets it would hold are unread
.include lane_clock_nets.spice
vdd vdd 0 dc {vdd}
vsp vp 0 dc 1.3
vsn vn 0 dc 1.3
rp vp vsp 428
rn vn vsn 428
vbp bp 0 pulse({vdd} 0 0.2n 30p 30p 470p 1n)
vbn bn 0 pulse(0 {vdd} 0.2n 30p 30p 470p 1n)
xck bp bn ck0 ck180 vdd 0 cknets
xsde vsp vsn ck0 0 0 0 0 0 0 sde sdeb vdd 0 slicer_data
xwsde sde 0 wire um=20
