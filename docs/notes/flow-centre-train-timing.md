# flow: the trained lock point's logic at the slow corner

**Failure.** With centre_train and cdr_mm's bias per transition in, the flow bench (signoff's
`flow`, routed and extracted, ss 100 C 1.60 V Liberty) missed setup on ck125. The worst paths
moved from block to block as each was cut:

| run | change | worst setup at the slow corner | where |
|---|---|---|---|
| 1 | bias per quarter word (four 10-bit biased sums, their 12-bit total), code_dev from a trend register | -1.41 ns | freq to phase_h; the vote's 12-bit sum to kp_term (-1.22) |
| 2 | two 11-bit half sums; the trend on copies of phase and freq a cycle late | -1.20 ns | transitions' count and bias table to the half sums; the trend's adders; kp_term, dlev_acc, freq, pi_decode's w (-0.7 to -1.0) |
| 3 | the vote as S against a table of floor(b T / 32) and ceil(b T / 32); code_dev summing the proportional steps; centre_train kept as its own module in synthesis; the training's code offset added a cycle late beside the loop's code | -0.77 ns | the table's accumulators and the table look-up |
| 4 | transitions counted by quarter word at the input register | -1.11 ns | regs' CTLE codes through centre_train's pair compare and bias mux into the table's accumulator |
| 5 | centre_train's bias and trained flag registered; one table of floor(b T / 32) and a flag for a fraction | -0.08 ns | dLev's accumulator |
| 6 | the flow's setup repair margin 50 ps to 250 ps | -0.05 ns | dLev's accumulator |
| 7 | one hold a count and the phase kick in centre_train; dLev's accumulator a module of its own (rtl/dlev_track.sv), kept in synthesis | -0.53 ns | code_dev's accumulator, phase_h, ki_term, kp_term, freq |
| 8 | the limit subtracted from the first partial sum ahead of its register | -2.63 ns | that subtraction (popcount, table look-up) and every adder after it; taken out |

**Cause.** ABC maps each kept module for the delay of its deepest cone and recovers area on every
other cone up to that delay (docs/notes/flow-abc-per-module.md). Every cone added to cdr_mm that was
deeper than the loop's phase adder slowed all of cdr_mm's adders with it, so the misses showed on
paths that had not changed (dLev's accumulator, freq). A combinational input from another module
(the bias out of centre_train) is a cone that ABC sees from the port only.

**Fix, so far.** No new cone in cdr_mm may be deeper than the phase adder: the bias enters as a
registered table look-up and a 7-bit compare beside the vote's own, the transitions are counted in
quarters ahead of the input register's partial sums, centre_train's outputs to cdr_mm are
registers, and dLev's accumulator is a kept module of its own. The logic as committed is run 7's,
-0.53 ns at the slow Liberty corner (ss 100 C 1.60 V, slower than the lane's own slow corner). The
fast corner holds (+0.61 ns setup, +0.13 ns hold) and DRC is clean. Still to try: the phase kick
and code_dev's accumulator out of cdr_mm (a kept module for code_dev, the kick on the code offset
path), since both sit on the loop's own registers.
