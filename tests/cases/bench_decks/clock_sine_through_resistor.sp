* case: an ideal sine through a resistor standing for the interpolator's output
vdd vdd 0 dc {vdd}
vcki gi 0 sin(1.3 0.17 1G 0 0 0)
vckn gn 0 sin(1.3 -0.17 1G 0 0 0)
ri gi cki 400
rn gn ckn 400
xcb cki ckn ck0 ck180 vdd 0 clkbuf
