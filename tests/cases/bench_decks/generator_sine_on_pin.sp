* case: the I/Q sines straight on the interpolator's inputs, with no source impedance
vdd vdd 0 dc {vdd}
vip ckip 0 sin(1.3 0.15 1g 0 0 0)
vin ckin 0 sin(1.3 -0.15 1g 0 0 0)
vqp ckqp 0 sin(1.3 0.15 1g 0 0 -90)
vqn ckqn 0 sin(1.3 -0.15 1g 0 0 -90)
xpi ckip ckin ckqp ckqn isgn qsgn w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0 ibias pip pin vdd 0 pi
xcb pip pin ck0 ck180 vdd 0 clkbuf
