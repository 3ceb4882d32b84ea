* dac_trim6: 6-bit offset trim of a data slicer of comet-rx, into the sa_latch threshold pair (trp/trn).
* Two voltage-mode R-2R ladders of res_high_po, one driven by the code (outp), one by its complement
* (outn), from local CMOS inverters on vdd/vss (stiff rails: the ladders' code-dependent currents cannot
* bend the levels). Each ladder's output (Thevenin R) is pulled by Rup to vdd and Rdn to vss:
*   v(out) = a*vdd*code/64 + (1-a)*vd,   a = Rp/(R + Rp), Rp = Rup||Rdn, vd = vdd*Rdn/(Rup + Rdn)
*   outp - outn = a*vdd*(2*code - 63)/64: code 32 gives +a*vdd/64 (half an LSB), higher code higher.
* a = 0.075. Measured (DAC transfer over all codes, op, scratch deck): outp - outn +-133 / +-126 /
* +-140 mV at tt / ss / ff, LSB 4.2 / 4.0 / 4.4 mV, DNL -0.05 / -0.06 / -0.04 LSB, common mode 1.30 /
* 1.23 / 1.36 V (0.722*vdd), 51 / 41 / 62 uA. Input-referred through the threshold pair's gain k (0.53
* to 2.3 over corners and the 1.1 to 1.45 V input common mode; balance by bisection, slicer_data, codes
* 0 and 63): +-112 / +-120 / +-107 mV at ctle2's common mode of each corner (1.27 / 1.16 / 1.36 V),
* +-62 mV at its weakest (ss, 1.45 V). Against the untrimmed offset: kit mismatch figures give sigma
* ~ 9.1 mV (input pair) and k*12.9 mV (threshold pair) plus the latch, about 12 to 15 mV, so +-4 sigma
* is 48 to 60 mV; the offset bench read at most 44.5 mV untrimmed over 5 seeds at each corner
* (sign-off run, datasheet). Common mode 0.722*vdd, where
* the threshold pair has a useful overdrive. One resistor width throughout, so a, vd and the common mode
* are ratios and hold at every corner; only the ladder's absolute value moves.
* R = 200 kohm (l = 200 um at ~995 ohm/um + 0.96 kohm of heads): a small a needs Rp << R, and
* Rp = 16 kohm keeps the attenuator at ~25 uA an output. 2R is two R in series (heads match exactly).
.subckt dac_trim6 t5 t4 t3 t2 t1 t0 outp outn vdd vss
* bit 5 (MSB): tb5 = not t5 drives the outn ladder, tt5 = t5 the outp ladder.
* Drivers n 1 / p 2: their ron (~2 kohm) is ~1 % of 2R and nearly equal high and low; minimum
* inverters (ron ~5 kohm, p/n unequal) gave a DNL of -0.72 LSB at the MSB step of dac_thr7 at ss.
xi5p tb5 t5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi5n tb5 t5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xj5p tt5 tb5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xj5n tt5 tb5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp5a tt5 mp5 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrp5b mp5 outp vss sky130_fd_pr__res_high_po w=0.35 l=200
xrn5a tb5 mn5 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrn5b mn5 outn vss sky130_fd_pr__res_high_po w=0.35 l=200
xrp5s outp np4 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrn5s outn nn4 vss sky130_fd_pr__res_high_po w=0.35 l=200
* bit 4: tb4 = not t4 drives the outn ladder, tt4 = t4 the outp ladder
xi4p tb4 t4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi4n tb4 t4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xj4p tt4 tb4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xj4n tt4 tb4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp4a tt4 mp4 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrp4b mp4 np4 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrn4a tb4 mn4 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrn4b mn4 nn4 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrp4s np4 np3 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrn4s nn4 nn3 vss sky130_fd_pr__res_high_po w=0.35 l=200
* bit 3: tb3 = not t3 drives the outn ladder, tt3 = t3 the outp ladder
xi3p tb3 t3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi3n tb3 t3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xj3p tt3 tb3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xj3n tt3 tb3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp3a tt3 mp3 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrp3b mp3 np3 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrn3a tb3 mn3 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrn3b mn3 nn3 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrp3s np3 np2 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrn3s nn3 nn2 vss sky130_fd_pr__res_high_po w=0.35 l=200
* bit 2: tb2 = not t2 drives the outn ladder, tt2 = t2 the outp ladder
xi2p tb2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2n tb2 t2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xj2p tt2 tb2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xj2n tt2 tb2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp2a tt2 mp2 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrp2b mp2 np2 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrn2a tb2 mn2 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrn2b mn2 nn2 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrp2s np2 np1 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrn2s nn2 nn1 vss sky130_fd_pr__res_high_po w=0.35 l=200
* bit 1: tb1 = not t1 drives the outn ladder, tt1 = t1 the outp ladder
xi1p tb1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1n tb1 t1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xj1p tt1 tb1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xj1n tt1 tb1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp1a tt1 mp1 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrp1b mp1 np1 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrn1a tb1 mn1 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrn1b mn1 nn1 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrp1s np1 np0 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrn1s nn1 nn0 vss sky130_fd_pr__res_high_po w=0.35 l=200
* bit 0 (LSB): tb0 = not t0 drives the outn ladder, tt0 = t0 the outp ladder
xi0p tb0 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi0n tb0 t0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xj0p tt0 tb0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xj0n tt0 tb0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp0a tt0 mp0 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrp0b mp0 np0 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrn0a tb0 mn0 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrn0b mn0 nn0 vss sky130_fd_pr__res_high_po w=0.35 l=200
* LSB-end terminations, 2R to vss through an always-on NMOS like a driver's (its ron matched)
xtz tz vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrpta np0 mpt vss sky130_fd_pr__res_high_po w=0.35 l=200
xrptb mpt tz vss sky130_fd_pr__res_high_po w=0.35 l=200
xrnta nn0 mnt vss sky130_fd_pr__res_high_po w=0.35 l=200
xrntb mnt tz vss sky130_fd_pr__res_high_po w=0.35 l=200

* attenuators at the outputs (ladder output nodes outp = outp, outn = outn): Rup 21.9 k, Rdn 62.4 k
xrupp outp vdd vss sky130_fd_pr__res_high_po w=0.35 l=21.1
xrdnp outp vss vss sky130_fd_pr__res_high_po w=0.35 l=61.7
xrupn outn vdd vss sky130_fd_pr__res_high_po w=0.35 l=21.1
xrdnn outn vss vss sky130_fd_pr__res_high_po w=0.35 l=61.7
* kickback: the threshold pair's gates kick ~2 fC a cycle; 400 fF holds that to a few mV (tau 6 ns)
xcp outp vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcn outn vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
.ends dac_trim6
