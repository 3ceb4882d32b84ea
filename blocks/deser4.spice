* deser4 -- 1:4 deserialiser of one slicer (comet-rx)
*
* Shift register on ck falling (half a period after the slicer decided on ck rising): the new
* bit enters at s3 and moves towards s0, so after four shifts s0 holds the earliest bit. Load
* register on ck rising: q3..q0 take s3..s0 where ld = 1 and hold otherwise (q0 earliest).
* Design review R1; levels and names as in the block interfaces page (deser4, clkdiv4, word order).
*
* Static CMOS throughout: eight transmission-gate master-slave flip-flops with clocked-inverter
* keepers (no node is left floating with the clock stopped), a transmission-gate hold mux in front
* of each load flip-flop, and one local clock driver so that the ck pin sees a single inverter.
* 158 transistors: 8 x 16 in the flip-flops, 4 x 4 in the muxes, 14 in the clock and ld inverters.
* Pin loads, as charge over one rising edge / vdd (scratch pin-charge deck, tt): ck 4.8 fF (one 3x
* inverter), ld 7.0 fF (5.9 um of gate), d 4.2 fF (one transmission gate into a master node).
*
* Timing, schematic, referred to the ck pin at 50 % of vdd, tt / ss / ff:
*   ck falling to s3..s0         119-157 / 157-211 / 94-122 ps   (deser hand-off bench, the pytest
*   ck rising to q3..q0 (5 fF)   314-346 / 426-454 / 242-274 ps    deser test's deck, per corner)
*   d setup / hold at ck falling   30 / 50,  50 / 50,  10 / 40 ps  (scratch flip-flop requirement
*   ld setup / hold at ck rising   20 / 100, 80 / 240,  0 / 80 ps   bench, 10 and 20 ps steps)
* The shift chain's own hold (s3 -> s2 and on) is the shift delay less the d hold: 69 / 107 / 54 ps.
*
* Devices: sky130_fd_pr__nfet_01v8 / pfet_01v8. Every device is L = 0.15 um. Drain and source
* areas are single-finger estimates (0.29 um of diffusion beyond the gate: a = 0.29 W,
* p = 2 (W + 0.29)), so that junction loads count in the delays.

* ---------------------------------------------------------------------------------------------
* deser4_dff: master-slave flip-flop, q follows d at the rising edge of c (cb = not c).
* The block drives c / cb from its own clock driver; the shift register swaps them to shift on
* ck falling. 16 transistors. Each transmission gate drives one inverter gate and one keeper
* output. The keepers are clocked, so they fight the gate that writes the node only while c and cb
* overlap (one inverter delay of the local clock, kept short by its driver), and stay minimum.
.subckt deser4_dff d q c cb vdd vss
* master, transparent while c is low: d -> m -> mb
XTmn d  cb m  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTmp d  c  m  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* mb drives the slave gate and the master keeper, and charges sl through the slave gate: p 3x
XImn mb m  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XImp mb m  vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
* master keeper mb -> m, on while c is high (minimum: it only holds m against leakage and coupling)
XKmp1 km1 mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKmp2 m   cb km1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKmn2 m   c  km2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKmn1 km2 mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* slave, transparent while c is high: mb -> sl -> q; p 2x, as a rising sl comes mostly through it
XTsn mb c  sl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTsp mb cb sl vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* q drives the next master gate or hold mux, its keeper and a short wire (the load register's q also
* the pin into the logic, 5 fF on the bench): minimum, so that sl stays light
XIsn q sl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIsp q sl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* slave keeper q -> sl, on while c is low
XKsp1 ks1 q  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKsp2 sl  c  ks1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKsn2 sl  cb ks2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKsn1 ks2 q  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends deser4_dff

* ---------------------------------------------------------------------------------------------
* deser4_hold: y = s where ld = 1, y = q where ld = 0 (ldb = not ld). Two transmission gates,
* minimum: each drives only the master gate of one load flip-flop.
.subckt deser4_hold s q y ld ldb vdd vss
XLn s ld  y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLp s ldb y vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XHn q ldb y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XHp q ld  y vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends deser4_hold

* ---------------------------------------------------------------------------------------------
.subckt deser4 d ck ld q3 q2 q1 q0 vdd vss
* Local clock. The shift register runs on ckb = not ck and ckd = ck delayed by two inverters; the
* load register on ckf = ck delayed by six inverters and its complement cke. Delaying the load edge
* moves it towards the middle of the windows it samples: ld from clkdiv4 follows ck falling by a
* flip-flop delay and must then pass the ldb inverter, the hold mux and the master before the master
* closes, while s3..s0 next change half a period after the load edge. The four extra inverters buy
* ld setup and cost only load-to-ck250 setup, which has about 0.9 ns (see
* the design note "deser: the load register needed ld too early").
* Being inverters, they track the ld path over the corners. Measured from the ck pin (scratch
* clock-delay deck, one deser4, ideal 30 ps clock): ckd 78 / 97 / 65 ps, ckf 238 / 311 / 190 ps at
* tt / ss / ff.
* ckb / ckd each carry 16 transmission-gate and keeper gates of the shift register (4 flip-flops
* x 4, 6.7 to 8.4 um) and the next inverter: 3x-minimum inverters (n 1.26 / p 2.52), fan-out near
* 2.5, about 45 ps a stage at tt by the minimum-inverter delay table (26 ps + 15.5 ps a fan-out), so
* that the c / cb overlap stays short. ckc / ckg are delay stages, minimum. cke / ckf carry the load
* register's 16 gates: 2x minimum. The ck pin sees one 3x inverter, about 3.8 um of gate.
XCbn ckb ck  vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
XCbp ckb ck  vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
XCdn ckd ckb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
XCdp ckd ckb vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
XCcn ckc ckd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCcp ckc ckd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XCgn ckg ckc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCgp ckg ckc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XCen cke ckg vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XCep cke ckg vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XCfn ckf cke vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XCfp ckf cke vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
* ldb for the hold muxes (eight gates, about 3 minimum-inverter loads): 2x minimum, so that ldb
* follows ld within about 40 ps at tt and the mux opens fully well before the load edge
XLbn ldb ld vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XLbp ldb ld vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* shift register, on ck falling (c = ckb rises when ck falls): d -> s3 -> s2 -> s1 -> s0
Xs3 d  s3 ckb ckd vdd vss deser4_dff
Xs2 s3 s2 ckb ckd vdd vss deser4_dff
Xs1 s2 s1 ckb ckd vdd vss deser4_dff
Xs0 s1 s0 ckb ckd vdd vss deser4_dff

* load register, on ck rising (c = ckf, six inverters after the pin), hold mux in front
Xh3 s3 q3 y3 ld ldb vdd vss deser4_hold
Xh2 s2 q2 y2 ld ldb vdd vss deser4_hold
Xh1 s1 q1 y1 ld ldb vdd vss deser4_hold
Xh0 s0 q0 y0 ld ldb vdd vss deser4_hold
Xq3 y3 q3 ckf cke vdd vss deser4_dff
Xq2 y2 q2 ckf cke vdd vss deser4_dff
Xq1 y1 q1 ckf cke vdd vss deser4_dff
Xq0 y0 q0 ckf cke vdd vss deser4_dff
.ends deser4
