* slicer_data level of comet-rx: a data slicer with its offset trim.
* A level, .included by decks, never a listed cell. sa_latch + dac_trim6 into its threshold pair.
*   outp = 1 iff (inp - inn) + k*(v(trp) - v(trn)) > 0; trim code t5..t0, MSB first, mid code 32 ~ 0.
* Inner nets: xs.* (sa_latch: gp gn are the pair's gates), trp trn.
.subckt slicer_data inp inn ck t5 t4 t3 t2 t1 t0 outp outn vdd vss
Xs inp inn trp trn ck outp outn vdd vss sa_latch
Xd t5 t4 t3 t2 t1 t0 trp trn vdd vss dac_trim6
* DAC to the threshold pair (wire level, um)
Xwtrp trp vss wire um=15
Xwtrn trn vss wire um=15
.ends slicer_data
