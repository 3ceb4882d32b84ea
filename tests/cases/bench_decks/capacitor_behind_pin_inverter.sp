* case: each clock pin as the block's own input inverter, what lies behind it a capacitor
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
.subckt ckpin a y vdd vss wn=1.26 wp=2.52
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends ckpin
xde ck0 deb vdd 0 ckpin
xdv0 ck0 dv0b vdd 0 ckpin
cde deb 0 20f
cdv0 dv0b 0 18f
