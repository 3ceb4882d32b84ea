# offset_cal: one word a step while the search is far from balance

**Seen.** The offset bench cost about 170 CPU-s a run at tt without mismatch and about 230 at ff with
mismatch, against a share of 140. A run is about 600 ns of transient, and 460 ns of it is offset_cal's
trim search through d_cosim. A profile of the tt deck (run by hand with `rusage` after each phase, on a
loaded machine) shows the cost follows the simulated time, about 0.35 CPU-s a nanosecond in every
phase:

| phase | simulated | CPU-s |
|---|---|---|
| lead-in | 40 ns | 13.8 |
| untrimmed bisections | 45 ns | 14.3 |
| trim search, to the hold | 460 ns | 174.8 |
| residual bisections | 57 ns | 16.5 |

The matrix load took 65 % of the time, the factor and solve 22 %.

**Cause.** Every SAR step counted four words (32 decisions a slicer), although a majority can only go
the wrong way when the slicer is within about its noise of balance at the code under trial. The MSB
steps are almost always far from it.

**Fix.** offset_cal decides on one word (8 decisions a slicer, 4 ones or more clear the bit) at bits 6
to 2 and on four words at bits 1 and 0, in both searches. A wrong decision at bit k leaves balance
within the noise of the code under trial, and the lower bits then end at that code or the one below
it, so the code stays within the noise plus one step of balance. The last two steps pick among the
codes next to balance and keep 32 decisions. A calibration is now 13 x settle_words + 38 cycles, 116
at the default 6 (143 before). bringup_seq's CAL time-out (1024 cycles by default) is far above
both. The bench's trim search is 336 ns instead of 432, and the deck holds offset_cal at go + 364 ns,
12 ns after the trims are final as before.

New logic tests: the step timing at settle_words 0, 3, 6 and 15, a stand-in that answers only in the
words a step must count (and the other way in every other word, so one word out of place misses the
target code), ties in a 1-word and a 4-word step, and a slicer with 2 mV rms of noise at a 2.3 mV step
ending within 2 sigma plus one step of balance in 12 calibrations. The planted majority fault fails
8 of the 9 offset_cal cases.

## Cost

`signoff sim signoff/comet_rx.toml offset`, schematic, user + system CPU. Each tt pair ran at the same
time on two cores of a loaded 8-core machine (load average 4 to 8), so the pairs are the fair comparison.
The ff runs each shared the machine with other work.

| run | before | after |
|---|---|---|
| tt, no mismatch, pair | 190.7 CPU-s | 165.5 CPU-s |
| tt, samples 1 and 2, pair, a run | 202.0 CPU-s | 177.9 CPU-s |
| ff, 5 samples, a run | 233.7 CPU-s | 170.9 CPU-s |

The pairs give 12 to 13 % less. On the lighter load of the first baseline (169.0 CPU-s) that is about
147 CPU-s a run, still over the 140 of the share.

## Figures

tt without mismatch: trims 31 and 31 both times, untrimmed 0.75 and 1.05 mV both times, residual 1.02
and 1.08 mV before, 0.90 and 0.95 mV after. tt samples 1 and 2: the same trims (47, 34 and 34, 30) and
untrimmed offsets, residual 0.72, 0.84 and 2.38, 3.20 mV before, 0.87, 1.07 and 2.27, 2.76 mV after.

ff, 5 samples, slicers a and b:

| sample | trims before | trims after | untrimmed (both) | residual before | residual after |
|---|---|---|---|---|---|
| 1 | 47, 34 | 47, 34 | 31.56, 4.97 | 0.64, 0.92 | 2.02, 0.94 |
| 2 | 34, 29 | 34, 30 | 7.53, 1.24 | 3.31, 4.54 | 2.98, 2.55 |
| 3 | 33, 41 | 33, 41 | 3.77, 20.26 | 1.38, 1.17 | 2.12, 2.00 |
| 4 | 31, 21 | 31, 21 | 2.00, 21.90 | 0.05, 1.62 | 0.06, 1.16 |
| 5 | 28, 21 | 29, 21 | 9.89, 24.49 | 1.25, 1.21 | 3.22, 1.98 |

