# Error-slicer zero codes one code off after the parameter sets were made again

**Failure.** With the parameter sets of b13403f (the measuring decks on the lane's clock nets and
loads, every code held four periods in the clock table), the logic bench's
calibration_trims_within_a_step fails at tt and ss, as it already did at ff. The trims are within a
step at every corner. The error slicers' zero codes are not:

| corner | offset_cal's own zero codes (even, odd) | read back as thr + dLev | residual, even / odd | threshold step |
|---|---|---|---|---|
| tt | 61, 67 | 61, 67 | -3.23 / -5.64 mV | 5.09 mV |
| ss | 61, 67 | 60, 66 | -3.3 / -5.6 mV (own codes) | 5.15 mV |

offset_cal's own codes were read from its registers in a scratch copy of the test (tb/run_logic.py
--only, tt and ss). At tt the odd error slicer ends one code under its balance: code 68 would leave
about -0.5 mV. At ss the test also reads the codes back one low, because dLev steps between its two
register reads, the race already listed at ff.

**Cause.** Not found. The model's odd error slicer balances about one threshold step from where the
search stops, at both corners, with the same search that ends within a step with the earlier sets.
Candidates to check: the new balance deck's threshold transfer near code 64 (its end codes moved by
3 %), the nominal offsets the sets now carry (-0.68 mV on both error slicers), and the search's last
step on four words with the model's 2 mV rms noise.

**Meanwhile.** Both cases are listed in tb/misses with these figures, and the logic bench's listed
misses stand on the pending list (logic_misses).
