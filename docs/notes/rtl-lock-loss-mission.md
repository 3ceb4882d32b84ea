# Loss of lock on mission traffic

## What was seen

In READY the sequencer judged loss of lock on prbs7_check's lock_lost alone. Any traffic that is
not PRBS7 filled the checker's error window within 64 bits, the lane went back to ACQUIRE, and
TRACK then waited for a PRBS lock that never came until FAULT 4.

## Fix

- cdr_mm has a `lost` output that reads the loop and not the pattern: fewer than 8 of 64 words with
  a vote, the integral path beyond 1/4 code a cycle, or dLev under 8 codes.
- The sequencer reads prbs7_check's flags in TRACK, and in READY only with CTRL.prbs_mon set.
  Setting prbs_mon reseeds the checker. A first version gated the checker's enable instead; it was
  tied to 1 again while the slow corner's setup was chased (flow attempt 11), which showed no gain
  from it, and it stayed tied because the checker's counts then need no gating.
- Once READY has been reached, a relock goes from ACQUIRE straight back to READY unless prbs_mon is
  set.

Mission tests at the tt and ss models (logic bench): 10^5 bits of scrambled data, of data with runs
of 64 equal bits, and of scrambled data with sinusoidal jitter (1 MHz at 0.12 UI, 20 MHz at 0.1 UI,
100 kHz at 0.3 UI) hold READY with no loss reported and no data error. A dead channel is found in
134 to 198 cycles, and a 2 us drop relocks straight to READY. A step to +-2000 ppm is found in 5,507
to 22,595 cycles with the detector bias of docs/notes/cdr-centre-bias.md (2,435 to 4,867 before it:
the bias's ties voting up slow the integral path's creep) and ends in FAULT 6.

## A detector we tried and took out

The integral path is slow to run out at +-2000 ppm because the votes balance while the phase slips
through the UI, and in that state the vote-balance lock also declares a false lock. We tried a
fourth sign: a leaky count of words whose sum is 10 or more (a phase far from the lock point makes
strong votes). It found the step in 582 to 646 cycles and refused the false lock. On scrambled
data at lock such words are 1 to 3 % of all words, but on PRBS7 they are 4 to 6 %, and at +200 ppm
the ACQUIRE lock never came (the count sat at its cap). The rate depends on the pattern, so it was
removed.

## Still open

- A +-2000 ppm step is found slowly (up to 181 us). A relock no longer declares READY on a false
  lock: ACQUIRE's lock needs an open eye check (docs/notes/rtl-far-ppm-false-lock.md).
- Sinusoidal jitter the loop cannot follow (1.2 UI at 100 kHz) corrupts 1.2 to 1.9 % of the bits,
  and no sign reports it. This is a listed miss of the logic bench.

## Enabling the monitor in READY

With the checker taking every word, a lock_lost left from mission traffic was still set when
prbs_mon was written, so the sequencer saw a loss before the reseed had cleared it. The mission
test `prbs_monitor_flags_loss` caught an extra relock. The fix was to give the sequencer prbs_mon
three cycles late, once the reseed has acted.
