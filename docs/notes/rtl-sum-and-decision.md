# RTL: a sum and a decision in each ck125 cycle (successor of rtl-timing-restructure.md)

**Failure.** With the adder map gone, the routed block (flow bench, attempt 3 of
docs/notes/flow-setup-attempts.md) still missed setup at ss 100 C 1.60 V: u_cdr.cdr_code -1.61 ns,
u_cdr.phase_h -1.33, the vote's sum (u_cdr.sum_q) -1.19, dLev's sum (u_cdr.h5_q) -1.05,
u_seq.cnt / held / relocks -0.6 to -0.7, u_prbs.clean1 -0.49, u_cdr.dlev_acc -0.46, and the
gearbox's word registers -0.42 to -0.57 (docs/notes/rtl-gearbox-port-capture.md).

**Cause.** Each of these registers took more than a sum and a decision in one cycle:
- cdr_mm's loop decoded the vote from the registered sum (a zero test of 7 bits), then added
  phase + freq and the step in two carry chains and selected. The frequency did the same.
- The vote's adder tree (four levels, 16 pair votes) and dLev's (five levels from the word) each
  filled a cycle, and dLev's step then compared dlev_acc with DLEV_MAX - step before adding.
- bringup_seq compared its 23-bit count with a limit, then decided the next state, then cleared or
  stepped the count, all in one cycle.
- prbs7_check's clean1 took the window test (`nerr >= 8 - old`), which it never needs: clean1 is 0
  throughout a lock.

**Changes.**
- cdr_mm: the tree's four partial sums are registered, then the vote itself (up, dn): **one more
  ck125 cycle of loop latency, 4 from capture to the interpolator, about 6 with the gearbox and the
  deserialisers, the whole budget**. Each path's step (v Kp, v Ki) is selected by the vote and
  registered with it, so the phase is one three-operand sum from registers and the frequency one sum
  and its saturation (with the select after the vote's register instead, attempt 4 missed by 0.44 ns
  on cdr_code). dLev's tree registers its four partial sums as well, so dLev moves a cycle after the
  phase for the same word. Its step's saturation is the carry or borrow of its own sum. The lock
  detector's bounds are two comparisons each, without an absolute value.
- mm_pd_sum: in two halves (`parts` out, `parts_q` in). mm_pd ties them together, so the benches'
  phase detector is unchanged.
- bringup_seq: every count comparison is made an edge ahead and registered (`cnt >= M` after an
  edge where the state stays is `cnt >= M - 1` before it), so the next state starts at registers. A
  write to a time-out or to lock_hold reaches them two cycles after its edge, not one.
- prbs7_check: the redundant clear of clean1 under a lock is gone (no change in behaviour).

The logic bench's unit tests are unchanged but for tb/test_cdr_mm.py's loop-rate test, which counts
four edges. Of the jitter-tolerance curve (`make jtol`, tt), only 2.5 MHz moved with the latency
cycle, from 0.109 to 0.102 UI against its floor of 0.116 UI; tb/misses lists the cases below their
floors.
