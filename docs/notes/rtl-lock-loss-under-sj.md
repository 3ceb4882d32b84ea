# rtl: the sequencer drops READY under sinusoidal jitter that the loop tracks

**Run.** `tb/test_comet_rx_jtol.py` at tt (run jtol_full1 in build/jtol, seed 11; figures in its
jtol_tt.json): the RTL's CDR against the link model with SJ on the Tx's edges, 6 bisection steps of
4 x 10^4 counted bits a frequency. The tolerance (figure <= 1e-12, READY held, no data error) met its
floor at 2.5, 10 and 20 MHz (0.125, 0.148, 0.148 UI) and missed it at 100 kHz (0.31 UI against
0.49), 250 kHz (0.125 against 0.255) and 1 MHz (0.031 against 0.139). Every miss failed on
`ready_lost`: steps whose figure alone met 1e-12 went back to ACQUIRE (100 kHz at 1.0 UI: figure
2.8e-18, yet the lane ended in ACQUIRE; 250 kHz at 0.25 and 0.156 UI, figures 7e-19 and 1e-68).

**Cause.** A scratch run (build/jtol/diag_run: 1 MHz, 0.0625 UI, from READY) shows the loop following
the SJ (code 16 to 21, freq swinging +-0.007 code a cycle) with cdr_mm's `locked` high for 1018 cycles;
then it fell and stayed low, bringup_seq counted 256 cycles of it as a loss of lock (cycle 1275), went
to ACQUIRE and cleared the CDR, and only then did data errors start (cycle 1295, 103 errors). cdr_mm's
lock detector asks |ups - downs| <= 16 in each 64-word block. A loop that follows SJ votes one way
for a good part of each half period, so a block that lines up with a half period fails: at 1 MHz a
half period is 62.5 cycles, the blocks slide slowly against it and, once lined up, fail four in a row;
at 100 and 250 kHz a half period holds several blocks, all leaning one way once the amplitude needs
more than a quarter of the votes net. The rule "locked low for 256 cycles is a loss" then turns
tracked jitter into a relock, and the relock (CDR cleared to code_init) makes the errors.

**Fix.** In TRACK and READY, bringup_seq now judges a loss of lock on the data only: prbs7_check's
lock_lost (8 or more wrong bits in 64). cdr_mm's vote-balance detector still gates ACQUIRE -> TRACK.
`tb/test_bringup_seq.py` `sequencer_lock_lost_relocks_then_faults` holds cdr_mm's locked low for
2000 cycles in READY with clean data and checks that READY holds. What this leaves: in traffic that
is not PRBS7 the sequencer sees no loss of lock at all; a detector for that (the phase accumulator
leaving a window, or the integral path at its rail) is not built. The jitter-tolerance figures after
the fix are those of the logic bench in the sign-off run (tb/test_comet_rx_jtol.py).
