# bringup_seq: five comparison trees a cycle made the logic bench slow

**Seen.** With every count comparison of bringup_seq registered one edge ahead as a log-depth tree
(a function with a loop over the bits, docs/notes/rtl-sum-and-decision.md), the logic bench's
bringup_seq suite took 808 s of one core, and 22 minutes of wall time in a CI run on six loaded cores,
where it became the sign-off's tail. Its test of the default SETTLE count simulates 2^20 ck125 cycles.
A plain Icarus testbench of the module alone ran 300,000 cycles in 175 s, against 6.5 s for the
module before the change.

**Cause.** All five comparisons (SETTLE, CAL, ACQUIRE and TRACK time-outs and the lock hold) were
evaluated at every edge in every state, and Icarus interprets each call of the function's bit loop.
A static function instead of an automatic one saved about 10 %.

**Fix.** Each end flag is computed in its own state alone and held at 0 elsewhere. Each flag is read
only in its state, and a state change clears it either way, so the sequencer behaves exactly as
before. The module alone then runs the 300,000 cycles in 40 s. The test's World loop also stops
before the 2^20-cycle wait, since SETTLE needs no answers from it.

| run | bringup_seq suite | logic bench |
|---|---|---|
| before, one quiet core (World loop already stopped) | 808 s | not run alone |
| after, one quiet core (108 tests, 0 failed, 3 listed misses) | | 603 s |

The flow bench with the change: setup +0.111 ns at the slow corner, hold +0.115 ns, 0 DRC violations
(attempt 8 in docs/notes/flow-setup-attempts.md).
