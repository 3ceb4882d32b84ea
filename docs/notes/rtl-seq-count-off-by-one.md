# rtl: bringup_seq's counted steps lasted one cycle too long

**Run.** `tb/test_bringup_seq.py` `sequencer_settle_counts_register` on the first cut of
`rtl/bringup_seq.sv`, SETTLE register 10: SETTLE lasted 321 ck125 cycles, not 320; the CAL, ACQUIRE
and TRACK time-outs likewise lasted 64 x N + 1 cycles.

**Cause.** The state counter starts at 0 in a state's first cycle, and the step ended when the counter
had reached the count (`cnt >= N`), which is true only in the state's (N + 1)-th cycle.

**Fix.** The comparisons use the count of cycles including the current one (`cnt + 1 >= N`): a step of
N cycles leaves at the edge that ends its N-th cycle. The tests check SETTLE at 320 cycles and at the
reset default of 2^20 cycles, and each time-out at exactly 64 x N cycles.
