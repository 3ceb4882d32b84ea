* sa_latch: StrongARM slicer of comet-rx with a threshold pair, series input gates and an SR latch out.
* Decides while ck is high, resets while ck is low.
*   outp = 1 iff (inp - inn) + k*(trp - trn) > 0,  k = threshold pair over input pair.
* k is set by the widths (2 : 4 um) and by the two pairs' overdrives: with trp/trn at 1.30 V it is
* 0.8 at a 1.3 V input common mode, 0.53 at 1.45 V (ss) and up to 2.3 at 1.1 V (tt) (scratch balance
* runs): the DACs' spans are sized at its weakest.
* Inputs: common mode 1.1 to 1.45 V. trp/trn: common mode about 1.3 V from dac_trim6 / dac_thr7.
* Figures (scratch decks, schematic, 5 fF on each output, input common mode 1.3 V, trp = trn = 1.3 V,
* 1 GHz clock with 30 ps edges): clock (vdd/2) to the later output (vdd/2), tt / ss / ff (first cut;
* after the second offset attempt's switch change only 10 mV at ss was rerun: 203 ps):
*   40 mV in 145 / 178 / 117 ps;  10 mV 167 / 205 / 132 ps;  1 mV 203 / 251 / 158 ps;
*   0.3 mV 221 / 279 / 170 ps (alternating +-0.3 mV decides right every cycle: no hysteresis seen).
* Supply 87 to 102 uA at 1 GHz with alternating data (clock input charge not included; first cut). Input
* capacitance at 1 GHz, tt, pins at 1.27 V: 7.5 fF with ck low, 10.8 fF with ck high (ac from
* the pin; first cut 7.8 / 10.9). These figures include the cal network (shorting gates, 2 x 52 kohm
* and 1 pF to a vref) that the slicer had until its trim moved to ctle2, and were not rerun.
* Internal names: gp gn (pair gates), rp rn (regeneration nodes; rn falls when the p side wins), sp sn
* (buffered, rise when that side wins), spb snb, dp dn (pair drains), s (tail).
.subckt sa_latch inp inn trp trn ck outp outn vdd vss

* --- series gates, pin to pair gate, always on. PMOS only (Vsg >= 1.1 V over the 1.1 to 1.45 V
* common mode): 9.0 / 4.9 / 3.4 kohm at 1.10 / 1.27 / 1.45 V (tt, DC, scratch deck; the first cut's
* PMOS + lvt NMOS pair gave 9.2 / 5.9 / 4.1), with ~7 fF of gate behind it: a pole at 2.5 GHz or more.
* The clock's kick (gates sag by up to 0.4 V at ck rising) is recharged through this gate while the pair
* integrates, so any mismatch of its resistance is an input offset that only operation sees. An lvt NMOS
* in parallel (first cut) turned on hard only during the sag, at a small overdrive: its mismatch set
* several mV of the operating offset (design note on the second offset attempt). 1.5 um PMOS takes the
* NMOS's place at no more input capacitance. They stay though calibration no longer opens them: they
* are part of the operating state the trim is found in (design review T2).
xsgp  gp vss  inp vdd sky130_fd_pr__pfet_01v8     w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsgn  gn vss  inn vdd sky130_fd_pr__pfet_01v8     w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* --- StrongARM core
* tail: nfet_01v8, wide so the pair's sources fall fast at ck rising (W 6 -> 10 took 12 ps off
* clock-to-output at ss; beyond 10 it stops paying)
xmt s ck vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* input pair, lvt: W*L = 0.72 um^2 sets sigma(dVt) = 5.456 mV*um/sqrt(0.72) = 6.4 mV a device
* (kit mismatch parameter). Gate: Cgg/W 1.20 fF/um at L 0.15 and 1.75 at L 0.25 (sizing table,
* nfet_01v8_lvt tt, gm/ID 10), ~1.36 at L 0.18: 5.4 fF a side, inside the lane's ~10 fF budget with
* the series gate's junctions. L 0.18 rather than 0.15: 17 % less sigma for 13 % more gate.
xmip dp gp s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmin dn gn s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
* threshold pair, lvt, on the same drains and tail (trp on the inp side). W 2.8: with the junctions in,
* W 2 gave k 0.57 / 0.54 (data / error probes, tt balance deck) and the error span fell to +-207 mV;
* 2.8 gives 0.86 / 0.84. Its mismatch adds k*7.7 mV*sqrt(2) = 9.2 mV input-referred.
xmtp dp trp s vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.18 ad=0.812 as=0.812 pd=6.18 ps=6.18
xmtn dn trn s vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.18 ad=0.812 as=0.812 pd=6.18 ps=6.18
* cross-coupled latch: NMOS on the pair drains, PMOS to vdd. Regeneration at ss sets the delay:
* n 2 -> 3 and p 1.5 -> 2 took 10 ps off; wider adds its own load and gains nothing (scratch runs, ss)
xmnp rn rp dp vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmnn rp rn dn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmpp rn rp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpn rp rn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* reset to vdd while ck is low: regeneration nodes and pair drains (no memory of the last decision)
xmr1 rn ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr2 rp ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr3 dp ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmr4 dn ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* --- output latch. Only buffered copies of rn/rp touch it, so rn/rp see the same load at every
* decision whatever state is held (a NAND SR latch straight on rn/rp, and output drivers gated by
* rn/rp, both left a state-dependent Miller load there: a wrong decision at ff with 10 mV in; design
* note on the output latch's load). sp/sn rise when the p/n side wins, spb/snb fall.
* The winning side's output is pulled up by its own spb/snb, the other pulled down by sp/sn: both
* outputs move in parallel, neither waits for the other (a cross-coupled SR released the second
* output 90 ps after the first at ss). Weak keepers hold the state while sp = sn = 0 (reset).
* first buffers: rn/rp sit near 0.9 V through the common-mode fall; a slight PMOS skew fires them as
* soon as regeneration pulls one side away (1.2/0.5)
xbpp sp rn vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xbpn sp rn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbnp sn rp vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xbnn sn rp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* second buffers, NMOS-skewed: only their falling edge is timed (it starts the pull-up); they rise
* during reset, with 500 ps to do it. Skew took the later output from 230 to 206 ps at ss, 10 mV.
xcpp spb sp vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xcpn spb sp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcnp snb sn vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xcnn snb sn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* drivers: a deser4 input (one minimum transmission gate) and wiring, ~5 fF, each way
xdpu outp spb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdpd outp sn  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdnu outn snb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdnd outn sp  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* keepers: long narrow inverters, a small fraction of the drivers
xkpp outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkpn outp outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xknp outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xknn outn outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends sa_latch
