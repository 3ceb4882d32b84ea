* rx_lane: one receiver lane, pad to the four 4-bit nibbles that the logic captures on ck250.
* Inner nets the lane bench probes: vsp/vsn (data-slicer inputs), ck0/ck180 (slicer clocks), sde/sdo
* (data slicer outputs, even/odd), xde.s0..s3 (shift nodes), ld0/ld180.
* Ports: pads; bench I/Q clocks; ctle codes a3..a0, c3..c0; interpolator isgn qsgn w15..w0; data trims
* te5..te0 (even) to5..to0 (odd); error thresholds he6..he0 (even) ho6..ho0 (odd); cal; rstb;
* references ib1 ib2 ibpi; the nibbles (data even, data odd, error even, error odd); ck250.
.subckt rx_lane padp padn ckip ckin ckqp ckqn
+ a3 a2 a1 a0 c3 c2 c1 c0
+ isgn qsgn w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0
+ te5 te4 te3 te2 te1 te0 to5 to4 to3 to2 to1 to0
+ he6 he5 he4 he3 he2 he1 he0 ho6 ho5 ho4 ho3 ho2 ho1 ho0
+ cal rstb ib1 ib2 ibpi
+ deq3 deq2 deq1 deq0 doq3 doq2 doq1 doq0 eeq3 eeq2 eeq1 eeq0 eoq3 eoq2 eoq1 eoq0 ck250
+ vdd vss
Xafe padp padn vsp vsn a3 a2 a1 a0 c3 c2 c1 c0 cal ib1 ib2 vdd vss rx_afe
Xpi ckip ckin ckqp ckqn isgn qsgn w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0 ibpi
+ pip pin vdd vss pi
Xcb pip pin ck0 ck180 vdd vss clkbuf
* data and error slicers of one phase share a clock: even on ck0, odd on ck180
Xsde vsp vsn ck0 te5 te4 te3 te2 te1 te0 sde sdeb vdd vss slicer_data
Xsdo vsp vsn ck180 to5 to4 to3 to2 to1 to0 sdo sdob vdd vss slicer_data
Xsee vsp vsn ck0 he6 he5 he4 he3 he2 he1 he0 see seeb vdd vss slicer_err
Xseo vsp vsn ck180 ho6 ho5 ho4 ho3 ho2 ho1 ho0 seo seob vdd vss slicer_err
Xdiv ck0 ck180 rstb ld0 ld180 ck250 vdd vss clkdiv4
Xde sde ck0 ld0 deq3 deq2 deq1 deq0 vdd vss deser4
Xdo sdo ck180 ld180 doq3 doq2 doq1 doq0 vdd vss deser4
Xee see ck0 ld0 eeq3 eeq2 eeq1 eeq0 vdd vss deser4
Xeo seo ck180 ld180 eoq3 eoq2 eoq1 eoq0 vdd vss deser4
* WIRES (lengths in um)
* ctle2 to the four slicers, one column of them beside it
Xwvsp vsp vss wire um=100
Xwvsn vsn vss wire um=100
* pi to clkbuf, abutted
Xwpip pip vss wire um=20
Xwpin pin vss wire um=20
* clkbuf to two slicers, two deserialisers and the divider
Xwck0 ck0 vss wire um=150
Xwck180 ck180 vss wire um=150
* divider to two deserialisers
Xwld0 ld0 vss wire um=80
Xwld180 ld180 vss wire um=80
* each slicer to its deserialiser
Xwsde sde vss wire um=20
Xwsdo sdo vss wire um=20
Xwsee see vss wire um=20
Xwseo seo vss wire um=20
* deserialisers and divider to the logic: 100 um to its edge, then the flow's own route to the
* pins (placement estimate at the clock tree step: 1.0 to 6.0 fF a word net, 12.7 fF for ck250)
Xwdeq3 deq3 vss wire um=135
Xwdeq2 deq2 vss wire um=135
Xwdeq1 deq1 vss wire um=135
Xwdeq0 deq0 vss wire um=135
Xwdoq3 doq3 vss wire um=135
Xwdoq2 doq2 vss wire um=135
Xwdoq1 doq1 vss wire um=135
Xwdoq0 doq0 vss wire um=135
Xweeq3 eeq3 vss wire um=135
Xweeq2 eeq2 vss wire um=135
Xweeq1 eeq1 vss wire um=135
Xweeq0 eeq0 vss wire um=135
Xweoq3 eoq3 vss wire um=135
Xweoq2 eoq2 vss wire um=135
Xweoq1 eoq1 vss wire um=135
Xweoq0 eoq0 vss wire um=135
Xwck250 ck250 vss wire um=170

