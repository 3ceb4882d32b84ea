* case: an ideal pulse into a copy of clkbuf's drivers with their cross-coupling
vdd vdd 0 dc {vdd}
.subckt clkbuf_driver dp dn ck0 ck180 vdd vss
xs4pp ck0   dp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs4pn ck0   dp vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs4np ck180 dn vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs4nn ck180 dn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xx4ap ck180 ck0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xx4an ck180 ck0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xx4bp ck0 ck180 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xx4bn ck0 ck180 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends clkbuf_driver
vdp dp 0 pulse({vdd} 0 0.15n 40p 40p 460p 1n)
vdn dn 0 pulse(0 {vdd} 0.15n 40p 40p 460p 1n)
xdrv dp dn ck0 ck180 vdd 0 clkbuf_driver
xwck0 ck0 0 wire um=150
xwck180 ck180 0 wire um=150
xsde vsp vsn ck0 0 0 0 0 0 0 sde sdeb vdd 0 slicer_data
xsdo vsp vsn ck180 0 0 0 0 0 0 sdo sdob vdd 0 slicer_data
x2 m1p m1n vsp vsn hi hi 0 0 0 ibb vdd 0 ctle2
