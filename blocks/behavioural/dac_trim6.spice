* dac_trim6, behavioural view: outp - outn = lsb*(code - 31.5), around 0.65 vdd as the transistor view
* (lsb = 0.050*vdd/32, 2.8 mV at tt).
.subckt dac_trim6 t5 t4 t3 t2 t1 t0 outp outn vdd vss
.param lsb={0.05*vdd/32} cm={0.65*vdd}
Bc c vss V = 32*(v(t5)>v(vdd)/2) + 16*(v(t4)>v(vdd)/2) + 8*(v(t3)>v(vdd)/2) + 4*(v(t2)>v(vdd)/2)
+ + 2*(v(t1)>v(vdd)/2) + (v(t0)>v(vdd)/2)
Bp outp vss V = {cm} + {lsb}*(v(c) - 31.5)/2
Bn outn vss V = {cm} - {lsb}*(v(c) - 31.5)/2
.ends dac_trim6
