* case: a DC source in series with ctle2's outputs adds a differential at the slicer pins
vdd vdd 0 dc {vdd}
x2 m1p m1n o2p o2n hi hi 0 0 0 ibb vdd 0 ctle2
vbp vsp o2p dc 0
vbn vsn o2n dc 0
xwsp vsp 0 wire um=100
xwsn vsn 0 wire um=100
vip gip 0 sin(1.3 0.15 1g 0 0 0)
vin gin 0 sin(1.3 -0.15 1g 0 0 0)
vqp gqp 0 sin(1.3 0.15 1g 0 0 -90)
vqn gqn 0 sin(1.3 -0.15 1g 0 0 -90)
rip gip ckip 50
rin gin ckin 50
rqp gqp ckqp 50
rqn gqn ckqn 50
xpi ckip ckin ckqp ckqn isgn qsgn w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0 ibias pip pin vdd 0 pi
xcb pip pin ck0 ck180 vdd 0 clkbuf
xsde vsp vsn ck0 0 0 0 0 0 0 sde sdeb vdd 0 slicer_data
xsee vsp vsn ck0 0 0 0 0 0 0 0 see seeb vdd 0 slicer_err
