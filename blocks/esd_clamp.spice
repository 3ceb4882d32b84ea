* esd_clamp: local pad clamp of comet-rx, one per input pad.
* ggNMOS (gate, source, body on vss) and gate-off PMOS (gate, source, body on vdd), drains on the pad.
* In normal operation both are off and only their drain junctions load the pad; under a positive
* strike the PMOS drain diode conducts into vdd (and the rail clamp), under a negative one the NMOS
* drain diode conducts from vss. No isolation resistor (specification: local-clamp scheme).
*
* Sizing is by drain junction area against the pad-capacitance budget (architecture, capacitance at
* each pad): ggNMOS drain 22 fF, PMOS drain 28 fF at tt. Drawn as multi-finger devices with shared
* drain strips 0.60 um wide (ballast: contact 0.17 um plus 0.215 um to each gate), the drain
* perimeter counted on the strip ends only (gate edges excluded, BSIM4 perMod 1). Modelled as m
* single-gate units so the junction area is set per unit and does not depend on nf handling.
*
* Unit = one finger: width wf, half a shared drain strip (0.30 um x wf, perimeter 0.60 um),
* half a shared source strip (same). Figures: scratch AC run at 1 GHz, pad at 1.20 V, tt (frontend
* scratch run): drain capacitance 0.635 fF/um NMOS, 0.42 fF/um PMOS, gate overlap included.
* In the lane at the pad common mode (pad bench, tt / ss / ff): ggNMOS drain 21.6 / 23.7 /
* 19.4 fF, PMOS drain 27.7 / 30.0 / 25.4 fF. Leakage at 125 C, pad at 2/3 of vdd (scratch op run, ss
* models): 0.7 nA NMOS, 0.8 nA PMOS.
.subckt esd_clamp pad vdd vss
* ggNMOS: 4 fingers x 8.5 um = 34 um -> 21.6 fF at tt; L 0.18 um, the kit's minimum, for the
* lowest trigger and on-resistance (snapback is not modelled by the kit; the drain diode is)
Xn pad vss vss vss sky130_fd_pr__nfet_01v8 w=8.5 l=0.18 ad=2.55 pd=0.60 as=2.55 ps=0.60 m=4 mult=4
* gate-off PMOS: 8 fingers x 8.25 um = 66 um -> 27.7 fF at tt; carries the positive strike
* through its drain diode into vdd, so it is the larger of the two
Xp pad vdd vdd vdd sky130_fd_pr__pfet_01v8 w=8.25 l=0.18 ad=2.475 pd=0.60 as=2.475 ps=0.60 m=8 mult=8
.ends esd_clamp
