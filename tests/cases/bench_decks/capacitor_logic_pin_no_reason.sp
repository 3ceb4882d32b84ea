* case: ck250 loaded by a capacitor with no reason given
vdd vdd 0 dc {vdd}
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
xdiv ck0 ck180 rstb ld0 ld180 ck250 vdd 0 clkdiv4
xwck250 ck250 0 wire um=200
cck250 ck250 0 3.6f
