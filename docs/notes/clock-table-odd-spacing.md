# Clock table: odd decision instants 5 to 14 ps late

**Failure.** The committed parameter sets put the odd decision instants 503.9 to 510.7, 504.5 to
514.5 and 503.1 to 508.5 ps after the even ones at tt / ss / ff, against the timing budget's
500 +- 10 ps (design review X5). The review took the 8 to 14 ps for the slicers' decision instants.

**What the circuit does.** In the pi bench (ss, schematic, every code held four periods), ck180's
rising vdd/2 crossing comes 497.5 to 500.9 ps after ck0's over the 64 codes. Both clocks have the
same edges there: 10 to 90 % rise 118.1 and 117.3 ps, fall 79.0 and 78.4 ps. The model's table
adds one aperture figure to both clocks (the slicer's decision instant after its clock, measured
once per corner), so the slicers add nothing to the spacing.

**Cause.** The table is measured by a deck that steps through the codes in order and holds most codes
for one period (comet/linkparams.py, clock_codes). ck0's edge of a code is taken 0.55 ns after the
code's switch, so its pi crossing comes only about 0.1 ns after the switch, before the pi's output
and clkbuf have settled on the new phase. ck180's edge is taken half a period later, from a crossing
that has had 0.5 ns more to settle. The same deck at ss with every code held four periods (a scratch
copy of that function, the committed ss set's quadrant codes as the guess) gives:

| codes held | ck180 after ck0, over the 64 codes | mean |
|---|---|---|
| as committed: 1 period (3 and 2 around a sign flip) | 500.1 to 509.4 ps | 505.4 ps |
| 4 periods | 499.0 to 500.1 ps | 499.4 ps |

In the committed ss table, codes 16, 32 and 48 (held three periods where a sign flips) and the codes
after them (held two) read 504.5 to 505.7 ps, and the codes held one period 508.5 to 514.5 ps. The whole lane's quadrant codes then shift the table
by a separate amount for each clock (comet/lane.py, clock_table: three periods a code after a
quarter-turn jump). At ss they move ck0 by -1.4 ps and ck180 by +3.0 ps, which adds 4.4 ps to the
spacing (3.3 ps at tt, 2.3 at ff). Together that is the 504.5 to 514.5 ps.

At tt and ff the pi bench reads 497.5 to 500.7 and 498.5 to 500.5 ps, and over five mismatch seeds
at ss 494.7 to 504.4 ps (ck0's and ck180's duty cycles 50.43 to 50.91 % and 50.38 to 50.83 %).

**Fix.** The circuit meets the budget: the pi bench reads the spacing at every code
(decision_spacing at the three corners, decision_spacing_mismatch over five seeds at ss) and ck180's
duty cycle. No circuit change was made for it. The table's deck now holds every code four periods
(comet/linkparams.py, hold_periods), so ck0's and ck180's edges are both read from a settled code.
The parameter sets made again with it (comet.paramgen at tt, ss and ff, with the benches driven and
loaded as in the lane) put the odd decision instants 504.2 to 505.2, 505.7 to 507.0 and 502.1 to
504.0 ps after the even ones at tt / ss / ff. What is left is the whole lane's anchor, which moves
ck0 by -1.9 / -2.7 / -0.5 ps and ck180 by +3.1 / +4.2 / +3.3 ps. The deck costs about 2.5 times its
CPU, outside CI (the lane bench takes the committed sets while their digest holds).
