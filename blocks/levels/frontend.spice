* frontend level of comet-rx: everything on the two input pads, ahead of ctle1.
* A level, .included by decks, never a listed cell. Once the front end is drawn, its extracted
* netlist takes this place and the wire loads below are deleted.
*   esd_clamp on each pad, one rail_clamp (at the pads), rx_term across the pads.
.subckt frontend padp padn vdd vss
Xesdp padp vdd vss esd_clamp
Xesdn padn vdd vss esd_clamp
Xrail vdd vss rail_clamp
Xterm padp padn vdd vss rx_term
* pre-layout wire load: 25 fF a pad to vss (architecture, capacitance at each pad)
Cwp padp vss 25f
Cwn padn vss 25f
.ends frontend
