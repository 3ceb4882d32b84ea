* rail_clamp: RC-triggered supply clamp of comet-rx, one per lane, placed at the pads.
* A fast rise of vdd (an ESD strike through a pad's PMOS drain diode) leaves the trigger node low
* behind the RC; the first inverter lifts h with vdd, the second pulls the clamp PMOS's gate to vss,
* and the clamp sinks the strike from vdd to vss. A slow power-up ramp (much longer than tau) keeps
* trig near vdd, h low and the clamp's gate at vdd.
*
* Leakage (design review F6): the clamp is a high-Vt PMOS. At 125 C nfet_01v8's off current per unit
* of on-current at 2.1 V is the same at any L from 0.18 to 1 um (Ion/Ioff about 1.5e7 at ss), so a
* longer L only moves area; pfet_01v8_hvt at L 0.25 gives about 6e8 (scratch device sweeps, design
* note on the rail clamp's leakage). The first clamp (nfet_01v8, 2000 um, L 0.18) leaked 62 / 199 nA
* at ss / ff, 125 C.
* Figures, schematic, tt / ss / ff: leakage at 125 C 4.9 / 3.9 / 6.8 nA (esd bench, leak_rail_na; at
* ff 1.6 nA clamp channel, 2.7 nA its drain junction, 1.7 nA the off pull-down stack). Rail clamp
* alone (scratch transient runs): 1 A forced into an unpowered vdd (10 ns rise, 150 ns) holds vdd at
* 2.07 / 2.12 / 2.01 V from 2 ns on, with a first spike of 2.42 / 2.76 / 2.31 V in the first half
* nanosecond, while h comes up (the NMOS clamp's: 2.17 / 2.26 / 2.10 V spike, 1.94 / 2.23 / 1.79 V
* from 2 ns on); tau = 1.8 / 2.4 / 1.4 us; a 10 us supply ramp draws at most 1.3 uA (ss).
.subckt rail_clamp vdd vss
* trigger resistor: res_high_po w 0.35 um, 560 um long (meandered): about 0.56 Mohm at tt
Xrt vdd trig vss sky130_fd_pr__res_high_po w=0.35 l=560
* trigger capacitor: 40 x 40 um MIM, about 3.2 pF: tau = R*C about 1.8 us at tt, >= 1 us at ff
* (R -17 %, C -11 %), so the clamp stays on for a whole HBM pulse (about 150 ns decay); no longer,
* so that a 10 us supply ramp at ss does not turn it on (design note on the power-up ramp)
Xct trig vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
* first inverter, trig -> h. PMOS: off in normal operation with vdd across it, so high-Vt at L 0.25
* (0.01 nA at 125 C); its high threshold also ignores trig's lag of about 0.4 V below vdd during a
* 10 us ramp at ss (a pfet_01v8 at L 0.18 here fired the clamp, 13 mA); 60 um so that h follows vdd
* within about half a nanosecond of a strike. NMOS: holds h at vss in normal operation, minimum-ish
Xi1p h trig vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.25 ad=1.692 as=1.692 pd=12 ps=12 m=6 mult=6
Xi1n h trig vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
* second inverter, h -> g. PMOS: holds the clamp's gate at vdd in normal operation (on; the 20 pF
* gate follows a 10 us ramp with 3 uA). NMOS: pulls the gate to vss within a nanosecond of a strike;
* two 160 um devices in series, as strong as one 80 um but leaking 1.7 nA at ff, 125 C, against
* 5.4 nA for the single one (off in normal operation with vdd across it)
Xi2p g h vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xi2n g h n2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=1.541 as=1.541 pd=10.93 ps=10.93 m=16 mult=16
Xi2m n2 h vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=1.541 as=1.541 pd=10.93 ps=10.93 m=16 mult=16
* clamp: pfet_01v8_hvt 320 x 25 um = 8000 um, L 0.25: 1 A at 2.07 / 2.12 / 2.01 V of gate drive
* (tt / ss / ff, the NMOS clamp's figures at sizing: 2.09 / 2.16 / 2.03 V); L 0.25, where the
* high-Vt device's leakage stops falling with L (37 nA at L 0.18 for the same 1 A at ff, 125 C);
* 25 um fingers put every p+ point within about 13 um of the n+ ring (latch-up, as drawn for the
* first clamp: design note on its layout) and keep the poly gate's RC near 0.1 ns. Units of one
* finger: half a shared 0.60 um drain strip, ad = 0.30 x 25 um, pd = 25 + 0.60 um (BSIM4 perMod 1:
* the perimeter includes the gate edge); sources alike
Xmc vss g vdd vdd sky130_fd_pr__pfet_01v8_hvt w=25 l=0.25 ad=7.5 pd=25.6 as=7.5 ps=25.6 m=320 mult=320
.ends rail_clamp
