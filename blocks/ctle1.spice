* ctle1: pad-facing CTLE stage of comet-rx. Source-degenerated nfet_01v8_lvt pair, res_high_po loads,
* switched source degeneration; code b3..b0 = 0 gives the least boost, 15 the most.
*
* Half-circuit: A(s) = gm*RD / (1 + gm*Z(s)/2), Z between the two sources:
*   Z = Rs(code) || (Rhf + 1/(s*Cs))   -> Z(0) = Rs, Z(high f) = Rs || Rhf.
* DC gain is held near the resistor ratio 2*RD/Rs at the higher codes, so it moves little with
* process and temperature (design review R4); the boost is (1 + gm*Rs/2) / (1 + gm*(Rs||Rhf)/2).
* Degeneration resistors carry no DC current (one tail per side).
*
* Bias (design review R4): the tail reference is ibias (50 uA from the bench) plus about 100 uA
* that a res_high_po from vdd adds into the same diode, so two thirds of the tail current runs as
* 1/R and follows vdd. I*RD then holds within about 3 % over the corners (with a fixed current it
* moves by +20 / -17 %) and the output common mode stays in 1.3 to 1.6 V (block interfaces, levels
* between blocks) with 55 mV or more to spare.
*
* Figures at tt / ss / ff (ctle bench, schematic, ctle2 and four lumped slicers behind it):
* output common mode 1.454 / 1.357 / 1.546 V; boost of this stage at code 15 8.8 / 8.7 / 8.3 dB;
* sources 0.40 / 0.31 / 0.51 V (frontend scratch op runs), so the tails (Vdsat about 0.12 V) stay
* saturated at ss. Input capacitance 13.6 / 13.9 / 13.1 fF a side (pad bench, code 8).
.subckt ctle1 inp inn outp outn b3 b2 b1 b0 ibias vdd vss

* --- bias: diode carries ibias + (vdd - Vgs)/10.3 k = 150 uA at tt; nfet_01v8 L 0.5 um for output
* resistance, 27.5 um: 5.45 uA/um, gm/ID 12 at L 0.5 (sizing table, nfet_01v8 tt), Vgs 0.76 V
Xmb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=0.5 ad=0.957 as=0.957 pd=6.948 ps=6.948 m=5 mult=5
* reference resistor: w 0.5, l 14.4 -> 538 ohm head + 9.78 k body = 10.3 k at tt, 101 uA
Xrr vdd ibias vss sky130_fd_pr__res_high_po w=0.5 l=14.4
* tails: 4 x the diode = 0.60 mA a side at tt (0.51 mA at ss, 0.71 mA at ff: the 1/R share)
Xta sa ibias vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=0.5 ad=0.8374 as=0.8374 pd=6.08 ps=6.08 m=20 mult=20
Xtb sb ibias vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=0.5 ad=0.8374 as=0.8374 pd=6.08 ps=6.08 m=20 mult=20

* --- input pair, lvt, L 0.15: W 12 um at 50 uA/um, gm/ID 8, fT about 49 GHz (sizing table,
* nfet_01v8_lvt tt); gm 4.8 mS; Cgg 8.6 fF a side (op run), kept small for the pad budget (R6)
Xpa outn inp sa vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xpb outp inn sb vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* --- loads RD: w 4, l 6.15 -> 80 ohm head + 520 ohm body = 600 ohm; I*RD 0.35 V at tt
* (output pole with ctle2's input: about 600 ohm x 40 fF = 6.6 GHz). Width for matching: the head
* mismatch (6.3 %/sqrt(w)) dominated at w 2 (design note on the load mismatch)
Xla vdd outn vss sky130_fd_pr__res_high_po w=4 l=6.15
Xlb vdd outp vss sky130_fd_pr__res_high_po w=4 l=6.15

* --- degeneration. Fixed Rs0 (code 15, most boost): w 1, l 6.5 -> 2.49 k: DC gain -7 dB a stage
Xrs0 sa sb vss sky130_fd_pr__res_high_po w=1 l=6.5
* high-frequency branch: Rhf w 1, l 0.6 -> 574 ohm in series with Cs 13 x 13 um MIM, 346 fF:
* the boost flattens above 1/(2 pi Rhf Cs) = 0.8 GHz; zero at 1/(2 pi (Rs0+Rhf) Cs) = 150 MHz
Xrhf sa hc vss sky130_fd_pr__res_high_po w=1 l=0.6
Xcs hc sb sky130_fd_pr__cap_mim_m3_1 w=13 l=13
* switched branches, about binary in conductance; each split in two halves with its NMOS switch
* in the middle (at the sources' common mode, 0.3 to 0.5 V, so Vgs >= 1.2 V). Switch on when its
* code bit is 0: a lower code puts more conductance across the sources, less DC loss, less boost.
* b0: 2 x (w 1, l 10.4) = 7.5 k, switch 1 um (about 400 ohm)
Xr0a sa s0a vss sky130_fd_pr__res_high_po w=1 l=10.4
Xr0b s0b sb vss sky130_fd_pr__res_high_po w=1 l=10.4
Xs0 s0a n0 s0b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* b1: 2 x (w 1, l 5) = 4.0 k, switch 2 um
Xr1a sa s1a vss sky130_fd_pr__res_high_po w=1 l=5
Xr1b s1b sb vss sky130_fd_pr__res_high_po w=1 l=5
Xs1 s1a n1 s1b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* b2: 2 x (w 1, l 2.2) = 2.19 k, switch 4 um
Xr2a sa s2a vss sky130_fd_pr__res_high_po w=1 l=2.2
Xr2b s2b sb vss sky130_fd_pr__res_high_po w=1 l=2.2
Xs2 s2a n2 s2b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* b3: 2 x (w 2, l 2.2) = 1.12 k (w 2 keeps the heads small), switch 8 um (about 60 ohm)
Xr3a sa s3a vss sky130_fd_pr__res_high_po w=2 l=2.2
Xr3b s3b sb vss sky130_fd_pr__res_high_po w=2 l=2.2
Xs3 s3a n3 s3b vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* --- code inverters (static, minimum): n_k = not b_k drives switch k
Xi0p n0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xi0n n0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xi1p n1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xi1n n1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xi2p n2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xi2n n2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xi3p n3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xi3n n3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ctle1
