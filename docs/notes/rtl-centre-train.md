# centre_train: three faults found while bringing it up

We brought centre_train up against the link model (quick cocotb runs of the logic top against the
committed tt, ss and ff parameter sets, seed 11, outside the benches). Three faults showed.

## Training never started

**Seen.** Every run ended in FAULT cause 4 (no PRBS lock) after TRACK's time-out, with no search.

**Cause.** The trainer started on the rising edge of `en` (TRACK). The sequencer enters TRACK on the
eye check's answer, while the trainer is still in its flush after the check, so the edge fell in a
state that did not look for it.

**Fix.** The trainer starts on the level of `en` from IDLE. It returns to IDLE only once TRACK is
left, so a level cannot start it twice.

## The first search decided the bias

**Seen.** At ss, 0 ppm, the training stopped after its first search at the register's bias (-8)
with the settled phase 16.9 ps after the centre of the 1e-12 bathtub, while the same corner at
+-200 ppm went on to -4 and -5 and settled 0.6 ps before and 5.8 ps after it. The first search's
edges at ss read 10 and 11 codes in one run and 12 and 8 in another, at the same bias.

**Cause.** During a search the loop's votes are held and the phase runs on the integral path alone.
At 0 ppm that path holds only noise, a few 2^-11 code a cycle, and the first search walks from
one code out to the edges (about 1000 words), so the held phase drifts by up to two codes under it.
A search that starts a code inside the last edges takes two or three counts a side and drifts little.

**Fix.** The first search starts one code inside an edge guess of 9 codes and only steps the bias.
The decision (|err| within half a code) and the choice of the best bias come from the later
searches.

## Restarts at ss landed far from the centre

**Seen.** The logic bench's `cdr_locks_from_eight_start_codes` at the ss model (eight restarts
from start codes 0 to 56, the trained bias kept from one to the next) failed: the settled codes
spread over 9 codes. A probe of the same sequence showed searches reading an edge at 31 codes on
one side and 1 or 2 on the other, code_dev wandering 5 to 7 codes within one search, and settled
phases from 58 ps before to 74 ps after the 1e-12 centre.

**Cause.** Two things. A side's search held the loop for all its counts, up to 1000 words, and the
frequency register, stirred by each bias step's proportional votes, drifted the held phase by
several codes from the data, so an edge could not be found where it was. And at ss the same
bias has two balance points about 40 ps apart (the pulse is flat over 60 ps there): with the
register's bias at -2, a single bring-up settled 12.7 ps before the centre and the eight restarts
26 to 31 ps after it.

**Fix.** Each count now holds the loop for itself (about 90 words) and releases it for 32 words
before the next. A lock more than a code off is moved to the estimated centre at once, through
cdr_mm's proportional step, and then kept there by the stepped bias. Holding the integral path for
the whole training was tried and taken out: at +-200 ppm the frequency learned by then was not
close enough, and ss settled 71.6 ps early at +200 ppm.

**Still open.** With both, the eight restarts' settled codes agree within a code and the test
passes, but at ss they settle 28 to 45 ps after the centre: the searches read symmetric edges in
interpolator codes, whose steps run from 6.3 to 19.6 ps there, and the lock wanders over the flat
pulse's weak balance (pending centre_after_restart_ss).

## An eye check passed on a slipping phase

**Seen.** The mission test `mission_step_plus_2000ppm_no_false_relock` at tt: after the step, one
ACQUIRE relock passed its eye check and READY was asserted again before the next loss.

**Cause.** With the loop held, a phase slipping through the UI meets about 0.2 hits a word at tt
(the link model's pulse, hits under the scan slicers at 31 mV): 6 hits expected in the check's
first length of 32 words, so fewer than 4 came about one check in six.

**Fix.** The eye check counts 128 words and calls 4 hits shut (some 24 expected while slipping).
Every check after the +-2000 ppm steps at tt and ss now reads shut, and ACQUIRE ends in FAULT 3.

## Icarus and `$countones` in `always_comb`

The first cut counted transitions and hits with `$countones` inside `always_comb`. Icarus did not
wake the block on its operand, so the detector's bias term stayed X and the interpolator controls
went X at the first ck125 cycles. Both counts are now written as sums of bits.
