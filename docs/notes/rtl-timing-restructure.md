# RTL: the logic restructured for the flow's 8 ns ck125 at its slow Liberty corner

**Failure.** The flow's first routed run gave a worst setup slack of -34 ns at ss 100 C 1.60 V
(docs/notes/flow-cdr-loop-path.md): mm_pd's 32 chained increments and cdr_mm's loop update in one
ck125 cycle, and, behind them, about 250 more endpoints 1 to 9 ns short: prbs7_check's error count
and window, offset_cal's count of the word, bringup_seq's time-out compares, pi_decode's decode.

**Cause.** Arithmetic written as chains (a loop of increments, a count then an add then a compare, a
decode behind a comparison) that synthesis keeps as chains; at the slow corner a full adder cell is
about 1.1 ns.

**Changes** (each module's header says what its structure is for):
- mm_pd: the pair votes (mm_pd_pairs) and their sum in a balanced tree of four adder levels
  (mm_pd_sum); mm_pd is the two together, for the benches. cdr_mm makes the pair votes ahead of its
  input register, registers the tree's sum, and takes the sign after the register: **one more ck125
  cycle of loop latency** (3 cycles from capture to the interpolator, about 5 of the 6 budgeted). The
  dLev decision likewise. The next phase and frequency for each vote are summed from registers and
  selected by the vote; the frequency saturates on its top two bits; the gains' steps are registered
  from the static selects; the phase is held as phase + 1/2 code so the code is its integer part.
  tb/test_cdr_mm.py's loop-rate test now counts three edges.
- prbs7_check: the word is put in time order as it is registered; the generator is held as its next
  expected word; a clean word is found by equality; the window test is `nerr >= 8 - (older three)`;
  the wrong bits are counted in a tree, registered, and added at the next edge with a carry select
  over the counter: **`errors` is one edge behind the flags** (a seed still clears it at the same
  edge). Its tests take the lag.
- bringup_seq: the time-out limits are registered from the register port's static values (one cycle
  behind a write) and compared with the count itself (`cnt >= (v - 1) 2^k + 2^k - 1`), not with the
  count plus one.
- pi_decode: the three codes that can follow (held, up, down) and their decodes are made from the code
  register beside the comparison, which only selects.
- offset_cal: its ones counts as balanced trees. Its input register was tried and taken out again
  (docs/notes/offset-cal-input-register.md): its path from the gearbox's words (4 ns) stays short.

All other behaviour is cycle for cycle as before (the logic bench's unit tests unchanged but for the
two lags above). OpenSTA on ORFS's own synthesised netlist (before placement and repair, ideal
clocks, no wires, ss 100 C 1.60 V; build/rtlsta, not a bench): worst -42.9 ns before (cdr_mm's lock
detector behind the loop update), after: offset_cal -6.8 ns, prbs7_check's lock window -3.3 ns, the
phase update -1.8 ns, everything else above -0.8 ns. The routed figures are the flow bench's
(datasheet).
