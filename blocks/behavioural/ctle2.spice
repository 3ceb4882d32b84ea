* ctle2, behavioural view: one real zero and two poles, boost set by the code.
* H(s) = adc * (1 + kb * s*tz/(1 + s*tz)) / (1 + s/wp2), kb = kmax*code/15.
* The high-pass branch: hp = vd * s*tz/(1 + s*tz), tz = rz*cz. With cal = 1 the input is cut off and
* the outputs sit at their common mode, as the transistor view's steered tails leave them.
.subckt ctle2 inp inn outp outn b3 b2 b1 b0 cal ibias vdd vss
.param adc=0.6 kmax=1.6 rz=1k cz=0.32p rp=1k cp=0.064p ocm=1.25
Ba a vss V = (v(inp)-v(inn))*(v(cal)<v(vdd)/2)
Cz a hp {cz}
Rz hp vss {rz}
Bcode code vss V = 8*(v(b3)>v(vdd)/2) + 4*(v(b2)>v(vdd)/2) + 2*(v(b1)>v(vdd)/2) + (v(b0)>v(vdd)/2)
Bsum s vss V = {adc}*(v(a) + {kmax}*v(code)/15*v(hp))
Rp s o {rp}
Cp o vss {cp}
Bp outp vss V = {ocm} + v(o)/2
Bn outn vss V = {ocm} - v(o)/2
* 50 uA reference sunk as the transistor view does
Rib ibias vss 12k
* input capacitance budget of design review R6 (ctle2 is larger)
Cip inp vss 40f
Cin inn vss 40f
.ends ctle2
