* clkbuf -- interpolator output to rail-to-rail 1 GHz clocks ck0 / ck180 (comet-rx)
*
* Ports (architecture, blocks table): inp inn from the pi outputs, ck0 ck180, supplies last.
* ck0 rises where v(inp) - v(inn) crosses upwards; ck180 is its complement (block interfaces).
*
* Structure, one chain a phase, four inversions from input to clock:
*   AC coupling (cap_mim_m3_1) -> stage 1, an inverter self-biased at its own trip point by a
*   res_high_po from its output to its input -> stage 2 -> stage 3 -> driver.
* The pi output common mode (1.1 to 1.5 V over corners) is thus free; the bias is set by the operating
* point itself (the feedback resistor carries no DC current), so the lane's ~170 ns run starts biased;
* the large-signal mean of stage 1 settles within ~10 ns of the clocks starting (ideal-sine clkbuf
* run, tt: first code 8 ps late, settled from the second code on).
* The coupling high-pass (input R_f / (1 + A1) ~10 kohm with C_c: ~80 MHz) sits far below 1 GHz, and
* being linear its phase shift is the same at every code.
* Amplitude to phase: the pi amplitude falls to 0.71 mid-quadrant, and a slow first stage turns that
* into delay (first cut, N 1 / P 2: 24 ps of bump, steps 9 to 28 ps with the pi; design note
* "clkbuf: a slow first stage turned the pi's amplitude dip into a 24 ps delay bump"). Stage 1 is
* therefore wide (N 4 / P 8): ~10 ps of bump left (ideal-sine run, tt).
* Duty cycle: both chains are identical and fed antiphase. Each falling edge of ck0 is then also pushed
* by ck180's rising edge through back-to-back inverters after stage 3 and at the clocks, so both
* edges of a phase come mostly from rising-edge delays and the chain's rise/fall imbalance, which moves
* with the corner, cancels (design review R7: 50 +- 1 %). With weak coupling only after stage 3 the
* duty ran 49.5 % at ss and 51.3 % at ff (design note "clkbuf: duty cycle 51.3 % at ff with weak
* cross-coupling").
*
* Measured (pi bench: I/Q -> pi -> clkbuf -> 50 fF a phase, all 64 codes, schematic), ss / tt / ff:
*   ck0 duty cycle, worst code, 49.3 / 49.4 / 49.4 % (code 0, the first measured, 6 to 8 ns into
*   the run; 49.5 to 50.0 % from code 1 on); I zero crossing to ck0 at code 0 270 / 212 / 160 ps;
*   supply 0.65 / 0.69 / 0.86 mA; with the pi 2.22 / 2.28 / 2.46 mA (budget 3 mA at tt).
*
* Load: each phase drives two sa_latch clocks (15 fF each), deser4 (10 fF) and clkdiv4 (10 fF): 50 fF.
*
* Sizes (first cut, schematic; P/N width 2:1 for near-equal rise and fall at L=0.15):
*   C_c cap_mim_m3_1 10 x 10 um: ~200 fF against ~15 fF at the stage-1 input: ~93 % of the swing.
*   R_f res_high_po w=0.35 l=50: ~50 kohm (tt).
*   stage 1 N 4 / P 8: 0.11 / 0.10 / 0.18 mA static a phase at its trip point (0.85 V) at tt / ss /
*     ff (scratch op runs); the price of low AM-PM.
*   stage 2 N 2 / P 4, stage 3 N 3 / P 6, driver N 6 / P 12: fan-out ~2 to 3 a stage into 50 fF.
*     The sizing tables' minimum inverter at fan-out 3 takes 58 / 73 / 47 ps to a rising output and
*     57 / 84 / 41 ps to a falling one (tt / ss / ff): ~60 ps a stage at tt, and the rise/fall
*     imbalance that swings from ss to ff is what the cross-coupling has to cancel.
*   cross-coupling after stage 3 N 2 / P 4 and at the clocks N 2 / P 4: strong enough to set the
*     duty, still overridden by the stage it loads (no latching: steps stay monotonic).

.subckt clkbuf inp inn ck0 ck180 vdd vss

* coupling and self-bias
xccp  inp ap sky130_fd_pr__cap_mim_m3_1 w=10 l=10              $ ~200 fF
xccn  inn an sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrfp  ap  bp vss sky130_fd_pr__res_high_po w=0.35 l=50         $ ~50 kohm, output -> input
xrfn  an  bn vss sky130_fd_pr__res_high_po w=0.35 l=50

* stage 1 (self-biased): ap -> bp, an -> bn
xs1pp bp ap vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs1pn bp ap vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ 0.11 mA static at trip (tt)
xs1np bn an vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs1nn bn an vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* stage 2: bp -> cp, bn -> cn
xs2pp cp bp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2pn cp bp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2np cn bn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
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
xs4pp ck0   dp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58     $ 50 fF in ~30 ps
xs4pn ck0   dp vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs4np ck180 dn vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs4nn ck180 dn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* cross-coupling of the clocks themselves: a third of the driver
xx4ap ck180 ck0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xx4an ck180 ck0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xx4bp ck0 ck180 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xx4bn ck0 ck180 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends clkbuf
