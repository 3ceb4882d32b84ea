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
.ends rx_lane
