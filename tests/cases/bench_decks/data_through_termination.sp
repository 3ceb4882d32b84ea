* case: the far end through the channel's 50 ohm into the termination's 50 ohm at the lane's common mode
vdd vdd 0 dc {vdd}
* static level
vcm cm 0 dc {vcm_in}
vpat pat 0 pwl(0 -1 0.5n -1 0.53n 1)
btp tp 0 v = {vcm_in} + 0.5*v(pat)
btn tn 0 v = {vcm_in} - 0.5*v(pat)
rtp tp ip 50
rtn tn in 50
rcp ip cm 50
rcn in cm 50
x1 ip in m1p m1n hi hi 0 0 iba vdd 0 ctle1
