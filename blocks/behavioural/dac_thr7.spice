* dac_thr7, behavioural view: the transistor view's transfer at its pins (design review F1),
*   outp - outn = a*vdd*(2*code - 127)/128,  a = 0.170;  common mode 0.65*vdd (ratiometric, as the
*   transistor view's Rup/Rdn set it, and near ctle2's output common mode at every corner).
* That is +-0.304 V at tt (an LSB of 4.78 mV at the pins); through the threshold pair's gain k at ctle2's
* output common mode (1.02 / 1.13 / 0.96 at tt / ss / ff, thr bench) about +-309 mV at the input.
* The behavioural sa_latch takes k = 1.0, the transistor view's at tt.
.subckt dac_thr7 t6 t5 t4 t3 t2 t1 t0 outp outn vdd vss
.param a=0.170 rcm=0.65
Bc c vss V = 64*(v(t6)>v(vdd)/2) + 32*(v(t5)>v(vdd)/2) + 16*(v(t4)>v(vdd)/2) + 8*(v(t3)>v(vdd)/2)
+ + 4*(v(t2)>v(vdd)/2) + 2*(v(t1)>v(vdd)/2) + (v(t0)>v(vdd)/2)
Bp outp vss V = {rcm}*v(vdd) + {a}*v(vdd)*(v(c) - 63.5)/128
Bn outn vss V = {rcm}*v(vdd) - {a}*v(vdd)*(v(c) - 63.5)/128
.ends dac_thr7
