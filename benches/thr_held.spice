* ERROR-SLICER THRESHOLD HELD AT ITS MID CODE
* dac_thr7 at code 64 as its slicer's threshold pair sees it, for a bench where the error slicers are
* only the data slicers' neighbours: each output through the DAC's output resistance to its level,
* with the ladder's capacitance. Fitted to dac_thr7's own output impedance (.ac at code 64, 1 MHz to
* 5 GHz: 17.07 / 17.52 / 17.17 kohm with one pole at 22.7 / 22.1 / 22.6 MHz at tt / ss / ff, 389 ohm
* at 1 GHz and 78 ohm at 5 GHz at tt, so 409 fF). The fit's deck held the 15 um wire (2.7 fF) that
* slicer decks add again, so 0.7 % of the capacitance is counted twice. Levels from its .op at code
* 64: 0.650*vdd, outp 1.86 / 1.58 / 2.09 mV above outn at tt / ss / ff, so 0.001*vdd.
.subckt thr_held outp outn vdd vss
vp lp vss dc {0.6505*vdd}
vn ln vss dc {0.6495*vdd}
rp lp outp 17.1k
rn ln outn 17.1k
cp outp vss 409f
cn outn vss 409f
.ends thr_held
