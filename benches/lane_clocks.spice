* LANE CLOCK DRIVE
* clkbuf's third stage, its latch, the two drivers and the clocks' latch, device for device (clkbuf
* at its present sizes): each corner gives the clock nets its own edges and output resistance.
.subckt ckdrive cp cn ck0 ck180 vdd vss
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
.ends ckdrive

* DESERIALISER AND DIVIDER CLOCK PINS
* The block's own first two clock inverters (deser4: ckb, ckd; clkdiv4: c0b, c0d or c1b, c1d). The
* flip-flops behind them reach the pin only through the first inverter's gate-drain capacitance.
.subckt ckpin a vdd vss wn=1.26 wp=2.52
xn1 b a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp1 b a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xn2 c b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp2 c b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends ckpin

* LANE CLOCK NETS
* ck0 and ck180 as rx_lane has them: the drive, 150 um of wire each, two deserialisers and the
* divider on each. The four slicers are the deck's own.
.subckt cknets cp cn ck0 ck180 vdd vss
xd cp cn ck0 ck180 vdd vss ckdrive
xw0 ck0 vss wire um=150
xw180 ck180 vss wire um=150
xde ck0 vdd vss ckpin
xee ck0 vdd vss ckpin
xdo ck180 vdd vss ckpin
xeo ck180 vdd vss ckpin
xdv0 ck0 vdd vss ckpin
xdv1 ck180 vdd vss ckpin wn=0.84 wp=1.68
.ends cknets
