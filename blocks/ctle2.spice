* ctle2: second CTLE stage of comet-rx; drives the four slicers (about 10 fF a side each and a
* 2 x 50 kohm common-mode sense each: 40 fF a side and 25 kohm differential in all).
* Same circuit as ctle1 at about twice its current: source-degenerated nfet_01v8_lvt pair,
* res_high_po loads, switched source degeneration; code b3..b0 = 0 least boost, 15 most.
*
* Half-circuit: A(s) = gm*RD / (1 + gm*Z(s)/2),  Z = Rs(code) || (Rhf + 1/(s*Cs)).
* Bias as in ctle1 (design review R4): ibias plus about 100 uA through a res_high_po from vdd in
* one diode; two thirds of the tail current runs as 1/R, so the output common mode (slicer inputs,
* 1.1 to 1.45 V in the block interfaces) holds over the corners.
*
* Figures at tt / ss / ff (ctle bench, schematic, ctle1 -> ctle2 into four lumped slicers):
* output common mode 1.267 / 1.163 / 1.363 V; both stages at code 15: boost at 1 GHz over DC
* 17.5 / 17.6 / 16.5 dB, DC gain -16.1 / -15.5 / -16.8 dB, peak +2.2 / +2.4 / +1.3 dB at
* 2.3 / 1.8 / 2.8 GHz, -3 dB above the peak at 10.6 / 8.6 / 13.0 GHz; at code 0: boost 4.0 / 4.2 /
* 3.5 dB, DC gain +2.4 / +2.3 / +1.9 dB. Supply, both stages and both references: 3.95 / 3.38 /
* 4.68 mA. Offset at the slicers under mismatch: 4.1 mV rms at code 15, 6.8 mV rms at code 8 (tt,
* ctle_offset bench).
.subckt ctle2 inp inn outp outn b3 b2 b1 b0 ibias vdd vss

* --- bias: diode 27.5 um nfet_01v8 L 0.5 at 150 uA (ibias + 101 uA through 10.3 k), gm/ID 12
Xmb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=0.5 ad=0.957 as=0.957 pd=6.948 ps=6.948 m=5 mult=5
Xrr vdd ibias vss sky130_fd_pr__res_high_po w=0.5 l=14.4
* tails: 8.4 x the diode = 1.26 mA a side at tt, 231 um at 5.45 uA/um (gm/ID 12, L 0.5)
Xta sa ibias vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=0.5 ad=0.8165 as=0.8165 pd=5.928 ps=5.928 m=42 mult=42
Xtb sb ibias vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=0.5 ad=0.8165 as=0.8165 pd=5.928 ps=5.928 m=42 mult=42

* --- input pair, lvt, L 0.15: W 25 um at 50 uA/um, gm/ID 8 (sizing table, nfet_01v8_lvt tt),
* gm 10 mS at tt, 8.0 mS at ss (op runs at 1.25 mA); input common mode is ctle1's output, 1.36 to 1.54 V
Xpa outn inp sa vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58
Xpb outp inn sb vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58

* --- loads RD: w 8, l 9.25 -> 42 ohm head + 386 ohm body = 428 ohm; I*RD 0.54 V at tt
* (output pole: 428 ohm x about 75 fF with the slicers = 5 GHz). Width for matching: at w 2 the
* heads' mismatch gave 14 mV rms at the slicers (design note on the load mismatch)
Xla vdd outn vss sky130_fd_pr__res_high_po w=8 l=9.25
Xlb vdd outp vss sky130_fd_pr__res_high_po w=8 l=9.25

* --- degeneration. Fixed Rs0 (code 15): w 1, l 4.5 -> 1.84 k
Xrs0 sa sb vss sky130_fd_pr__res_high_po w=1 l=4.5
* high-frequency branch: Rhf 574 ohm (w 1, l 0.6) in series with Cs 16 x 16 um MIM, 520 fF:
* flattens above 0.53 GHz with the doubled gm; zero at 1/(2 pi (Rs0+Rhf) Cs) = 130 MHz
Xrhf sa hc vss sky130_fd_pr__res_high_po w=1 l=0.6
Xcs hc sb sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* switched branches (switch on when its bit is 0), conductances about 1:2:3.4:6.8
* b0: 2 x (w 1, l 6.98) = 5.3 k, switch 1.5 um
Xr0a sa s0a vss sky130_fd_pr__res_high_po w=1 l=6.98
Xr0b s0b sb vss sky130_fd_pr__res_high_po w=1 l=6.98
Xs0 s0a n0 s0b vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* b1: 2 x (w 1, l 3.14) = 2.8 k, switch 3 um
Xr1a sa s1a vss sky130_fd_pr__res_high_po w=1 l=3.14
Xr1b s1b sb vss sky130_fd_pr__res_high_po w=1 l=3.14
Xs1 s1a n1 s1b vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* b2: 2 x (w 1, l 1.21) = 1.54 k, switch 6 um
Xr2a sa s2a vss sky130_fd_pr__res_high_po w=1 l=1.21
Xr2b s2b sb vss sky130_fd_pr__res_high_po w=1 l=1.21
Xs2 s2a n2 s2b vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* b3: 2 x (w 2, l 1.17) = 0.78 k, switch 12 um
Xr3a sa s3a vss sky130_fd_pr__res_high_po w=2 l=1.17
Xr3b s3b sb vss sky130_fd_pr__res_high_po w=2 l=1.17
Xs3 s3a n3 s3b vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* --- code inverters (static, minimum): n_k = not b_k
Xi0p n0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xi0n n0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xi1p n1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xi1n n1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xi2p n2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xi2n n2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xi3p n3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xi3n n3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ctle2
