* sa_latch: StrongARM slicer of comet-rx with a threshold pair, input-shorting calibration gates and an
* SR latch out. Decides while ck is high, resets while ck is low.
*   outp = 1 iff (inp - inn) + k*(trp - trn) > 0,  k = threshold pair over input pair.
* k is set by the widths (2 : 4 um) and by the two pairs' overdrives: with trp/trn at 1.30 V it is
* 0.8 at a 1.3 V input common mode, 0.53 at 1.45 V (ss) and up to 2.3 at 1.1 V (tt) (scratch balance
* runs): the DACs' spans are sized at its weakest.
* cal = 1: the series gates open and the pair's gates are shorted to vref, the midpoint of this
* slicer's own input pins (2 x 50 kohm res_high_po, MIM filter), so the reference follows ctle2's output
* common mode at every corner and nothing is shorted on ctle2's output (design review R3).
* Inputs: common mode 1.1 to 1.45 V. trp/trn: common mode about 1.3 V from dac_trim6 / dac_thr7.
* Figures (scratch decks, schematic, 5 fF on each output, input common mode 1.3 V, trp = trn = 1.3 V,
* 1 GHz clock with 30 ps edges): clock (vdd/2) to the later output (vdd/2), tt / ss / ff (first cut;
* after the second offset attempt's switch change only 10 mV at ss was rerun: 203 ps):
*   40 mV in 145 / 178 / 117 ps;  10 mV 167 / 205 / 132 ps;  1 mV 203 / 251 / 158 ps;
*   0.3 mV 221 / 279 / 170 ps (alternating +-0.3 mV decides right every cycle: no hysteresis seen).
* Supply 87 to 102 uA at 1 GHz with alternating data (clock input charge not included; first cut). Input
* capacitance at 1 GHz, tt, cal = 0, pins at 1.27 V: 7.5 fF with ck low, 10.8 fF with ck high (ac from
* the pin; first cut 7.8 / 10.9).
* Internal names: gp gn (pair gates), vref (cal reference), rp rn (regeneration nodes; rn falls when
* the p side wins), sp sn (buffered, rise when that side wins), spb snb, dp dn (pair drains), s (tail), calb.
.subckt sa_latch inp inn trp trn ck cal outp outn vdd vss

* --- cal control: calb = not cal (min inverter, static)
xcip calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xcin calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* --- series gates, pin to pair gate; on while cal = 0. PMOS only (Vsg >= 1.1 V over the 1.1 to 1.45 V
* common mode): 9.0 / 4.9 / 3.4 kohm at 1.10 / 1.27 / 1.45 V (tt, DC, scratch deck; the first cut's
* PMOS + lvt NMOS pair gave 9.2 / 5.9 / 4.1), with ~7 fF of gate behind it: a pole at 2.5 GHz or more.
* The clock's kick (gates sag by up to 0.4 V at ck rising) is recharged through this gate while the pair
* integrates, so any mismatch of its resistance is an input offset that only operation sees. An lvt NMOS
* in parallel (first cut) turned on hard only during the sag, at a small overdrive: its mismatch set
* several mV of the operating offset (design note on the second offset attempt). 1.5 um PMOS takes the
* NMOS's place at no more input capacitance.
xsgp  gp cal  inp vdd sky130_fd_pr__pfet_01v8     w=1.5 l=0.15
xsgn  gn cal  inn vdd sky130_fd_pr__pfet_01v8     w=1.5 l=0.15

* --- cal reference: midpoint of the pins through 2 x ~52 kohm (res_high_po w=0.35, l=52: 995 ohm/um
* + 0.96 kohm of heads at tt); 4 slicers load ctle2 with 26 kohm differential, nothing against its
* 428 ohm loads. The MIM holds vref against the clock's kick on the shorted gates: 200 fF left vref
* 20 mV high at the start of a decision and a 40 mV common-mode error at the gates; 1 pF (22.4 um
* square) brings it to 17 mV (slicer_cm bench, tt; 17.5 / 16.7 / 18.9 mV at tt / ss / ff with the
* second offset attempt's switches). tau = 26 ns: vref follows ctle2's common mode, not the data.
xrcp inp vref vss sky130_fd_pr__res_high_po w=0.35 l=52
xrcn inn vref vss sky130_fd_pr__res_high_po w=0.35 l=52
xccm vref vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
* --- shorting gates, on while cal = 1: each pair gate to vref, and the gates to each other. Every clock
* kicks the gates (+-0.3 V) and the recharge current flows through these switches; any mismatch between
* the two vref switches then leaves a differential at the gates that only the calibration sees (design
* note on the second offset attempt). So the gate-to-gate short is the strong one (2.5 um, Vsg >= 1.1 V)
* and holds that differential down, and the vref switches only set the common mode (1.5 um each). PMOS
* only: an lvt NMOS here turns on hard only during the sag, at a small overdrive, and is the worst matched
* part of the path. Junctions on the gates as before: 10.82 fF input capacitance (tt, ck high).
xshp  gp calb vref vdd sky130_fd_pr__pfet_01v8     w=1.5 l=0.15
xshn  gn calb vref vdd sky130_fd_pr__pfet_01v8     w=1.5 l=0.15
xshd  gp calb gn   vdd sky130_fd_pr__pfet_01v8     w=2.5 l=0.15

* --- StrongARM core
* tail: nfet_01v8, wide so the pair's sources fall fast at ck rising (W 6 -> 10 took 12 ps off
* clock-to-output at ss; beyond 10 it stops paying)
xmt s ck vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15
* input pair, lvt: W*L = 0.72 um^2 sets sigma(dVt) = 5.456 mV*um/sqrt(0.72) = 6.4 mV a device
* (kit mismatch parameter). Gate: Cgg/W 1.20 fF/um at L 0.15 and 1.75 at L 0.25 (sizing table,
* nfet_01v8_lvt tt, gm/ID 10), ~1.36 at L 0.18: 5.4 fF a side, inside the lane's ~10 fF budget with
* the series gate's junctions. L 0.18 rather than 0.15: 17 % less sigma for 13 % more gate.
xmip dp gp s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.18
xmin dn gn s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.18
* threshold pair, lvt, half the input pair's width: k ~ 0.5, in parallel on the same drains and tail
* (trp on the inp side). Its mismatch adds k*9.1 mV*sqrt(2) = 6.4 mV input-referred.
xmtp dp trp s vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.18
xmtn dn trn s vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.18
* cross-coupled latch: NMOS on the pair drains, PMOS to vdd. Regeneration at ss sets the delay:
* n 2 -> 3 and p 1.5 -> 2 took 10 ps off; wider adds its own load and gains nothing (scratch runs, ss)
xmnp rn rp dp vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
xmnn rp rn dn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
xmpp rn rp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xmpn rp rn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
* reset to vdd while ck is low: regeneration nodes and pair drains (no memory of the last decision)
xmr1 rn ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xmr2 rp ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xmr3 dp ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xmr4 dn ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15

* --- output latch. Only buffered copies of rn/rp touch it, so rn/rp see the same load at every
* decision whatever state is held (a NAND SR latch straight on rn/rp, and output drivers gated by
* rn/rp, both left a state-dependent Miller load there: a wrong decision at ff with 10 mV in; design
* note on the output latch's load). sp/sn rise when the p/n side wins, spb/snb fall.
* The winning side's output is pulled up by its own spb/snb, the other pulled down by sp/sn: both
* outputs move in parallel, neither waits for the other (a cross-coupled SR released the second
* output 90 ps after the first at ss). Weak keepers hold the state while sp = sn = 0 (reset).
* first buffers: rn/rp sit near 0.9 V through the common-mode fall; a slight PMOS skew fires them as
* soon as regeneration pulls one side away (1.2/0.5)
xbpp sp rn vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15
xbpn sp rn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xbnp sn rp vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15
xbnn sn rp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
* second buffers, NMOS-skewed: only their falling edge is timed (it starts the pull-up); they rise
* during reset, with 500 ps to do it. Skew took the later output from 230 to 206 ps at ss, 10 mV.
xcpp spb sp vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15
xcpn spb sp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xcnp snb sn vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15
xcnn snb sn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
* drivers: a deser4 input (one minimum transmission gate) and wiring, ~5 fF, each way
xdpu outp spb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xdpd outp sn  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xdnu outn snb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xdnd outn sp  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
* keepers: long narrow inverters, a small fraction of the drivers
xkpp outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
xkpn outp outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
xknp outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
xknn outn outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5

.ends sa_latch
