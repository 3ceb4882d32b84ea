* dac_thr7: 7-bit threshold of an error slicer of comet-rx, into the sa_latch threshold pair (trp/trn).
* Same form as dac_trim6: two voltage-mode R-2R ladders of res_high_po, one from the code (outp), one
* from its complement (outn), driven by local CMOS inverters on vdd/vss, each output pulled by Rup to
* vdd and Rdn to vss:
*   v(out) = a*vdd*code/128 + (1-a)*vd,   a = Rp/(R + Rp), Rp = Rup||Rdn, vd = vdd*Rdn/(Rup + Rdn)
*   outp - outn = a*vdd*(2*code - 127)/128: code 64 gives +a*vdd/128 (half an LSB), higher code higher.
* Design review F1: the threshold pair's gain k (sa_latch) is set by the two pairs' overdrives, so the
* DAC's common mode has to sit with the slicer's input common mode (ctle2's output). The first cut's
* 0.722*vdd and +-0.59 V gave k 0.53 to 2.3 over the interfaces' 1.1 to 1.45 V. A ratiometric common
* mode of 0.65*vdd, a little under ctle2's, with the vdd-proportional swing gives about the flatness
* of an exact follower (scratch runs with an ideal DAC: k at a common mode equal to the slicer's 0.93 /
* 0.93 / 0.77 at tt / ss / ff, times vdd a ratio of 1.14 between corners; at 0.65*vdd 1.16), with no
* port more (docs/notes/dac-thr-common-mode.md).
* One resistor width throughout, so a, vd and the common mode are ratios and hold at every corner.
* R = 100.5 kohm (l = 100 um, 995 ohm/um + 0.96 kohm of heads). Rup 30.2 k (l 29.4), Rdn 64.4 k
* (l 63.8): Rp = Rup||Rdn = 20.6 k, a = Rp/(R + Rp) = 0.170, vd = 0.681*vdd, common mode
* a*vdd/2 + (1 - a)*vd = 0.65*vdd. 2R is two R in series. At a = 0.217 the junctions and the
* threshold pair's 2.8 um raised k to 1.18 at tt and the span to +-455.6 mV; a = 0.150 fell to
* +-254.8 mV at tt (k falls with the swing).
* k, span, step and headroom at tt / ss / ff: thr bench (schematic, CTLE codes 12/12), in the datasheet.
.subckt dac_thr7 t6 t5 t4 t3 t2 t1 t0 outp outn vdd vss
* bit 6 (MSB): tb6 = not t6 drives the outn ladder, tt6 = t6 the outp ladder.
* Drivers n 1 / p 2: their ron (~2 kohm) is ~1 % of 2R and nearly equal high and low; minimum
* inverters (ron ~5 kohm, p/n unequal) gave a DNL of -0.72 LSB at the MSB step of dac_thr7 at ss.
xi6p tb6 t6 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi6n tb6 t6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xj6p tt6 tb6 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xj6n tt6 tb6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp6a tt6 mp6 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp6b mp6 outp vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn6a tb6 mn6 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn6b mn6 outn vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp6s outp np5 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn6s outn nn5 vss sky130_fd_pr__res_high_po w=0.35 l=100
* bit 5: tb5 = not t5 drives the outn ladder, tt5 = t5 the outp ladder
xi5p tb5 t5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi5n tb5 t5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xj5p tt5 tb5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xj5n tt5 tb5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp5a tt5 mp5 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp5b mp5 np5 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn5a tb5 mn5 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn5b mn5 nn5 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp5s np5 np4 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn5s nn5 nn4 vss sky130_fd_pr__res_high_po w=0.35 l=100
* bit 4: tb4 = not t4 drives the outn ladder, tt4 = t4 the outp ladder
xi4p tb4 t4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi4n tb4 t4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xj4p tt4 tb4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xj4n tt4 tb4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp4a tt4 mp4 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp4b mp4 np4 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn4a tb4 mn4 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn4b mn4 nn4 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp4s np4 np3 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn4s nn4 nn3 vss sky130_fd_pr__res_high_po w=0.35 l=100
* bit 3: tb3 = not t3 drives the outn ladder, tt3 = t3 the outp ladder
xi3p tb3 t3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi3n tb3 t3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xj3p tt3 tb3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xj3n tt3 tb3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp3a tt3 mp3 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp3b mp3 np3 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn3a tb3 mn3 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn3b mn3 nn3 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp3s np3 np2 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn3s nn3 nn2 vss sky130_fd_pr__res_high_po w=0.35 l=100
* bit 2: tb2 = not t2 drives the outn ladder, tt2 = t2 the outp ladder
xi2p tb2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2n tb2 t2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xj2p tt2 tb2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xj2n tt2 tb2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp2a tt2 mp2 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp2b mp2 np2 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn2a tb2 mn2 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn2b mn2 nn2 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp2s np2 np1 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn2s nn2 nn1 vss sky130_fd_pr__res_high_po w=0.35 l=100
* bit 1: tb1 = not t1 drives the outn ladder, tt1 = t1 the outp ladder
xi1p tb1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1n tb1 t1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xj1p tt1 tb1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xj1n tt1 tb1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp1a tt1 mp1 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp1b mp1 np1 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn1a tb1 mn1 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn1b mn1 nn1 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp1s np1 np0 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn1s nn1 nn0 vss sky130_fd_pr__res_high_po w=0.35 l=100
* bit 0 (LSB): tb0 = not t0 drives the outn ladder, tt0 = t0 the outp ladder
xi0p tb0 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi0n tb0 t0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xj0p tt0 tb0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xj0n tt0 tb0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp0a tt0 mp0 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp0b mp0 np0 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn0a tb0 mn0 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn0b mn0 nn0 vss sky130_fd_pr__res_high_po w=0.35 l=100
* LSB-end terminations, 2R to vss through an always-on NMOS like a driver's (its ron matched)
xtz tz vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrpta np0 mpt vss sky130_fd_pr__res_high_po w=0.35 l=100
xrptb mpt tz vss sky130_fd_pr__res_high_po w=0.35 l=100
xrnta nn0 mnt vss sky130_fd_pr__res_high_po w=0.35 l=100
xrntb mnt tz vss sky130_fd_pr__res_high_po w=0.35 l=100

* attenuators at the outputs (ladder output nodes outp = outp, outn = outn): Rup 40.3 k, Rdn 90.3 k
xrupp outp vdd vss sky130_fd_pr__res_high_po w=0.35 l=29.4
xrdnp outp vss vss sky130_fd_pr__res_high_po w=0.35 l=63.8
xrupn outn vdd vss sky130_fd_pr__res_high_po w=0.35 l=29.4
xrdnn outn vss vss sky130_fd_pr__res_high_po w=0.35 l=63.8
* kickback: 400 fF against ~2 fC a cycle from the threshold pair's gates (R||Rp = 22 k: tau 9 ns)
xcp outp vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcn outn vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
.ends dac_thr7
