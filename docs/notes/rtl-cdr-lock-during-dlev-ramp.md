# rtl: cdr_mm's lock detector declared lock while dLev was still ramping

**Run.** A scratch run of the whole top on the toy lane of `tb/test_comet_rx_logic.py` at +200 ppm
(build/logic/exp, not committed): in ACQUIRE, cycles 225 to 289, `locked` was 1 with the code still at
its start value and freq 0, long before the loop had found the data.

**Cause.** ACQUIRE starts dLev at the zero codes. Until dLev reaches the level of the ones, every error
sample on a data-one bit reads 1, the detector's terms A and B cancel pattern by pattern, and the votes
that remain balance by chance: the detector (at least 16 votes, |ups - downs| <= 16 in 64 words) saw a
balanced loop. Only the sequencer's hold of 256 cycles kept it out of TRACK.

**Fix.** The lock detector also asks that dLev's own moves balance over the block (|ups - downs| <= 16
of 64 words): a ramping dLev moves one way every word. `cdr_lock_detector` in `tb/test_cdr_mm.py` now
drives words whose phase votes balance exactly while every word raises dLev, and fails without the
fix (checked on a scratch copy with the condition removed).
