* case: the slicer pins driven by controlled sources standing for ctle2
vdd vdd 0 dc {vdd}
vd d 0 pwl(0 -0.05 10n 0.05)
ep vsp 0 d 0 0.5
en vsn 0 d 0 -0.5
vck pk 0 pulse(0 {vdd} 0.2n 30p 30p 470p 1n)
xdrv pk ck vdd 0 clock_inverter
.subckt clock_inverter a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends clock_inverter
xs vsp vsn ck 0 0 0 0 0 0 sde sdeb vdd 0 slicer_data
