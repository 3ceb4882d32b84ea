* slicer_err level of comet-rx: an error slicer with its threshold DAC.
* A level, .included by decks, never a listed cell. sa_latch + dac_thr7 into its threshold pair.
*   outp = 1 iff (inp - inn) + k*(v(trp) - v(trn)) > 0; threshold code t6..t0, MSB first, mid code 64
*   ~ 0; a higher code lowers the input level at which outp turns to 1.
* Inner nets: xs.* (sa_latch: gp gn are the pair's gates), trp trn.
.subckt slicer_err inp inn ck t6 t5 t4 t3 t2 t1 t0 outp outn vdd vss
Xs inp inn trp trn ck outp outn vdd vss sa_latch
Xd t6 t5 t4 t3 t2 t1 t0 trp trn vdd vss dac_thr7
* DAC to the threshold pair (wire level, um)
Xwtrp trp vss wire um=15
Xwtrn trn vss wire um=15
.ends slicer_err
