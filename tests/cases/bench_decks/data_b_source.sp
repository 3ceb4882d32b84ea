* case: PRBS on ctle1's input from B sources with no source impedance
vdd vdd 0 dc {vdd}
vpat pat 0 pwl(0 -1 0.5n -1 0.53n 1)
bip ip 0 v = {vcm_in} + 0.25*v(pat)
bin in 0 v = {vcm_in} - 0.25*v(pat)
x1 ip in m1p m1n hi hi 0 0 iba vdd 0 ctle1
xwm1p m1p 0 wire um=30
xwm1n m1n 0 wire um=30
x2 m1p m1n o2p o2n hi hi 0 0 0 ibb vdd 0 ctle2
