* case: ctle1's input held by a small-signal source stacked on a common-mode source
vdd vdd 0 dc {vdd}
vcm cm 0 dc {vcm_in}
vsig ip cm dc 0 ac 0.5
x1 ip cm m1p m1n hi hi 0 0 iba vdd 0 ctle1
