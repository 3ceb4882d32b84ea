* case: clkbuf from an ideal sine pair with no interpolator ahead of it
vdd vdd 0 dc {vdd}
vcki cki 0 sin(1.3 0.17 1G 0 0 -14.4)
vckn ckn 0 sin(1.3 0.17 1G 0 0 165.6)
xcb cki ckn ck0 ck180 vdd 0 clkbuf
xwck0 ck0 0 wire um=150
xwck180 ck180 0 wire um=150
