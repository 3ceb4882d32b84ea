* dac_trim6: 6-bit offset trim of a data slicer of comet-rx, into the sa_latch threshold pair (trp/trn).
* Two voltage-mode R-2R ladders of res_high_po, one driven by the code (outp), one by its complement
* (outn), from local CMOS inverters on vdd/vss (stiff rails: the ladders' code-dependent currents cannot
* bend the levels). Each ladder's output (Thevenin R) is pulled by Rup to vdd and Rdn to vss:
*   v(out) = a*vdd*code/64 + (1-a)*vd,   a = Rp/(R + Rp), Rp = Rup||Rdn, vd = vdd*Rdn/(Rup + Rdn)
*   outp - outn = a*vdd*(2*code - 63)/64: code 32 gives +a*vdd/64 (half an LSB), higher code higher.
* a = 0.050 and a common mode of 0.65*vdd, as dac_thr7's, so the threshold pair works at the error
* slicers' operating point (design review T2, V4). Its gain k there is 1.02 / 1.13 / 0.96 at tt / ss /
* ff, the secant to dac_thr7's full scale (thr bench, schematic, CTLE codes 12/12): +-88.6 mV at the
* DAC at tt is then +-89 mV or more input-referred at every corner, and the step 2.7 to 3.0 mV at the
* DAC is 2.8 to 3.0 mV. No bench measures k over this DAC's own range. In the offset bench at ss
* (schematic, two samples) the trims moved 4 to 10 codes for 7.2 to 21.9 mV of untrimmed offset, 1.8
* to 2.4 mV a code, which would put the span at +-57 to +-76 mV. The first cut (a = 0.075, common
* mode 0.722*vdd) gave about 4 mV steps and a k of 0.53 to 2.3 over the input common mode.
* One resistor width throughout, so a, vd and the common mode are ratios and hold at every corner;
* only the ladder's absolute value moves. R = 200 kohm (l = 200 um at ~995 ohm/um + 0.96 kohm of
* heads), 2R two R in series (heads match exactly). Rup 16.0 k (l 15.1), Rdn 30.8 k (l 30.0):
* Rp = Rup||Rdn = 10.5 k, a = Rp/(R + Rp) = 0.050, vd = 0.658*vdd, common mode 0.650*vdd, 38 uA an
* output.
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

* attenuators at the outputs (ladder output nodes outp = outp, outn = outn): Rup 16.0 k, Rdn 30.8 k
xrupp outp vdd vss sky130_fd_pr__res_high_po w=0.35 l=15.1
xrdnp outp vss vss sky130_fd_pr__res_high_po w=0.35 l=30.0
xrupn outn vdd vss sky130_fd_pr__res_high_po w=0.35 l=15.1
xrdnn outn vss vss sky130_fd_pr__res_high_po w=0.35 l=30.0
* kickback: the threshold pair's gates kick ~2 fC a cycle; 400 fF holds that to a few mV (tau 4 ns)
xcp outp vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcn outn vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
.ends dac_trim6
