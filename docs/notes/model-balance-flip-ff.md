# linkparams: the balance deck failed at ff on one decision against the ramp

**Seen.** `python3 -m comet.paramgen --corner ff` (CTLE 13/13 then, schematic) stopped with "slicer t63
decided 0 after 1 on a rising ramp": the data slicer at trim 63, on its 100-cycle input ramp, decided
1 once and then 0 once more before deciding 1 for good.

**Cause.** Next to its balance the slicer is near metastable and its latch remembers the previous
decision: a decision may go either way within a step or two of the ramp's turning point. The deck
asked for a clean 0...0 1...1 split.

**Fix.** comet/linkparams.py takes the turning point as the cycle that best splits the ramp (the fewest
decisions on the wrong side), and fails only if more than BAL_FLIPS (3) decisions are out of place or
any lies more than 3 ramp steps from the turn. The ff set then made, and tt and ss (which had split
cleanly) are unchanged by the rule.
