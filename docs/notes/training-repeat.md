# Training: reruns that seemed to read one code apart

**Seen.** Training on one tt parameter set gave interpolator code 10 with thresholds 31/31 (READY at
682 ck125 cycles) when run alone, and 9 with 32/32 (695 cycles) inside the crosstalk run. At ss an
earlier run gave 8 with 26/26 (746 cycles) against 9 with 26/26 (759). The seed is fixed, so the
training looked as if it depended on its environment or its folder.

**Cause.** The runs compared had different logic and different parameter files. We reran the READY
codes with the RTL and test harness of each revision (extracted with `git archive`) on the parameter
sets at hand, and every figure above came back from one pair of inputs:

| RTL of revision | parameter set | code at READY | thresholds | cycles to READY |
|---|---|---|---|---|
| 748fedc | tt: committed at 5706ca4, 8240fe1 and 97e1bf7; measured | 9 | 31/31 | 682 |
| 14aca92 | tt: committed at 5706ca4, 8240fe1 and 97e1bf7 | 9 | 31/31 | 682 |
| 14aca92 | tt: measured | 10 | 31/31 | 682 |
| 40936f0 | tt: committed at 5706ca4, 8240fe1 and 97e1bf7; measured | 9 | 32/32 | 695 |
| e64a2f6 | tt: committed at 8240fe1 and 97e1bf7 | 9 | 31/31 | 695 |
| 97e1bf7 | tt: committed at 97e1bf7; measured | 9 | 31/31 | 695 |
| 14aca92 | ss: committed at 97e1bf7; measured | 8 | 26/26 | 746 |
| 40936f0 | ss: committed at 97e1bf7; measured | 8 | 26/26 | 759 |
| e64a2f6 | ss: committed at 97e1bf7; measured | 9 | 26/26 | 759 |

"Measured" is the set that the model bench measured on the netlists of 97e1bf7 (front end
extracted, other blocks schematic) and wrote into its run folder.

The 13 cycles between 682 and 695 (and between 746 and 759) come from 40936f0, which changed only
offset_cal (a registered word, one more cycle a calibration step): its parent 6ec0734 gives 682 on
the committed tt set of 97e1bf7. The measured tt set differs from the committed one in its pulse
response's grid and span, which is enough to move the READY code by one at 14aca92.

Within one tree the training repeats exactly. The tree of 97e1bf7 with this training code, run with
`python3 -m comet.training comet/params/tt.json` in four folders (two plain, one with
PYTHONHASHSEED=1, one from another working directory with a longer folder name and
PYTHONHASHSEED=987), gave the same codes, phases and digests each time. These were code 9 and 31/31
at READY (695 cycles), then settled code 8 (6: 6, 7: 1214, 8: 2716, 9: 64 ck250 words), thresholds
33/33, and a mean phase 56.9 ps before the best-eye phase with 8.68 ps rms. With the later rtl/
(sha256 c1c5d7eb...), two runs in two folders again agreed: code 13 and 31/31 at READY (695 cycles),
settled code 11 (47.8 % of the window), thresholds 31/31, and a mean phase 10.0 ps before the
best-eye phase with 11.19 ps rms.

**Fix.** Each training run copies rtl/*.sv and its parameter set into its own folder, builds from the
copies, and records the sha256 digests of both beside its codes (`rtl_sha256`, `params_sha256` in
every run's JSON under link/, and in codes.json of the model and lane benches' folders). The rtl/
digest covers every file sorted by name, each as its name, length and content. Two trainings can now
be compared only when their digests agree.
