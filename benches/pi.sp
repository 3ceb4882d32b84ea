comet-rx pi bench: I/Q -> pi -> clkbuf -> lane load, all 64 codes in one run
*
* What it measures (figures printed by pi_post.py from the wrdata file this deck writes):
*   max_step_ps, min_step_ps  over the 64 code steps, wrap 63 -> 0 included; phase of code c is
*                             the first ck0 rising crossing of vdd/2 in the last period of the code,
*                             less the I source's rising zero crossing in that period, modulo 1 ns
*   duty_pct                  ck0 duty cycle of the code farthest from 50 % (last full period)
*   ck_delay_ps               code 0: I zero crossing to ck0 rising at vdd/2
*   pi_ma, clkbuf_ma, supply_ma  mean supply currents over the run (pi includes its 50 uA bias)
*   pi_amp_mv                 smallest pi output amplitude a side over the codes
* Codes: B-sources decode c = floor((time - 4 ns) / 4 ns) mod 64 into isgn, qsgn, w15..w0 exactly as
* the interfaces' pi table (pi_decode): 4 periods a code, 64 codes, after a 4 ns lead-in at code 0
* (the clock buffer's large-signal bias settles over the first few periods from the operating
* point), 260 ns in one run.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../blocks/pi.spice
.include ../blocks/clkbuf.spice

* supplies: the pi and the clock buffer on their own sources so that each current is read
vddp vddp 0 {vdd}
vddb vddb 0 {vdd}
ibias vddp ibias 50u

* bench I/Q: 1 GHz sines, 0.6 Vppd around 1.3 V, Q lagging I by 90 degrees
vip ckip 0 sin(1.3  0.15 1g 0 0 0)
vin ckin 0 sin(1.3 -0.15 1g 0 0 0)
vqp ckqp 0 sin(1.3  0.15 1g 0 0 -90)
vqn ckqn 0 sin(1.3 -0.15 1g 0 0 -90)

* code decode (pi_decode): c = 16 q + k; isgn = q in {1, 2}; qsgn = q in {2, 3};
* nI = 16 - k in even quadrants, k in odd ones; wj = 1 for j < nI (thermometer from unit 0)
bc  c  0 V = max(floor(time/4e-9) - 1, 0) - 64*floor(max(floor(time/4e-9) - 1, 0)/64)
bq  q  0 V = floor(v(c)/16 + 1e-6)
bk  k  0 V = v(c) - 16*v(q)
bni ni 0 V = (v(q) < 0.5 || (v(q) > 1.5 && v(q) < 2.5)) ? 16 - v(k) : v(k)
bis isgn 0 V = (v(q) > 0.5 && v(q) < 2.5) ? {vdd} : 0
bqs qsgn 0 V = (v(q) > 1.5) ? {vdd} : 0
bw15 w15 0 V = (v(ni) > 15.5) ? {vdd} : 0
bw14 w14 0 V = (v(ni) > 14.5) ? {vdd} : 0
bw13 w13 0 V = (v(ni) > 13.5) ? {vdd} : 0
bw12 w12 0 V = (v(ni) > 12.5) ? {vdd} : 0
bw11 w11 0 V = (v(ni) > 11.5) ? {vdd} : 0
bw10 w10 0 V = (v(ni) > 10.5) ? {vdd} : 0
bw9  w9 0 V = (v(ni) > 9.5) ? {vdd} : 0
bw8  w8 0 V = (v(ni) > 8.5) ? {vdd} : 0
bw7  w7 0 V = (v(ni) > 7.5) ? {vdd} : 0
bw6  w6 0 V = (v(ni) > 6.5) ? {vdd} : 0
bw5  w5 0 V = (v(ni) > 5.5) ? {vdd} : 0
bw4  w4 0 V = (v(ni) > 4.5) ? {vdd} : 0
bw3  w3 0 V = (v(ni) > 3.5) ? {vdd} : 0
bw2  w2 0 V = (v(ni) > 2.5) ? {vdd} : 0
bw1  w1 0 V = (v(ni) > 1.5) ? {vdd} : 0
bw0  w0 0 V = (v(ni) > 0.5) ? {vdd} : 0

xpi ckip ckin ckqp ckqn isgn qsgn w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0
+ ibias pio pin vddp 0 pi
xcb pio pin ck0 ck180 vddb 0 clkbuf

* lane load a phase: two sa_latch clocks (15 fF each), deser4 (10 fF), clkdiv4 (10 fF)
cl0   ck0   0 50f
cl180 ck180 0 50f

.options klu
.control
set num_threads=1
* Time steps of at most 10 ps: a 4 ps limit moves no code step by more than 0.06 ps and ck_delay_ps
* by 0.4 ps, at two to three times the cost (docs/notes/pi-bench-time-grid.md).
tran 4p 260n 0 10p
set wr_vecnames
set wr_singlescale
wrdata pi_wave.txt v(vddp) v(ckip) v(ckin) v(pio) v(pin) v(ck0) v(ck180) v(c) i(vddp) i(vddb)
.endc
.end
