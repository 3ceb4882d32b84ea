* clkbuf, behavioural view: a limiting amplifier to rail-to-rail complements, 50 % duty by symmetry.
.subckt clkbuf inp inn ck0 ck180 vdd vss
.param k=40
Bl l vss V = tanh({k}*(v(inp)-v(inn)))
* about 25 ps edge and 40 ps delay
Rl l lf 1k
Cl lf vss 20f
B0 ck0 vss V = v(vdd)/2*(1 + v(lf))
B1 ck180 vss V = v(vdd)/2*(1 - v(lf))
.ends clkbuf
