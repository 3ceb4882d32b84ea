* pi -- current-steering phase interpolator, 64 codes over one 1 GHz period (comet-rx)
*
* Ports (architecture, blocks table): I and Q clocks, quadrant signs, 16-unit thermometer, 50 uA bias
* in, differential output, supplies last. Code meaning and polarities as in the block interfaces (pi):
*   c = 16*quadrant + k; isgn = 1 inverts the I part, qsgn = 1 the Q part;
*   wj = 1 steers unit j to its I pair, wj = 0 to its Q pair; nI = number of wj at 1.
*   outp - outn ~ (-1)^isgn * sum(I units) * I  +  (-1)^qsgn * sum(Q units) * Q,  Q lagging I by 90 deg.
*
* Structure. Each unit j has its own degenerated I pair and Q pair (lvt), fed by two half sinks that
* its steering switches send to one pair or the other. All I-pair drains meet on ia/ib, all Q-pair
* drains on qa/qb; a commutator per side (lvt, gate at vdd or 0) sends them straight or crossed to the
* two res_high_po loads, which is the sign. Every code step moves one unit from one side to the other,
* so the phase can only move forward (monotonic by construction, whatever the unit mismatch); a sign
* flips only where its side has no units (pi_decode).
*
* Linearity. A pair that switches hard makes square waves, and a weighted sum of two square waves 90
* degrees apart jumps in mid-quadrant (first cut: 50 ps steps; design note "pi: shared hard-switching
* pairs made square waves, 50 ps steps mid-quadrant").
* Here each unit pair is degenerated so that the 0.3 V differential input amplitude stays in its
* linear range (i = vd/(R + 2/gm), about 60 % of the half-sink current at the peak), and the output is
* a weighted sum of two sines. Its phase is atan(sQ/sI): with equal units the steps run from 10.6 to
* 19.8 ps. The units are therefore weighted: unit j carries u(j+1) with
*   u(s) = 16 * [F(s) - F(s-1)],  F(s) = sin(s*pi/32) / (sin(s*pi/32) + cos(s*pi/32)),
* which puts every code on an equal 5.625 degree step for ideal linear pairs. u is symmetric
* (u(s) = u(17-s)), so the same unit order serves the rising and the falling quadrants: unit j moves
* at step j+1 where nI = k and at step 16-j where nI = 16-k. Units 0 and 15 are the heaviest (1.44),
* 7 and 8 the lightest (0.79). Each unit scales sink W, pair W and 1/R together, so every unit pair
* has the same current density and the same linear range.
*
* Measured (pi bench: I/Q through 50 ohm -> pi -> clkbuf -> the lane's wires and clock loads, all 64
* codes, schematic, signoff sim), at ss / tt / ff:
*   largest step 19.7 / 18.5 / 17.8 ps, smallest 6.5 / 10.0 / 11.3 ps (wrap 63 -> 0 included);
*   pi supply 1.57 / 1.59 / 1.60 mA with its 50 uA bias; smallest amplitude 160 / 171 / 168 mV a side.
*   Within a quadrant the steps fall from ~19 ps at its first code to ~13 ps at its last, and the step
*   into the next quadrant is the smallest (6.5 ps at ss). The clock buffer's delay moves by at most
*   3.4 ps over the codes there, so this is the pi's own output, which symmetric unit weights cannot
*   take out.
*
* Sizes (weight-1 unit; first cut, schematic). Device figures from the project's sizing tables
* (gm/ID charts at |VDS| = 0.9 V, VSB = 0, tt unless named):
*   half sinks nfet_01v8 W=4 L=0.5 against the 50 uA diode of W=4 L=0.5: 50 uA each, 100 uA a unit,
*     1.6 mA for the 16 units. At 12.5 uA/um, L=0.5: gm/ID ~8 /V, VGS ~0.86 V, so VDS,sat ~0.25 V,
*     and gm/gds ~95 keeps the mirror within a few % with ~0.4 V across the sink.
*   steering switches nfet_01v8 W=1.5 L=0.15: ~10 mV at 50 uA.
*   pair devices nfet_01v8_lvt W=3 L=0.15: ~17 uA/um at the crossing, gm/ID ~13.5 /V, VGS ~0.70 V
*     (VSB = 0; ~0.8 V with the ~0.5 V source), ft ~30 GHz; gm ~0.7 mS, so 2/gm ~3 kohm beside the
*     degeneration. At ss the same density sits near gm/ID 11, at ff near 16.
*   degeneration res_high_po w=0.35 L~5 um: ~6 kohm (tt): 0.3 V peak input gives ~35 uA of the
*     50 uA a side, so the pair stays near linear; L scales with 1/weight. 7 kohm left the smallest
*     amplitude at 148 mV a side at ss (design note "pi: output amplitude under 150 mV at ss").
*   loads res_high_po w=2 l=2.2: ~575 ohm at tt (about +18 % at ss, -15 % at ff; scratch calibration
*     run). Gain is R_load/R_deg, a ratio of one resistor type, so it holds over the resistor
*     corners. Output common mode 1.21 / 1.37 / 1.52 V at ss / tt / ff (scratch op runs, code 8);
*     smallest amplitude, mid-quadrant, 160 / 171 / 168 mV a side (pi bench, ss / tt / ff), against
*     >= 150 mV in the block interfaces.
*   headroom at ss (scratch op run, code 8): half-sink drains 0.40 V, pair sources 0.51 V, pair
*     drains 0.88 V; at tt 0.46 / 0.53 / 1.00 V.
*   commutator nfet_01v8_lvt W=20 L=0.15: up to ~1 mA each (~50 uA/um, gm/ID ~8); it also cascodes
*     the pair drains against the output swing.
*   control inverters: minimum, static (they switch only at a code change).

.subckt pi ckip ckin ckqp ckqn isgn qsgn w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0
+ ibias outp outn vdd vss

* bias: the bench's 50 uA into a diode; its gate (the ibias pin) drives every half sink
xmb   ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ 50 uA, Vgs ~0.85 V (tt)

* loads
xrlp  vdd outp vss sky130_fd_pr__res_high_po w=2 l=2.2         $ ~575 ohm (tt)
xrln  vdd outn vss sky130_fd_pr__res_high_po w=2 l=2.2

* commutators: a pair device on outn raises outp - outn when its gate rises
* isgn = 0: ia (gate ckip) -> outn, ib -> outp: in phase with ckip - ckin; isgn = 1: crossed
xcia0 outn isgnb ia vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ ~1 mA at Vgs ~0.7 V
xcib0 outp isgnb ib vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcia1 outp isgn  ia vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcib1 outn isgn  ib vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcqa0 outn qsgnb qa vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcqb0 outp qsgnb qb vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcqa1 outp qsgn  qa vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcqb1 outn qsgn  qb vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* sign complements
xisp  isgnb isgn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xisn  isgnb isgn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xqsp  qsgnb qsgn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqsn  qsgnb qsgn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* units j = 15 .. 0: half sinks ka/kb, steering (wj -> I pair, wjb -> Q pair), degenerated I pair
* (sia/sib) and Q pair (sqa/sqb), complement of wj. Weights from u(s) above.
* unit 15: weight 1.435 (143 uA), degeneration ~4.2 kohm
xka15  ka15 ibias vss vss sky130_fd_pr__nfet_01v8 w=5.74 l=0.5 ad=1.665 as=1.665 pd=12.06 ps=12.06
xkb15  kb15 ibias vss vss sky130_fd_pr__nfet_01v8 w=5.74 l=0.5 ad=1.665 as=1.665 pd=12.06 ps=12.06
xsia15 sia15 w15 ka15 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsib15 sib15 w15 kb15 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsqa15 sqa15 w15b ka15 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsqb15 sqb15 w15b kb15 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xia15  ia ckip sia15 vss sky130_fd_pr__nfet_01v8_lvt w=4.3 l=0.15 ad=1.247 as=1.247 pd=9.18 ps=9.18
xib15  ib ckin sib15 vss sky130_fd_pr__nfet_01v8_lvt w=4.3 l=0.15 ad=1.247 as=1.247 pd=9.18 ps=9.18
xqa15  qa ckqp sqa15 vss sky130_fd_pr__nfet_01v8_lvt w=4.3 l=0.15 ad=1.247 as=1.247 pd=9.18 ps=9.18
xqb15  qb ckqn sqb15 vss sky130_fd_pr__nfet_01v8_lvt w=4.3 l=0.15 ad=1.247 as=1.247 pd=9.18 ps=9.18
xri15  sia15 sib15 vss sky130_fd_pr__res_high_po w=0.35 l=3.24
xrq15  sqa15 sqb15 vss sky130_fd_pr__res_high_po w=0.35 l=3.24
xivp15 w15b w15 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xivn15 w15b w15 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* unit 14: weight 1.220 (122 uA), degeneration ~4.9 kohm
xka14  ka14 ibias vss vss sky130_fd_pr__nfet_01v8 w=4.88 l=0.5 ad=1.415 as=1.415 pd=10.34 ps=10.34
xkb14  kb14 ibias vss vss sky130_fd_pr__nfet_01v8 w=4.88 l=0.5 ad=1.415 as=1.415 pd=10.34 ps=10.34
xsia14 sia14 w14 ka14 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsib14 sib14 w14 kb14 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsqa14 sqa14 w14b ka14 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsqb14 sqb14 w14b kb14 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xia14  ia ckip sia14 vss sky130_fd_pr__nfet_01v8_lvt w=3.66 l=0.15 ad=1.061 as=1.061 pd=7.9 ps=7.9
xib14  ib ckin sib14 vss sky130_fd_pr__nfet_01v8_lvt w=3.66 l=0.15 ad=1.061 as=1.061 pd=7.9 ps=7.9
xqa14  qa ckqp sqa14 vss sky130_fd_pr__nfet_01v8_lvt w=3.66 l=0.15 ad=1.061 as=1.061 pd=7.9 ps=7.9
xqb14  qb ckqn sqb14 vss sky130_fd_pr__nfet_01v8_lvt w=3.66 l=0.15 ad=1.061 as=1.061 pd=7.9 ps=7.9
xri14  sia14 sib14 vss sky130_fd_pr__res_high_po w=0.35 l=3.98
xrq14  sqa14 sqb14 vss sky130_fd_pr__res_high_po w=0.35 l=3.98
xivp14 w14b w14 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xivn14 w14b w14 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* unit 13: weight 1.069 (107 uA), degeneration ~5.6 kohm
xka13  ka13 ibias vss vss sky130_fd_pr__nfet_01v8 w=4.28 l=0.5 ad=1.241 as=1.241 pd=9.14 ps=9.14
xkb13  kb13 ibias vss vss sky130_fd_pr__nfet_01v8 w=4.28 l=0.5 ad=1.241 as=1.241 pd=9.14 ps=9.14
xsia13 sia13 w13 ka13 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsib13 sib13 w13 kb13 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsqa13 sqa13 w13b ka13 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsqb13 sqb13 w13b kb13 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xia13  ia ckip sia13 vss sky130_fd_pr__nfet_01v8_lvt w=3.21 l=0.15 ad=0.9309 as=0.9309 pd=7 ps=7
xib13  ib ckin sib13 vss sky130_fd_pr__nfet_01v8_lvt w=3.21 l=0.15 ad=0.9309 as=0.9309 pd=7 ps=7
xqa13  qa ckqp sqa13 vss sky130_fd_pr__nfet_01v8_lvt w=3.21 l=0.15 ad=0.9309 as=0.9309 pd=7 ps=7
xqb13  qb ckqn sqb13 vss sky130_fd_pr__nfet_01v8_lvt w=3.21 l=0.15 ad=0.9309 as=0.9309 pd=7 ps=7
xri13  sia13 sib13 vss sky130_fd_pr__res_high_po w=0.35 l=4.67
xrq13  sqa13 sqb13 vss sky130_fd_pr__res_high_po w=0.35 l=4.67
xivp13 w13b w13 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xivn13 w13b w13 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* unit 12: weight 0.962 (96 uA), degeneration ~6.2 kohm
xka12  ka12 ibias vss vss sky130_fd_pr__nfet_01v8 w=3.85 l=0.5 ad=1.117 as=1.117 pd=8.28 ps=8.28
xkb12  kb12 ibias vss vss sky130_fd_pr__nfet_01v8 w=3.85 l=0.5 ad=1.117 as=1.117 pd=8.28 ps=8.28
xsia12 sia12 w12 ka12 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsib12 sib12 w12 kb12 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsqa12 sqa12 w12b ka12 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsqb12 sqb12 w12b kb12 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xia12  ia ckip sia12 vss sky130_fd_pr__nfet_01v8_lvt w=2.89 l=0.15 ad=0.8381 as=0.8381 pd=6.36 ps=6.36
xib12  ib ckin sib12 vss sky130_fd_pr__nfet_01v8_lvt w=2.89 l=0.15 ad=0.8381 as=0.8381 pd=6.36 ps=6.36
xqa12  qa ckqp sqa12 vss sky130_fd_pr__nfet_01v8_lvt w=2.89 l=0.15 ad=0.8381 as=0.8381 pd=6.36 ps=6.36
xqb12  qb ckqn sqb12 vss sky130_fd_pr__nfet_01v8_lvt w=2.89 l=0.15 ad=0.8381 as=0.8381 pd=6.36 ps=6.36
xri12  sia12 sib12 vss sky130_fd_pr__res_high_po w=0.35 l=5.3
xrq12  sqa12 sqb12 vss sky130_fd_pr__res_high_po w=0.35 l=5.3
xivp12 w12b w12 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xivn12 w12b w12 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* unit 11: weight 0.887 (89 uA), degeneration ~6.8 kohm
xka11  ka11 ibias vss vss sky130_fd_pr__nfet_01v8 w=3.55 l=0.5 ad=1.029 as=1.029 pd=7.68 ps=7.68
xkb11  kb11 ibias vss vss sky130_fd_pr__nfet_01v8 w=3.55 l=0.5 ad=1.029 as=1.029 pd=7.68 ps=7.68
xsia11 sia11 w11 ka11 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsib11 sib11 w11 kb11 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsqa11 sqa11 w11b ka11 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsqb11 sqb11 w11b kb11 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xia11  ia ckip sia11 vss sky130_fd_pr__nfet_01v8_lvt w=2.66 l=0.15 ad=0.7714 as=0.7714 pd=5.9 ps=5.9
xib11  ib ckin sib11 vss sky130_fd_pr__nfet_01v8_lvt w=2.66 l=0.15 ad=0.7714 as=0.7714 pd=5.9 ps=5.9
xqa11  qa ckqp sqa11 vss sky130_fd_pr__nfet_01v8_lvt w=2.66 l=0.15 ad=0.7714 as=0.7714 pd=5.9 ps=5.9
xqb11  qb ckqn sqb11 vss sky130_fd_pr__nfet_01v8_lvt w=2.66 l=0.15 ad=0.7714 as=0.7714 pd=5.9 ps=5.9
xri11  sia11 sib11 vss sky130_fd_pr__res_high_po w=0.35 l=5.83
xrq11  sqa11 sqb11 vss sky130_fd_pr__res_high_po w=0.35 l=5.83
xivp11 w11b w11 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xivn11 w11b w11 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* unit 10: weight 0.835 (84 uA), degeneration ~7.2 kohm
xka10  ka10 ibias vss vss sky130_fd_pr__nfet_01v8 w=3.34 l=0.5 ad=0.9686 as=0.9686 pd=7.26 ps=7.26
xkb10  kb10 ibias vss vss sky130_fd_pr__nfet_01v8 w=3.34 l=0.5 ad=0.9686 as=0.9686 pd=7.26 ps=7.26
xsia10 sia10 w10 ka10 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsib10 sib10 w10 kb10 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsqa10 sqa10 w10b ka10 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsqb10 sqb10 w10b kb10 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xia10  ia ckip sia10 vss sky130_fd_pr__nfet_01v8_lvt w=2.51 l=0.15 ad=0.7279 as=0.7279 pd=5.6 ps=5.6
xib10  ib ckin sib10 vss sky130_fd_pr__nfet_01v8_lvt w=2.51 l=0.15 ad=0.7279 as=0.7279 pd=5.6 ps=5.6
xqa10  qa ckqp sqa10 vss sky130_fd_pr__nfet_01v8_lvt w=2.51 l=0.15 ad=0.7279 as=0.7279 pd=5.6 ps=5.6
xqb10  qb ckqn sqb10 vss sky130_fd_pr__nfet_01v8_lvt w=2.51 l=0.15 ad=0.7279 as=0.7279 pd=5.6 ps=5.6
xri10  sia10 sib10 vss sky130_fd_pr__res_high_po w=0.35 l=6.25
xrq10  sqa10 sqb10 vss sky130_fd_pr__res_high_po w=0.35 l=6.25
xivp10 w10b w10 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xivn10 w10b w10 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* unit 9: weight 0.803 (80 uA), degeneration ~7.5 kohm
xka9  ka9 ibias vss vss sky130_fd_pr__nfet_01v8 w=3.21 l=0.5 ad=0.9309 as=0.9309 pd=7 ps=7
xkb9  kb9 ibias vss vss sky130_fd_pr__nfet_01v8 w=3.21 l=0.5 ad=0.9309 as=0.9309 pd=7 ps=7
xsia9 sia9 w9 ka9 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsib9 sib9 w9 kb9 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsqa9 sqa9 w9b ka9 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsqb9 sqb9 w9b kb9 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xia9  ia ckip sia9 vss sky130_fd_pr__nfet_01v8_lvt w=2.41 l=0.15 ad=0.6989 as=0.6989 pd=5.4 ps=5.4
xib9  ib ckin sib9 vss sky130_fd_pr__nfet_01v8_lvt w=2.41 l=0.15 ad=0.6989 as=0.6989 pd=5.4 ps=5.4
xqa9  qa ckqp sqa9 vss sky130_fd_pr__nfet_01v8_lvt w=2.41 l=0.15 ad=0.6989 as=0.6989 pd=5.4 ps=5.4
xqb9  qb ckqn sqb9 vss sky130_fd_pr__nfet_01v8_lvt w=2.41 l=0.15 ad=0.6989 as=0.6989 pd=5.4 ps=5.4
xri9  sia9 sib9 vss sky130_fd_pr__res_high_po w=0.35 l=6.54
xrq9  sqa9 sqb9 vss sky130_fd_pr__res_high_po w=0.35 l=6.54
xivp9 w9b w9 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xivn9 w9b w9 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* unit 8: weight 0.788 (79 uA), degeneration ~7.6 kohm
xka8  ka8 ibias vss vss sky130_fd_pr__nfet_01v8 w=3.15 l=0.5 ad=0.9135 as=0.9135 pd=6.88 ps=6.88
xkb8  kb8 ibias vss vss sky130_fd_pr__nfet_01v8 w=3.15 l=0.5 ad=0.9135 as=0.9135 pd=6.88 ps=6.88
xsia8 sia8 w8 ka8 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsib8 sib8 w8 kb8 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsqa8 sqa8 w8b ka8 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsqb8 sqb8 w8b kb8 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xia8  ia ckip sia8 vss sky130_fd_pr__nfet_01v8_lvt w=2.36 l=0.15 ad=0.6844 as=0.6844 pd=5.3 ps=5.3
xib8  ib ckin sib8 vss sky130_fd_pr__nfet_01v8_lvt w=2.36 l=0.15 ad=0.6844 as=0.6844 pd=5.3 ps=5.3
xqa8  qa ckqp sqa8 vss sky130_fd_pr__nfet_01v8_lvt w=2.36 l=0.15 ad=0.6844 as=0.6844 pd=5.3 ps=5.3
xqb8  qb ckqn sqb8 vss sky130_fd_pr__nfet_01v8_lvt w=2.36 l=0.15 ad=0.6844 as=0.6844 pd=5.3 ps=5.3
xri8  sia8 sib8 vss sky130_fd_pr__res_high_po w=0.35 l=6.69
xrq8  sqa8 sqb8 vss sky130_fd_pr__res_high_po w=0.35 l=6.69
xivp8 w8b w8 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xivn8 w8b w8 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* unit 7: weight 0.788 (79 uA), degeneration ~7.6 kohm
xka7  ka7 ibias vss vss sky130_fd_pr__nfet_01v8 w=3.15 l=0.5 ad=0.9135 as=0.9135 pd=6.88 ps=6.88
xkb7  kb7 ibias vss vss sky130_fd_pr__nfet_01v8 w=3.15 l=0.5 ad=0.9135 as=0.9135 pd=6.88 ps=6.88
xsia7 sia7 w7 ka7 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsib7 sib7 w7 kb7 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsqa7 sqa7 w7b ka7 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsqb7 sqb7 w7b kb7 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xia7  ia ckip sia7 vss sky130_fd_pr__nfet_01v8_lvt w=2.36 l=0.15 ad=0.6844 as=0.6844 pd=5.3 ps=5.3
xib7  ib ckin sib7 vss sky130_fd_pr__nfet_01v8_lvt w=2.36 l=0.15 ad=0.6844 as=0.6844 pd=5.3 ps=5.3
xqa7  qa ckqp sqa7 vss sky130_fd_pr__nfet_01v8_lvt w=2.36 l=0.15 ad=0.6844 as=0.6844 pd=5.3 ps=5.3
xqb7  qb ckqn sqb7 vss sky130_fd_pr__nfet_01v8_lvt w=2.36 l=0.15 ad=0.6844 as=0.6844 pd=5.3 ps=5.3
xri7  sia7 sib7 vss sky130_fd_pr__res_high_po w=0.35 l=6.69
xrq7  sqa7 sqb7 vss sky130_fd_pr__res_high_po w=0.35 l=6.69
xivp7 w7b w7 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xivn7 w7b w7 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* unit 6: weight 0.803 (80 uA), degeneration ~7.5 kohm
xka6  ka6 ibias vss vss sky130_fd_pr__nfet_01v8 w=3.21 l=0.5 ad=0.9309 as=0.9309 pd=7 ps=7
xkb6  kb6 ibias vss vss sky130_fd_pr__nfet_01v8 w=3.21 l=0.5 ad=0.9309 as=0.9309 pd=7 ps=7
xsia6 sia6 w6 ka6 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsib6 sib6 w6 kb6 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsqa6 sqa6 w6b ka6 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsqb6 sqb6 w6b kb6 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xia6  ia ckip sia6 vss sky130_fd_pr__nfet_01v8_lvt w=2.41 l=0.15 ad=0.6989 as=0.6989 pd=5.4 ps=5.4
xib6  ib ckin sib6 vss sky130_fd_pr__nfet_01v8_lvt w=2.41 l=0.15 ad=0.6989 as=0.6989 pd=5.4 ps=5.4
xqa6  qa ckqp sqa6 vss sky130_fd_pr__nfet_01v8_lvt w=2.41 l=0.15 ad=0.6989 as=0.6989 pd=5.4 ps=5.4
xqb6  qb ckqn sqb6 vss sky130_fd_pr__nfet_01v8_lvt w=2.41 l=0.15 ad=0.6989 as=0.6989 pd=5.4 ps=5.4
xri6  sia6 sib6 vss sky130_fd_pr__res_high_po w=0.35 l=6.54
xrq6  sqa6 sqb6 vss sky130_fd_pr__res_high_po w=0.35 l=6.54
xivp6 w6b w6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xivn6 w6b w6 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* unit 5: weight 0.835 (84 uA), degeneration ~7.2 kohm
xka5  ka5 ibias vss vss sky130_fd_pr__nfet_01v8 w=3.34 l=0.5 ad=0.9686 as=0.9686 pd=7.26 ps=7.26
xkb5  kb5 ibias vss vss sky130_fd_pr__nfet_01v8 w=3.34 l=0.5 ad=0.9686 as=0.9686 pd=7.26 ps=7.26
xsia5 sia5 w5 ka5 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsib5 sib5 w5 kb5 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsqa5 sqa5 w5b ka5 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsqb5 sqb5 w5b kb5 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xia5  ia ckip sia5 vss sky130_fd_pr__nfet_01v8_lvt w=2.51 l=0.15 ad=0.7279 as=0.7279 pd=5.6 ps=5.6
xib5  ib ckin sib5 vss sky130_fd_pr__nfet_01v8_lvt w=2.51 l=0.15 ad=0.7279 as=0.7279 pd=5.6 ps=5.6
xqa5  qa ckqp sqa5 vss sky130_fd_pr__nfet_01v8_lvt w=2.51 l=0.15 ad=0.7279 as=0.7279 pd=5.6 ps=5.6
xqb5  qb ckqn sqb5 vss sky130_fd_pr__nfet_01v8_lvt w=2.51 l=0.15 ad=0.7279 as=0.7279 pd=5.6 ps=5.6
xri5  sia5 sib5 vss sky130_fd_pr__res_high_po w=0.35 l=6.25
xrq5  sqa5 sqb5 vss sky130_fd_pr__res_high_po w=0.35 l=6.25
xivp5 w5b w5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xivn5 w5b w5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* unit 4: weight 0.887 (89 uA), degeneration ~6.8 kohm
xka4  ka4 ibias vss vss sky130_fd_pr__nfet_01v8 w=3.55 l=0.5 ad=1.029 as=1.029 pd=7.68 ps=7.68
xkb4  kb4 ibias vss vss sky130_fd_pr__nfet_01v8 w=3.55 l=0.5 ad=1.029 as=1.029 pd=7.68 ps=7.68
xsia4 sia4 w4 ka4 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsib4 sib4 w4 kb4 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsqa4 sqa4 w4b ka4 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsqb4 sqb4 w4b kb4 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xia4  ia ckip sia4 vss sky130_fd_pr__nfet_01v8_lvt w=2.66 l=0.15 ad=0.7714 as=0.7714 pd=5.9 ps=5.9
xib4  ib ckin sib4 vss sky130_fd_pr__nfet_01v8_lvt w=2.66 l=0.15 ad=0.7714 as=0.7714 pd=5.9 ps=5.9
xqa4  qa ckqp sqa4 vss sky130_fd_pr__nfet_01v8_lvt w=2.66 l=0.15 ad=0.7714 as=0.7714 pd=5.9 ps=5.9
xqb4  qb ckqn sqb4 vss sky130_fd_pr__nfet_01v8_lvt w=2.66 l=0.15 ad=0.7714 as=0.7714 pd=5.9 ps=5.9
xri4  sia4 sib4 vss sky130_fd_pr__res_high_po w=0.35 l=5.83
xrq4  sqa4 sqb4 vss sky130_fd_pr__res_high_po w=0.35 l=5.83
xivp4 w4b w4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xivn4 w4b w4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* unit 3: weight 0.962 (96 uA), degeneration ~6.2 kohm
xka3  ka3 ibias vss vss sky130_fd_pr__nfet_01v8 w=3.85 l=0.5 ad=1.117 as=1.117 pd=8.28 ps=8.28
xkb3  kb3 ibias vss vss sky130_fd_pr__nfet_01v8 w=3.85 l=0.5 ad=1.117 as=1.117 pd=8.28 ps=8.28
xsia3 sia3 w3 ka3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsib3 sib3 w3 kb3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsqa3 sqa3 w3b ka3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsqb3 sqb3 w3b kb3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xia3  ia ckip sia3 vss sky130_fd_pr__nfet_01v8_lvt w=2.89 l=0.15 ad=0.8381 as=0.8381 pd=6.36 ps=6.36
xib3  ib ckin sib3 vss sky130_fd_pr__nfet_01v8_lvt w=2.89 l=0.15 ad=0.8381 as=0.8381 pd=6.36 ps=6.36
xqa3  qa ckqp sqa3 vss sky130_fd_pr__nfet_01v8_lvt w=2.89 l=0.15 ad=0.8381 as=0.8381 pd=6.36 ps=6.36
xqb3  qb ckqn sqb3 vss sky130_fd_pr__nfet_01v8_lvt w=2.89 l=0.15 ad=0.8381 as=0.8381 pd=6.36 ps=6.36
xri3  sia3 sib3 vss sky130_fd_pr__res_high_po w=0.35 l=5.3
xrq3  sqa3 sqb3 vss sky130_fd_pr__res_high_po w=0.35 l=5.3
xivp3 w3b w3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xivn3 w3b w3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* unit 2: weight 1.069 (107 uA), degeneration ~5.6 kohm
xka2  ka2 ibias vss vss sky130_fd_pr__nfet_01v8 w=4.28 l=0.5 ad=1.241 as=1.241 pd=9.14 ps=9.14
xkb2  kb2 ibias vss vss sky130_fd_pr__nfet_01v8 w=4.28 l=0.5 ad=1.241 as=1.241 pd=9.14 ps=9.14
xsia2 sia2 w2 ka2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsib2 sib2 w2 kb2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsqa2 sqa2 w2b ka2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsqb2 sqb2 w2b kb2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xia2  ia ckip sia2 vss sky130_fd_pr__nfet_01v8_lvt w=3.21 l=0.15 ad=0.9309 as=0.9309 pd=7 ps=7
xib2  ib ckin sib2 vss sky130_fd_pr__nfet_01v8_lvt w=3.21 l=0.15 ad=0.9309 as=0.9309 pd=7 ps=7
xqa2  qa ckqp sqa2 vss sky130_fd_pr__nfet_01v8_lvt w=3.21 l=0.15 ad=0.9309 as=0.9309 pd=7 ps=7
xqb2  qb ckqn sqb2 vss sky130_fd_pr__nfet_01v8_lvt w=3.21 l=0.15 ad=0.9309 as=0.9309 pd=7 ps=7
xri2  sia2 sib2 vss sky130_fd_pr__res_high_po w=0.35 l=4.67
xrq2  sqa2 sqb2 vss sky130_fd_pr__res_high_po w=0.35 l=4.67
xivp2 w2b w2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xivn2 w2b w2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* unit 1: weight 1.220 (122 uA), degeneration ~4.9 kohm
xka1  ka1 ibias vss vss sky130_fd_pr__nfet_01v8 w=4.88 l=0.5 ad=1.415 as=1.415 pd=10.34 ps=10.34
xkb1  kb1 ibias vss vss sky130_fd_pr__nfet_01v8 w=4.88 l=0.5 ad=1.415 as=1.415 pd=10.34 ps=10.34
xsia1 sia1 w1 ka1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsib1 sib1 w1 kb1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsqa1 sqa1 w1b ka1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsqb1 sqb1 w1b kb1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xia1  ia ckip sia1 vss sky130_fd_pr__nfet_01v8_lvt w=3.66 l=0.15 ad=1.061 as=1.061 pd=7.9 ps=7.9
xib1  ib ckin sib1 vss sky130_fd_pr__nfet_01v8_lvt w=3.66 l=0.15 ad=1.061 as=1.061 pd=7.9 ps=7.9
xqa1  qa ckqp sqa1 vss sky130_fd_pr__nfet_01v8_lvt w=3.66 l=0.15 ad=1.061 as=1.061 pd=7.9 ps=7.9
xqb1  qb ckqn sqb1 vss sky130_fd_pr__nfet_01v8_lvt w=3.66 l=0.15 ad=1.061 as=1.061 pd=7.9 ps=7.9
xri1  sia1 sib1 vss sky130_fd_pr__res_high_po w=0.35 l=3.98
xrq1  sqa1 sqb1 vss sky130_fd_pr__res_high_po w=0.35 l=3.98
xivp1 w1b w1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xivn1 w1b w1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* unit 0: weight 1.435 (143 uA), degeneration ~4.2 kohm
xka0  ka0 ibias vss vss sky130_fd_pr__nfet_01v8 w=5.74 l=0.5 ad=1.665 as=1.665 pd=12.06 ps=12.06
xkb0  kb0 ibias vss vss sky130_fd_pr__nfet_01v8 w=5.74 l=0.5 ad=1.665 as=1.665 pd=12.06 ps=12.06
xsia0 sia0 w0 ka0 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsib0 sib0 w0 kb0 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsqa0 sqa0 w0b ka0 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsqb0 sqb0 w0b kb0 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xia0  ia ckip sia0 vss sky130_fd_pr__nfet_01v8_lvt w=4.3 l=0.15 ad=1.247 as=1.247 pd=9.18 ps=9.18
xib0  ib ckin sib0 vss sky130_fd_pr__nfet_01v8_lvt w=4.3 l=0.15 ad=1.247 as=1.247 pd=9.18 ps=9.18
xqa0  qa ckqp sqa0 vss sky130_fd_pr__nfet_01v8_lvt w=4.3 l=0.15 ad=1.247 as=1.247 pd=9.18 ps=9.18
xqb0  qb ckqn sqb0 vss sky130_fd_pr__nfet_01v8_lvt w=4.3 l=0.15 ad=1.247 as=1.247 pd=9.18 ps=9.18
xri0  sia0 sib0 vss sky130_fd_pr__res_high_po w=0.35 l=3.24
xrq0  sqa0 sqb0 vss sky130_fd_pr__res_high_po w=0.35 l=3.24
xivp0 w0b w0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xivn0 w0b w0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends pi
