# cdr_mm: a false lock at +-2000 ppm, and the fault cases' causes changing with the corner

**Seen.** The logic bench of the first clean-clone CI run of this revision (CTLE defaults 12/12, the
tt, ss and ff parameter sets) failed `fault_plus_2000ppm_no_cdr_lock` at tt, ss and ff (FAULT cause 6,
lock lost too often, where the test wanted 3, no CDR lock) and `fault_minus_2000ppm_lock_lost_too_often`
at tt (cause 3 where it wanted 6). With the first tt set (CTLE 8/8) the two had come out the other
way round, and the tests had been written to that.

**Cause.** At +-2000 ppm (1.024 codes a ck125 cycle, beyond the integral path's span and pi_decode's
one step a cycle) two things can happen. The integral path ramps towards its rail while the votes stay
one way: the vote-balance lock detector never fires. Or it does not ramp, and the sampling phase slips
through the UI every few tens of cycles: a 64-word block sees it turn, its votes balance, and the
detector declares a lock that TRACK's PRBS check then loses, four times, to FAULT 6. Which of the two
a direction takes depends on the pulse and the seed.

**Fix.** cdr_mm's lock detector also asks that the integral path be within 1/4 code a cycle (about
490 ppm, 2.4 times the +-200 ppm the lane must hold): the ramping case can no longer declare lock on a
lucky block. The slipping case still can, and is caught by TRACK's PRBS check. The two fault tests now
assert what the lane must do at +-2000 ppm: FAULT, never READY, with one of the two no-lock causes (3
or 6), and log which (`tb/test_comet_rx_link.py`). A detector that tells a slipping phase from a lock
(e.g. from the error slicers' statistics) was not built then.

## The eye check

Once READY had been reached, a relock went from ACQUIRE straight back to READY on cdr_mm's lock, so a
false lock on a slipping phase asserted READY on garbage until the next loss. ACQUIRE's lock now
needs an open eye check (rtl/centre_train.sv): the loop's votes are held, so the phase runs on the
integral path alone, both error slicers sit 6 codes above their zero codes, and data ones under them
are counted over 128 words. A held lock meets none. A phase slipping through the UI at +-2000 ppm
meets about 24, and the check calls 4 shut. A shut check restarts the lock hold, and ACQUIRE times out
to FAULT 3. The mission tests `mission_step_plus_2000ppm_no_false_relock` and
`mission_step_minus_2000ppm_no_false_relock` step the far end in READY at the tt and ss models and
see READY dropped and never asserted again; `mission_plus_200ppm_holds_ready` and
`mission_minus_200ppm_holds_ready` see READY held on scrambled data at +-200 ppm.