The worst residual is 3.22 mV after against 4.54 mV before (offset_design 6 mV, offset_residual
12 mV). The untrimmed offsets are the same to the last digit, because nothing before go changed. Two
trims moved by a code (samples 2 b and 5 a), which balance near a code boundary. At the same codes
the residuals moved by up to 1.4 mV (sample 1 a). The residual bisection now runs 96 ns earlier in
the transient, and at ff the residual follows the time-point history by about that much (note on
the offset bench's time grid). To check, we ran the after deck of ff sample 1 with the residual
bisections run three more times, each 29 ns after the one before, at the same trims (scratch copy of the sign-off deck,
with the tool's start-up file):

| bisection from | slicer a | slicer b |
|---|---|---|
| go + 376 ns (the row's) | 2.02 mV | 0.94 mV |
| go + 450 ns | 0.46 mV | 0.42 mV |
| go + 524 ns | 0.63 mV | 0.72 mV |
| go + 598 ns | 0.96 mV | 0.96 mV |

Slicer a reads 0.46 to 2.02 mV at one code, and the before deck's 0.64 mV lies in that range. The
first bisection after cal is released reads highest here, so part of the spread may be ctle2 still
leaving cal. That reading is on the safe side, and we left the 12 ns wait as it was.

## Link model

The shorter calibration changes when the logic reaches READY against the link model. At ff the test
of the calibration now reads the zero codes one low (60 and 67 against offset_cal's 61 and 68),
because it adds dLev from a read 20 ns after the thresholds, and dLev steps between the two reads.
That case is a listed miss. The same test at ss, listed before with a trim one code off in the
noise, now ends within a step and left the list.

## Tried, not kept

On a 140 ns window of the tt deck (lead-in and 100 ns of search), in Newton iterations:

| change | iterations | note |
|---|---|---|
| deck as committed | 58,634 | |
| KLU | 58,680 | CPU within the machine's scatter |
| error slicers' bridges held at 0 | 58,411 | |
| clocks as B sources, no breakpoints | 57,100 | more rejected steps |
| PRBS source at DC, no breakpoints | 54,994 | upper bound of the data's breakpoints |
| trtol 2 | 48,284 | |
| trtol 3 | 44,537 | |

trtol 2 over the whole ff run (samples 1 to 4) moved four of eight trims by a code (sample 1 a 48,
2 b 29, 3 b 42, 4 b 22) and the untrimmed offsets by up to 1.5 mV (sample 3 b 21.78 against
20.26 mV), where trtol 1 reads them identically run to run. The deck keeps trtol 1.

## ss in the CI run

The CI run of 89f60ae read a worst residual of 5.13 mV at ss sample 5, slicer a, against 4.5 mV
worst in the CI run of 2e41588 (offset_design 6 mV). We ran the ss samples again with `signoff sim
--samples 5` on the deck and RTL of 49152ae (before the short steps) and on 89f60ae with the wait
after cal stretched from 12 to 60 ns (scratch copy):

| ss sample | trims, before | trims, after | residual a / b before | residual a / b, CI of 89f60ae | a / b, 60 ns wait |
|---|---|---|---|---|---|
| 1 | 47, 33 | 47, 33 | 0.15 / 1.33 | 0.13 / 1.49 | 0.18 / 1.34 |
| 2 | 33, 30 | 33, 31 | 2.48 / 2.45 | 2.42 / 0.12 | 2.47 / 0.02 |
| 3 | 33, 39 | 33, 39 | 1.57 / 1.57 | 1.49 / 1.62 | 1.67 / 1.85 |
| 4 | 31, 20 | 31, 20 | 0.78 / 3.53 | 1.24 / 3.33 | 0.73 / 3.45 |
| 5 | 28, 22 | 28, 22 | 4.04 / 4.07 | 5.13 / 3.99 | 5.17 / 3.89 |

The short steps land on the same trims at ss but one (sample 2 b, one code nearer balance). At the
same codes the residual reads up to 1.1 mV apart depending on when the bisection runs, as at ff, and
the longer wait does not bring it down, so ctle2 leaving cal is not the cause. The row's margin at ss
is therefore about 1 mV less than the codes alone would give. The time-grid dependence of the
bisection is not mended.
