* dac_thr7: 7-bit threshold of an error slicer of comet-rx, into the sa_latch threshold pair (trp/trn).
* Same form as dac_trim6: two voltage-mode R-2R ladders of res_high_po, one from the code (outp), one
* from its complement (outn), driven by local CMOS inverters on vdd/vss, each output pulled by Rup to
* vdd and Rdn to vss:
*   v(out) = a*vdd*code/128 + (1-a)*vd,   a = Rp/(R + Rp), Rp = Rup||Rdn, vd = vdd*Rdn/(Rup + Rdn)
*   outp - outn = a*vdd*(2*code - 127)/128: code 64 gives +a*vdd/128 (half an LSB), higher code higher.
* Design review F1: the threshold pair's gain k (sa_latch) is set by the two pairs' overdrives, so the
* DAC's common mode has to sit with the slicer's input common mode (ctle2's output, 1.267 / 1.163 /
* 1.363 V at tt / ss / ff). The first cut's 0.722*vdd and +-0.59 V gave k 0.53 to 2.3 over the
* interfaces' 1.1 to 1.45 V and a span beyond +-600 mV at ctle2's common mode. Now a = 0.217 and a
* common mode of 0.65*vdd (1.17 / 1.11 / 1.23 V at tt / ss / ff), a little under ctle2's: a
* ratiometric common mode with the vdd-proportional swing gives about the flatness of an exact
* follower (scratch runs with an ideal DAC: k at a common mode equal to the slicer's 0.93 / 0.93 /
* 0.77 at tt / ss / ff, times vdd a ratio of 1.14 between corners; at 0.65*vdd 1.16), with no port
* more (docs/notes/dac-thr-common-mode.md).
* Figures (thr bench, python3 -m comet.thr, schematic, error slicers at ctle2's output common mode of
* the corner, CTLE codes 13/13), tt / ss / ff:
*   outp - outn at code 127  +0.386 / +0.367 / +0.406 V (LSB 6.09 / 5.78 / 6.39 mV at the pins),
*   largest step 1.009 / 1.011 / 1.008 average steps, smallest 0.779 / 0.737 / 0.804 (DNL -0.22 /
*   -0.26 / -0.20 LSB, monotonic); common mode 1.168 / 1.110 / 1.227 V; 43 / 35 / 53 uA (first cut
*   25 / 20 / 30 uA: Rup and Rdn are lower now);
*   k at the input 0.817 / 0.889 / 0.706;  span input-referred +-315.6 / +-325.9 / +-286.8 mV,
*   step 4.97 / 5.13 / 4.52 mV average, 5.02 / 5.19 / 4.55 mV largest;
*   zero (code 64, half an LSB, no mismatch) -1.4 / -1.5 / -1.4 mV.
*   Error slicer's untrimmed offset under mismatch (16 copies at code 64, seed 1): 15.3 / 15.5 / 15.5
*   mV rms, largest 26.6 / 26.7 / 27.1 mV (seed 2024 gave 11.4 / 11.7 / 11.4: 16 copies pin sigma to
*   about +-20 %); with h0 at CTLE codes 13/13 (157.7 / 193.7 / 115.2 mV) the headroom
*   (span - h0 - 4 sigma) / largest step is 19.3 / 13.6 / 24.1 codes (design review P1: >= 8).
*   The register defaults are now 12/12 (13/13 over-equalised the pulse and moved the CDR's lock
*   75 ps early: docs/notes/ctle-default-codes-h0.md); the thr bench's figures at 12/12 are those
*   of the sign-off run, in the datasheet.
*   The first try (a = 0.23) gave +-354.6 mV at ss, over the +-350 mV the architecture allows.
* One resistor width throughout, so a, vd and the common mode are ratios and hold at every corner.
* R = 100.5 kohm (l = 100 um, 995 ohm/um + 0.96 kohm of heads). Rup 30.2 k (l 29.4), Rdn 64.4 k
* (l 63.8): Rp = Rup||Rdn = 20.6 k, a = Rp/(R + Rp) = 0.170, vd = 0.681*vdd, common mode
* a*vdd/2 + (1 - a)*vd = 0.65*vdd. 2R is two R in series. a was 0.217 (the figures above) until the
* junctions and the threshold pair's 2.8 um raised k to 1.18 at tt: the span read +-455.6 mV;
* a = 0.150 gave +-254.8 / 270.1 / 251.5 mV at tt / ss / ff (k falls with the swing).
* At 0.170 (thr bench, CTLE 12/12, tt / ss / ff): k 1.02 / 1.13 / 0.96, span +-309.1 / 324.0 / 305.1 mV,
* step 4.87 / 5.10 / 4.80 mV, headroom 15.3 / 8.3 / 24.9 codes.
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
