* dac_thr7: 7-bit threshold of an error slicer of comet-rx, into the sa_latch threshold pair (trp/trn).
* Same form as dac_trim6: two voltage-mode R-2R ladders of res_high_po, one from the code (outp), one
* from its complement (outn), driven by local CMOS inverters on vdd/vss, each output pulled by Rup to
* vdd and Rdn to vss:
*   v(out) = a*vdd*code/128 + (1-a)*vd,   a = Rp/(R + Rp), Rp = Rup||Rdn, vd = vdd*Rdn/(Rup + Rdn)
*   outp - outn = a*vdd*(2*code - 127)/128: code 64 gives +a*vdd/128 (half an LSB), higher code higher.
* a = 0.33. Measured (DAC transfer over all codes, op, scratch deck): outp - outn +-0.586 / +-0.557 /
* +-0.616 V at tt / ss / ff, LSB 9.2 / 8.8 / 9.7 mV, DNL -0.21 / -0.25 / -0.18 LSB, common mode 1.30 /
* 1.23 / 1.36 V, 25 / 20 / 30 uA. Input-referred through the threshold pair's gain k (balance by
* bisection, slicer_err, codes 0 and 127): beyond +-600 mV (the search's range) at ctle2's common mode
* of each corner, +-293 mV at its weakest (ss, 1.45 V input common mode), +-487 mV at ff, 1.45 V: at
* least the +-260 mV the error slicer needs everywhere in the interfaces' range.
* One resistor width throughout, so a, vd and the common mode are ratios and hold at every corner.
* R = 100 kohm (l = 100 um, 995 ohm/um + 0.96 kohm of heads): Rp = 49 kohm. 2R is two R in series.
.subckt dac_thr7 t6 t5 t4 t3 t2 t1 t0 outp outn vdd vss
* bit 6 (MSB): tb6 = not t6 drives the outn ladder, tt6 = t6 the outp ladder.
* Drivers n 1 / p 2: their ron (~2 kohm) is ~1 % of 2R and nearly equal high and low; minimum
* inverters (ron ~5 kohm, p/n unequal) gave a DNL of -0.72 LSB at the MSB step of dac_thr7 at ss.
xi6p tb6 t6 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xi6n tb6 t6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xj6p tt6 tb6 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xj6n tt6 tb6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xrp6a tt6 mp6 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp6b mp6 outp vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn6a tb6 mn6 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn6b mn6 outn vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp6s outp np5 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn6s outn nn5 vss sky130_fd_pr__res_high_po w=0.35 l=100
* bit 5: tb5 = not t5 drives the outn ladder, tt5 = t5 the outp ladder
xi5p tb5 t5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xi5n tb5 t5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xj5p tt5 tb5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xj5n tt5 tb5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xrp5a tt5 mp5 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp5b mp5 np5 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn5a tb5 mn5 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn5b mn5 nn5 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp5s np5 np4 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn5s nn5 nn4 vss sky130_fd_pr__res_high_po w=0.35 l=100
* bit 4: tb4 = not t4 drives the outn ladder, tt4 = t4 the outp ladder
xi4p tb4 t4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xi4n tb4 t4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xj4p tt4 tb4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xj4n tt4 tb4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xrp4a tt4 mp4 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp4b mp4 np4 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn4a tb4 mn4 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn4b mn4 nn4 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp4s np4 np3 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn4s nn4 nn3 vss sky130_fd_pr__res_high_po w=0.35 l=100
* bit 3: tb3 = not t3 drives the outn ladder, tt3 = t3 the outp ladder
xi3p tb3 t3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xi3n tb3 t3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xj3p tt3 tb3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xj3n tt3 tb3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xrp3a tt3 mp3 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp3b mp3 np3 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn3a tb3 mn3 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn3b mn3 nn3 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp3s np3 np2 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn3s nn3 nn2 vss sky130_fd_pr__res_high_po w=0.35 l=100
* bit 2: tb2 = not t2 drives the outn ladder, tt2 = t2 the outp ladder
xi2p tb2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xi2n tb2 t2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xj2p tt2 tb2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xj2n tt2 tb2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xrp2a tt2 mp2 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp2b mp2 np2 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn2a tb2 mn2 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn2b mn2 nn2 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp2s np2 np1 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn2s nn2 nn1 vss sky130_fd_pr__res_high_po w=0.35 l=100
* bit 1: tb1 = not t1 drives the outn ladder, tt1 = t1 the outp ladder
xi1p tb1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xi1n tb1 t1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xj1p tt1 tb1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xj1n tt1 tb1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xrp1a tt1 mp1 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp1b mp1 np1 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn1a tb1 mn1 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn1b mn1 nn1 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp1s np1 np0 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn1s nn1 nn0 vss sky130_fd_pr__res_high_po w=0.35 l=100
* bit 0 (LSB): tb0 = not t0 drives the outn ladder, tt0 = t0 the outp ladder
xi0p tb0 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xi0n tb0 t0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xj0p tt0 tb0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xj0n tt0 tb0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xrp0a tt0 mp0 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrp0b mp0 np0 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn0a tb0 mn0 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn0b mn0 nn0 vss sky130_fd_pr__res_high_po w=0.35 l=100
* LSB-end terminations, 2R to vss through an always-on NMOS like a driver's (its ron matched)
xtz tz vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xrpta np0 mpt vss sky130_fd_pr__res_high_po w=0.35 l=100
xrptb mpt tz vss sky130_fd_pr__res_high_po w=0.35 l=100
xrnta nn0 mnt vss sky130_fd_pr__res_high_po w=0.35 l=100
xrntb mnt tz vss sky130_fd_pr__res_high_po w=0.35 l=100

* attenuators at the outputs (ladder output nodes outp = outp, outn = outn): Rup 59.2 k, Rdn 292 k
xrupp outp vdd vss sky130_fd_pr__res_high_po w=0.35 l=58.6
xrdnp outp vss vss sky130_fd_pr__res_high_po w=0.35 l=292.5
xrupn outn vdd vss sky130_fd_pr__res_high_po w=0.35 l=58.6
xrdnn outn vss vss sky130_fd_pr__res_high_po w=0.35 l=292.5
* kickback: 400 fF against ~2 fC a cycle from the threshold pair's gates (tau 13 ns)
xcp outp vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcn outn vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
.ends dac_thr7
