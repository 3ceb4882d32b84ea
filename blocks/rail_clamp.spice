* rail_clamp: RC-triggered supply clamp of comet-rx, one per lane, placed at the pads.
* A fast rise of vdd (an ESD strike through a pad's PMOS drain diode) leaves the trigger node low
* behind the RC; the inverter then drives the big NMOS on and it sinks the strike from vdd to vss.
* A slow power-up ramp (much longer than tau) keeps trig at vdd and the clamp off.
* Figures (frontend scratch runs, schematic): tau = 1.8 / 2.4 / 1.4 us at tt / ss / ff; with 1 A
* forced into an unpowered vdd (10 ns rise, 150 ns) vdd holds at 2.09 / 2.16 / 2.03 V peak;
* leakage 0.7 nA at tt 27 C, 68 nA at ss 125 C (clamp subthreshold current); a 10 us supply ramp
* draws at most 0.16 mA (ss).
.subckt rail_clamp vdd vss
* trigger resistor: res_high_po w 0.35 um, 560 um long (meandered): about 0.56 Mohm at tt
Xrt vdd trig vss sky130_fd_pr__res_high_po w=0.35 l=560
* trigger capacitor: 40 x 40 um MIM, about 3.2 pF: tau = R*C about 1.8 us at tt, >= 1 us at ff
* (R -17 %, C -11 %), so the clamp stays on for a whole HBM pulse (about 150 ns decay); no longer,
* so that a 10 us supply ramp at ss does not turn it on (design note on the power-up ramp)
Xct trig vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
* inverter: the PMOS pulls the 3 pF clamp gate up in about 1 ns; the NMOS holds it off in normal
* operation; L 0.18 um
Xip g trig vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.18 m=6 mult=6
Xin g trig vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.18 m=1 mult=1
* clamp: nfet_01v8, 20 x 100 um = 2000 um, L 0.18 um: about 1 A at 1.8 V gate drive; its
* subthreshold current is the block's leakage (reported at 125 C)
Xmc vdd g vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.18 m=20 mult=20
.ends rail_clamp