* LOGIC INPUT PINS
* What the flow puts on these nets (flow/config.mk, 4_cts): each word bit goes with no port buffer
* (flow/place_ports.tcl) to the D pins of two sky130_fd_sc_hd__edfxtp_1, the gearbox's word
* registers; ck250 goes to the clock tree's root, a sky130_fd_sc_hd__clkbuf_16. Each pin is the kit
* cell's own devices on it, sized as the kit's netlist has them, with this project's junction areas;
* the rest of the cell reaches the pin only through their gates. By their charge at tt they give
* 1.33 fF on D and 6.84 fF on A against Liberty's 1.80 and 7.40 fF: the kit's netlist carries none of
* the cells' own wiring, about 1 fF of a word net's 28 fF.
.subckt logic_dpin d vdd vss
* edfxtp_1's D into its mux, DE high (D selected): X5 and X28 on D, X6 and X12 to the rails
x5 m d pu vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
x6 pu vss vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
x28 m d pd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
x12 pd vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends logic_dpin
.subckt logic_ckroot a vdd vss
* clkbuf_16's first stage: four pfet_01v8_hvt 1.0 and four nfet_01v8 0.42 on A
xp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4 mult=4
.ends logic_ckroot
Xpdeq3a deq3 vdd vss logic_dpin
Xpdeq3b deq3 vdd vss logic_dpin
Xpdeq2a deq2 vdd vss logic_dpin
Xpdeq2b deq2 vdd vss logic_dpin
Xpdeq1a deq1 vdd vss logic_dpin
Xpdeq1b deq1 vdd vss logic_dpin
Xpdeq0a deq0 vdd vss logic_dpin
Xpdeq0b deq0 vdd vss logic_dpin
Xpdoq3a doq3 vdd vss logic_dpin
Xpdoq3b doq3 vdd vss logic_dpin
Xpdoq2a doq2 vdd vss logic_dpin
Xpdoq2b doq2 vdd vss logic_dpin
Xpdoq1a doq1 vdd vss logic_dpin
Xpdoq1b doq1 vdd vss logic_dpin
Xpdoq0a doq0 vdd vss logic_dpin
Xpdoq0b doq0 vdd vss logic_dpin
Xpeeq3a eeq3 vdd vss logic_dpin
Xpeeq3b eeq3 vdd vss logic_dpin
Xpeeq2a eeq2 vdd vss logic_dpin
Xpeeq2b eeq2 vdd vss logic_dpin
Xpeeq1a eeq1 vdd vss logic_dpin
Xpeeq1b eeq1 vdd vss logic_dpin
Xpeeq0a eeq0 vdd vss logic_dpin
Xpeeq0b eeq0 vdd vss logic_dpin
Xpeoq3a eoq3 vdd vss logic_dpin
Xpeoq3b eoq3 vdd vss logic_dpin
Xpeoq2a eoq2 vdd vss logic_dpin
Xpeoq2b eoq2 vdd vss logic_dpin
Xpeoq1a eoq1 vdd vss logic_dpin
Xpeoq1b eoq1 vdd vss logic_dpin
Xpeoq0a eoq0 vdd vss logic_dpin
Xpeoq0b eoq0 vdd vss logic_dpin
Xpck250 ck250 vdd vss logic_ckroot
.ends rx_lane
