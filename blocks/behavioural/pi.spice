* pi, behavioural view: the weighted sum of the I and Q clocks that the current-steering cells make.
* out = g * (sI * nI/16 * (ckip - ckin) + sQ * (16 - nI)/16 * (ckqp - ckqn)), codes as docs/interfaces.md.
.subckt pi ckip ckin ckqp ckqn isgn qsgn w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0 ibias
+ outp outn vdd vss
.param g=1.2 ocm=1.3
Bni ni vss V = (v(w15)>v(vdd)/2) + (v(w14)>v(vdd)/2) + (v(w13)>v(vdd)/2) + (v(w12)>v(vdd)/2)
+ + (v(w11)>v(vdd)/2) + (v(w10)>v(vdd)/2) + (v(w9)>v(vdd)/2) + (v(w8)>v(vdd)/2)
+ + (v(w7)>v(vdd)/2) + (v(w6)>v(vdd)/2) + (v(w5)>v(vdd)/2) + (v(w4)>v(vdd)/2)
+ + (v(w3)>v(vdd)/2) + (v(w2)>v(vdd)/2) + (v(w1)>v(vdd)/2) + (v(w0)>v(vdd)/2)
Bsi si vss V = 1 - 2*(v(isgn)>v(vdd)/2)
Bsq sq vss V = 1 - 2*(v(qsgn)>v(vdd)/2)
Bo o vss V = {g}*(v(si)*v(ni)/16*(v(ckip)-v(ckin)) + v(sq)*(16-v(ni))/16*(v(ckqp)-v(ckqn)))
* output pole of the load (about 5 GHz)
Ro o of 1k
Co of vss 30f
Bp outp vss V = {ocm} + v(of)/2
Bn outn vss V = {ocm} - v(of)/2
Rib ibias vss 12k
.ends pi
