* clkbuf -- interpolator output to rail-to-rail 1 GHz clocks ck0 / ck180 (comet-rx)
*
* ck0 rises where v(inp) - v(inn) crosses upwards; ck180 is its complement.
*
* Chain: AC coupling -> two CML limiting stages -> AC coupling (cap_mim_m3_1) of each side -> stage 1,
* an inverter self-biased at its own trip point by a res_high_po from its output to its input ->
* stage 2 -> stage 3 -> driver, with back-to-back inverters after stage 3 and at the clocks.
*
* The pi's output amplitude falls to about 0.75 of its quadrant-end value mid-quadrant (design review
* V6), and an inverter driven straight from it turns that into delay: 16.8 ps over the codes at ss
* in the pi bench, 47 ps at ss -40 C in a scratch deck, with the lane's clock loads (design note
* "clkbuf: amplitude to phase with the lane's loads"). The limiter keeps the inverters' input the same at every code. Stage A is fast and
* clips the pi's sine. Stage B is slow on purpose: its pair switches fully within a small part of its
* own output time constant, so its output edge is its RC step response and no longer depends on the
* input's slope. A faster stage B left 4 to 5 ps of the bump at ss. With tau about 0.36 ns against a
* 0.5 ns half-period it keeps part of each edge's error into the next: after a code step the first
* edges sit 2.2 ps early on average and 3.4 ps at most at ss, and within 1.1 ps from 1 ns after the
* switch on (pi bench; design note "Clock path: random jitter and edge-to-edge memory").
*
* Bias: a res_high_po into a diode, 42 / 33 / 53 uA at tt / ss / ff; both tails mirror it. The stage
* swings are tail current times a load of the same resistor type, so they hold over the corners.
* The limiter's own input is AC-coupled (design note "clkbuf: a DC-coupled limiter turned the pi's
* offset into phase under mismatch").
*
* The back-to-back inverters hold the duty cycle against the chain's rise/fall imbalance (design note
* "clkbuf: duty cycle 51.3 % at ff with weak cross-coupling"). With the lane's clock loads the duty
* cycle fell to 48.8 % at ss -40 C, and stage 2's PMOS was widened from 4 to 7 um to centre it (design
* note "clkbuf: amplitude to phase with the lane's loads").
*
* Measured (pi bench: I/Q through 50 ohm -> pi -> clkbuf -> the lane's wires and clock loads, all 64
* codes, schematic, signoff sim), ss / tt / ff, then ss -40 C and ff 125 C 1.71 V:
*   delay over the codes, largest less smallest, 3.35 / 2.25 / 1.69 ps, then 1.91 and 3.17 ps;
*   ck0 duty cycle, worst code, 50.61 / 50.26 / 49.61 %, then 49.13 and 50.61 %; generator to ck0 at
*   code 0 441 / 340 / 252 ps; supply 1.07 / 1.18 / 1.39 mA, with the pi 2.64 / 2.77 / 2.99 mA
*   (budget 3 mA at tt). ck180 duty cycle, worst code, 50.69 / 50.38 / 49.64 %; ck180's rising
*   crossing 497.5 to 500.9 / 497.5 to 500.7 / 498.5 to 500.5 ps after ck0's.
*   Five mismatch seeds at ss (the bench with ck180 read): delay over the codes 3.36 to 4.45 ps, ck0's
*   duty cycle 50.43 to 50.91 %, ck180's 50.38 to 50.83 %, ck180 after ck0 494.7 to 504.4 ps. At ss
*   both clocks rise in 118 ps and fall in 79 ps (10 to 90 %).
* Random jitter at ck0, pi and clkbuf (clock jitter bench, ss, schematic, code 0): 0.74 ps rms from
* each stage's .noise at its crossing over its slope, 0.81 ps from a transient with seeded sources
* sized from them; limiter stages A and B and the pi give 0.42, 0.43 and 0.34 ps of it.

.subckt clkbuf inp inn ck0 ck180 vdd vss

* BIAS
xrb   vdd nb vss sky130_fd_pr__res_high_po w=0.35 l=20                                  $ ~21 kohm (tt)
xmb   nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ 42 uA at 0.92 V (tt)

* INPUT COUPLING
* The pi's output carries a differential DC offset under mismatch that changes with the quadrant (its
* sign switches swap the pairs' DC imbalance between the loads). DC-coupled, 10 mV of it moved ck0 by
* 7 ps through the duty cycle it gives the limiter, so the limiter is AC-coupled with a short time
* constant (2 ns) that clears a sign flip's step within one code.
xcAp  inp gap sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                      $ ~200 fF
xcAn  inn gan sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrgp  gap vb vss sky130_fd_pr__res_high_po w=0.35 l=10                                  $ ~10 kohm: 2 ns with the cap
xrgn  gan vb vss sky130_fd_pr__res_high_po w=0.35 l=10
xrd1  vdd vb vss sky130_fd_pr__res_high_po w=0.35 l=30                                  $ vb = 0.75 vdd, 15 uA (tt)
xrd2  vb vss vss sky130_fd_pr__res_high_po w=0.35 l=90

* LIMITER STAGE A
xtA   sa nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58      $ 4x: 170 uA (tt)
xpAp  lan gap sa vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ L 0.3 for ~4 mV pair offset
xpAn  lap gan sa vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrAp  vdd lap vss sky130_fd_pr__res_high_po w=1 l=6                                      $ ~2.3 kohm: 0.4 V swing
xrAn  vdd lan vss sky130_fd_pr__res_high_po w=1 l=6

* LIMITER STAGE B
xtB   sb nb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58       $ 1.5x: 63 uA (tt)
xpBp  lbn lap sb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ light load on stage A
xpBn  lbp lan sb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrBp  vdd lbp vss sky130_fd_pr__res_high_po w=1 l=24                                     $ ~8 kohm: slow edge, 0.5 V swing
xrBn  vdd lbn vss sky130_fd_pr__res_high_po w=1 l=24

* COUPLING AND SELF-BIAS
xccp  lbp ap sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                        $ ~200 fF
xccn  lbn an sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrfp  ap  bp vss sky130_fd_pr__res_high_po w=0.35 l=50                                   $ ~50 kohm, output -> input
xrfn  an  bn vss sky130_fd_pr__res_high_po w=0.35 l=50

* stage 1 (self-biased): ap -> bp, an -> bn
xs1pp bp ap vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58  $ trip point ~0.82 V (tt)
xs1pn bp ap vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1np bn an vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58
xs1nn bn an vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* stage 2: bp -> cp, bn -> cn
xs2pp cp bp vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58    $ skewed 7 / 2: duty cycle
xs2pn cp bp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2np cn bn vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xs2nn cn bn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* stage 3: cp -> dp, cn -> dn
xs3pp dp cp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs3pn dp cp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs3np dn cn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs3nn dn cn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* cross-coupling after stage 3: two thirds of stage 3
xx3ap dn dp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xx3an dn dp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xx3bp dp dn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xx3bn dp dn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* drivers: dp -> ck0 (inp rising -> ap rising -> bp falling -> cp rising -> dp falling -> ck0 rising)
xs4pp ck0   dp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58     $ two latches, three pin inverters, 150 um
xs4pn ck0   dp vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs4np ck180 dn vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs4nn ck180 dn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* cross-coupling of the clocks themselves: a third of the driver
xx4ap ck180 ck0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xx4an ck180 ck0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xx4bp ck0 ck180 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xx4bn ck0 ck180 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends clkbuf
