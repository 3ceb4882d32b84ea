* LANE CLOCK DRIVE
* clkbuf from stage 2 on, device for device: stages 2 and 3, stage 3's latch, the two drivers and
* the clocks' latch. An ideal edge pair at bp, bn stands for the limiter and stage 1; stage 2
* restores it, so each corner gives the clock nets its own edges and output resistance. bp falling
* makes ck0 rise. With the lane's loads, ck0 rises in 65 / 76 / 53 ps and falls in 43 / 55 / 33 ps
* at tt / ss / ff (20 to 80 %), against 70 / 79 / 60 and 42 / 54 / 31 ps from clkbuf itself (design
* note "offset and slicer_cm benches: driven and loaded as in the lane"). The drivers alone were 9 to
* 16 ps fast at every corner, so the copy starts at stage 2.
.subckt clkbuf_drive bp bn ck0 ck180 vdd vss
xs2pp cp bp vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xs2pn cp bp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2np cn bn vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xs2nn cn bn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3pp dp cp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs3pn dp cp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs3np dn cn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs3nn dn cn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xx3ap dn dp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xx3an dn dp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xx3bp dp dn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xx3bn dp dn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs4pp ck0 dp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs4pn ck0 dp vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs4np ck180 dn vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs4nn ck180 dn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xx4ap ck180 ck0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xx4an ck180 ck0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xx4bp ck0 ck180 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xx4bn ck0 ck180 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends clkbuf_drive

* DESERIALISER AND DIVIDER CLOCK PINS
* Each pin drives one inverter of the block's own size (deser4: ckb, clkdiv4: c0b or c1b). What lies
* behind it reaches the pin only through its gate-drain capacitance, so it is a capacitor here, about
* 1.8 fF a um of gate with the drains: a deserialiser's 16 shift-register gates and its next 3x
* inverter (20 fF), the divider's three flip-flops and a 3x inverter on ck0 (18 fF), one flip-flop
* and a 2x inverter on ck180 (10 fF).
.subckt ckpin a vdd vss wn=1.26 wp=2.52 cload=20f
xn b a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp b a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
cb b vss {cload}
.ends ckpin

* DESERIALISER DATA PIN
* The first flip-flop's master transmission gate into its master node. The gate is open while ck is
* high, when the slicer's output moves, so it is held open.
.subckt dpin d vdd vss
xtmn d vdd m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtmp d vss m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* master inverter and keeper
cm m vss 4f
.ends dpin

* LANE CLOCK NETS
* ck0 and ck180 as rx_lane has them: the drive, 150 um of wire each, two deserialisers and the
* divider on each. The four slicers are the deck's own.
.subckt cknets bp bn ck0 ck180 vdd vss
xd bp bn ck0 ck180 vdd vss clkbuf_drive
xw0 ck0 vss wire um=150
xw180 ck180 vss wire um=150
xde ck0 vdd vss ckpin
xee ck0 vdd vss ckpin
xdo ck180 vdd vss ckpin
xeo ck180 vdd vss ckpin
xdv0 ck0 vdd vss ckpin cload=18f
xdv1 ck180 vdd vss ckpin wn=0.84 wp=1.68 cload=10f
.ends cknets
