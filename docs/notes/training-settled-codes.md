# Training: the lane ran at the code of the moment READY came

**Seen.** The training run stopped taking codes at READY, and the lane bench ran the transistor lane
at them. Run on past READY, the loop moves on. We ran the model bench (`signoff sim`, one corner at a
time, parameters measured on the sign-off's netlists: front end extracted, other blocks schematic;
rtl/ sha256 a08edc1f...) with the training below. At tt READY came at code 9 with thresholds 31/31.
After 1000 ck125 words of settling, over a window of 2000 more, the codes were 6, 7, 8 and 9 for 14,
1274, 2676 and 36 ck250 words, and the thresholds 33/33. The bench's former figure
`cdr_minus_best_ps`, taken from code 9's clock-table instants, read -37.5 ps. The loop's mean sampled
phase was in fact 57.3 ps before the best-eye phase.

| corner | code at READY | thresholds at READY | settled code (share) | settled thresholds | settled phase less best-eye phase | rms |
|---|---|---|---|---|---|---|
| tt | 9 | 31/31 | 8 (66.9 %) | 33/33 | -57.3 ps | 8.7 ps |
| ss | 9 | 26/26 | 7 (56.3 %) | 27/27 | -48.1 ps | 10.1 ps |
| ff | 13 | 38/38 | 13 (70.0 %) | 37/37 | -15.8 ps | 7.8 ps |

The trims did not change after READY at any of the three corners, and the model made no data errors
from READY to the window's end.

**Cause.** READY follows the lock detector and the PRBS check, not the loop's mean. At READY the
integral path and dLev are still moving. In the training trace on the committed tt set (250-cycle
means of the applied code) the code falls from 9.2 just after READY to 6.9 at 750 to 1000 cycles, and from 1000 cycles on it holds
between 7.2 and 8.1. dLev falls by two codes over the same time, so the thresholds rise from 31 to 33.

**Fix.** The `train` run (tb/bench_link.py) goes on for 1000 ck125 words after READY and then takes the
corner's codes over a window of 2000 words. These are the most-used interpolator code, the most-used
thr_e and thr_o, and the trims (any change after READY is counted). The mean and rms of the model's
jitter-free sampled phases over the window are taken as well. Both benches print the READY codes
(`pi_code_ready`, `thr_e_ready`, `thr_o_ready`) beside the settled ones (`pi_code`, `thr_e`, `thr_o`),
and print `cdr_settled_minus_best_ps` and `cdr_settled_rms_ps`. The lane bench runs the transistor
lane, the model's eye for the agreement figure and the model's vote-against-code curve at the settled
codes. The `train` run alone at tt took 17.8 CPU-s against 13.0 before, in a model bench of
about 260 CPU-s.

The lane bench at tt (the same netlists and rtl/, parameters measured in the run) then ran the
transistor lane at code 8 with thresholds 33/33. Its eye at the data-slicer input was 255.0 mV
against the model's 242.2 mV at the same phases, bits and codes (5.0 %), the PRBS checker saw no
error in 192 bits, and the lane's own phase-detector votes read 0.26 codes on the model's curve
(`r2_code_error`).

The settled phase was 16 to 57 ps before the best-eye phase with that logic. That is the lock
point of the detector itself (design review V3), which the training does not move. With the later
rtl/ (sha256 c1c5d7eb...) the same model bench read:

| corner | code at READY | thresholds at READY | settled code (share) | settled thresholds | settled phase less best-eye phase | rms |
|---|---|---|---|---|---|---|
| tt | 13 | 31/31 | 11 (47.2 %) | 31/31 | -7.7 ps | 10.6 ps |
| ss | 12 | 25/25 | 10 (70.9 %) | 24/24 | +4.7 ps | 7.5 ps |
| ff | 14 | 37/37 | 14 (52.5 %) | 37/37 | -7.3 ps | 7.6 ps |

Here the READY code at tt sits 16.7 ps after the best-eye phase on the clock table, and the settled
code 9.7 ps before it, two codes apart.
