* ctle2: second CTLE stage of comet-rx; drives the four slicers (about 10 fF a side each, 40 fF a side
* in all). With cal = 1 its tails feed a dummy path instead of the input pair, so the slicers see the
* operating common mode and source impedance with no data, while they are trimmed (design review T2, V4).
* Same circuit as ctle1 at about twice its current: source-degenerated nfet_01v8_lvt pair,
* res_high_po loads, switched source degeneration; code b3..b0 = 0 least boost, 15 most.
*
* Half-circuit: A(s) = gm*RD / (1 + gm*Z(s)/2),  Z = Rs(code) || (Rhf + 1/(s*Cs)).
* Bias as in ctle1 (design review R4): ibias plus about 100 uA through a res_high_po from vdd in
* one diode; two thirds of the tail current runs as 1/R, so the output common mode (slicer inputs,
* 1.1 to 1.45 V in the block interfaces) holds over the corners.
*
* ctle bench (schematic), code 15, tt / ss / ff: boost 19.3 / 19.3 / 18.2 dB, -3 dB 6.1 / 4.5 / 7.9 GHz
.subckt ctle2 inp inn outp outn b3 b2 b1 b0 cal ibias vdd vss

* --- bias: diode 55 um nfet_01v8 L 1 at about 150 uA (ibias + about 100 uA through 10.3 k)
Xmb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=11 l=1 ad=1.914 as=1.914 pd=13.55 ps=13.55 m=5 mult=5
Xrr vdd ibias vss sky130_fd_pr__res_high_po w=0.5 l=14.4
* tails: 8.4 x the diode, about 1.3 mA a side at tt. L 1 and 462 um (first cut L 0.5, 231 um): in cal
* each output carries its own tail's current, so the tails' mismatch is in the pins' differential that
* the slicers are trimmed to (3.3 mV rms of the 4.0 in cal at the first cut's size)
Xta ta ibias vss vss sky130_fd_pr__nfet_01v8 w=11 l=1 ad=1.633 as=1.633 pd=11.56 ps=11.56 m=42 mult=42
Xtb tb ibias vss vss sky130_fd_pr__nfet_01v8 w=11 l=1 ad=1.633 as=1.633 pd=11.56 ps=11.56 m=42 mult=42

* --- calibration steering. Each tail reaches its own pair through a series switch (on while cal = 0)
* or its own side's output through a dummy (on while cal = 1). A side's output current is then its
* tail's in both states, so the dummies' own mismatch never reaches the slicers, and the two sides
* share no node in cal. Switch 20 um: about 70 ohm in series with the tail's current source, so it
* leaves the signal alone. Dummy 7 um: the tail's drain sits about where the switch leaves it in
* operation, so the tails' current and the output common mode hold (slicer_cm bench).
Xsa sa calb ta vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.9062 as=0.9062 pd=6.612 ps=6.612 m=4 mult=4
Xsb sb calb tb vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.9062 as=0.9062 pd=6.612 ps=6.612 m=4 mult=4
Xda outn cal ta vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=0.7612 as=0.7612 pd=5.685 ps=5.685 m=2 mult=2
Xdb outp cal tb vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=0.7612 as=0.7612 pd=5.685 ps=5.685 m=2 mult=2
Xicp calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xicn calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- input pair, lvt, L 0.15: W 25 um at 50 uA/um, gm/ID 8 (sizing table, nfet_01v8_lvt tt),
* gm 10 mS at tt, 8.0 mS at ss (op runs at 1.25 mA); input common mode is ctle1's output, 1.36 to 1.54 V
Xpa dn inp sa vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58
Xpb dp inn sb vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58

* --- idle pair in cal. The cascodes open and the pair's drains and sources go to vdd, so ctle1's
* swing (up to 1.76 V at ss, -40 C) cannot lift a gate past threshold. With the drains on the outputs
* a gate 0.56 V over their common mode half-formed the channel, whose charge followed ctle1's edges
* onto the slicer pins (19 mV at ss, -40 C), and no MIM neutraliser tracks that capacitance over the
* corners (design note on ctle2's idle pair in the cold). Cascodes 40 um in 8 fingers: at the pair's
* 25 um the pair kept 0.33 V at ss, 125 C and both stages lost 1.2 dB at 5 GHz, now 0.37 V and 0.7 dB
* (the ctle bench's deck at ss, schematic, against the stage without cascodes).
Xka outn calb dn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=0.8156 as=0.8156 pd=5.951 ps=5.951 m=8 mult=8
Xkb outp calb dp vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=0.8156 as=0.8156 pd=5.951 ps=5.951 m=8 mult=8
Xwa dn calb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xwb dp calb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xua sa calb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xub sb calb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --- loads RD: w 16, l 19.5 -> 21 ohm head + 407 ohm body = 428 ohm; I*RD 0.54 V at tt
* (output pole: 428 ohm x about 75 fF with the slicers = 5 GHz). Width for matching: at w 2 the
* heads' mismatch gave 14 mV rms at the slicers (design note on the load mismatch); w 8 left 2.2 mV
* rms in cal, which the trims learn
Xla vdd outn vss sky130_fd_pr__res_high_po w=16 l=19.5
Xlb vdd outp vss sky130_fd_pr__res_high_po w=16 l=19.5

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
