# CDR settled phase off the best eye

## What was seen

We ran the training against the models at CTLE 12/12 and let the loop settle for 1000 words after
READY. Over the next 2000 words its mean sampling phase, less the best-eye phase, was -57.6 ps at
tt, -47.3 ps at ss and -16.4 ps at ff. The Mueller-Muller balance h(+1) = h(-1) falls early on this
pulse. One code of dither around that point is 15.6 ps, so the dithered phase is not where the
eye is largest.

## Fix

cdr_mm now compares each word's vote sum with a bias b instead of zero, so the loop settles where
the sum's median is b. The bias is a register field beside the CTLE codes (CTLE[12:8], quarters of
a sum). Its fraction is applied as one word in four with a threshold one higher. The reset value,
-1/2, comes from the scan below. Each run brought the lane up on PRBS7 at 0 ppm, waited 1000 words
after READY, then measured 2000 words, with seed 11.

| attempt | b | tt | ss | ff |
|---|---|---|---|---|
| 1 | 0 | -57.6 ps | -47.3 ps | -16.4 ps |
| 2 | -2 | +30.0 ps | +31.7 ps | +5.7 ps |
| 3 | -1 | +18.2 ps | +22.2 ps | -0.6 ps |
| 4 | -3/4 | +9.8 ps | +16.5 ps | -4.9 ps |
| 5 | -1/2 | -8.3 ps | +4.6 ps | -8.3 ps |

At b = -1/2 the model's error-rate estimate over the visited phases rose from 21 to 90 decades at
tt. It was 53 decades at ss before and 211 after, and 46 at ff before and 64 after. There were no
data errors. The bias is right for 12/12 only: another code pair needs its own value. The model
bench's `cdr_settled_minus_best_ps` is the row `cdr_centre` at every corner.

For timing, the bias was later moved to the first partial sum, subtracted a cycle ahead of the vote.
The votes are the same, but the dither's one word in four falls on a different word. In the CI run
of that revision the model bench read -7.9 / +5.5 / -6.9 ps, and the model's error rate rose to 61.4 /
131.7 / 48.2 decades (20.3 / 29.1 / 44.9 before the bias). Jitter tolerance rose too, with 1 MHz now
over its floor.

## Lock from eight start codes

With the bias, the logic bench's lock test failed. It read the applied code 512 words after READY,
and the eight start codes gave codes spread over 6. The loop was still moving from its READY code
towards its settled code. After 1000 ck125 words of settling, the code used most over the next 2000
words came out within one code for every start code (a scratch run at tt). The test now reads the
code that way, and its 2-code limit is unchanged.

## With junctions, wire loads and the new ctle2 and clkbuf

The lane got junctions on every device, wire loads, a ctle2 with tail steering, a clkbuf with a
limiting stage and a lower dac_thr7 swing. After that the settled phase at b = -1/2 moved to -42.4
ps at tt and -37.3 ps at ff, against the best-eye phase. At ss it was -14.5 ps, in a run whose clock
table still had the deck's switch-time fault. Three biases were tried (model bench, training
against each corner's model, scratch copies of the tree):

| b | tt | ss | ff |
|---|---|---|---|
| -1/2 | -42.4 ps | -14.5 ps | -37.3 ps |
| -1 | -32.9 ps | +43.2 ps | -26.4 ps |
| -3/2 | -23.1 ps | +48.0 ps | -20.5 ps |

The settled phase at tt and ff moves about 5 ps per quarter of bias, and at ss it jumps by almost
60 ps between -1/2 and -1. No single bias holds all three corners within the row's 20 ps, which is
design review V3's finding across corners rather than code pairs. The bias stays at -1/2, where the
worst corner is about as far off as it is at -1. The row cdr_centre is unmet at tt and ff and is on
the pending list. The fix is the one V3 names, a refinement that seeks the largest eye, and it is
not built.

## The lock point trained

The design review's X1 finding holds on the committed sets: against the centre of the model's 1e-12
bathtub no single bias serves tt, ss and ff. The bias is now trained by the logic (rtl/centre_train.sv)
in TRACK, on PRBS7. It holds the loop's votes, raises both error slicers 6 codes above their zero
codes (about 31 mV) and offsets the interpolator code outward until data ones fall under them; the
two edges, less the loop's mean phase over 128 words, give the centre's error in quarter codes,
and the bias steps by half of it. The bias is now in 1/32 of a vote per data transition, so a word of
a long run carries none of it; the first form, per word, pushed the loop through words without
transitions.

Quick runs of the logic top as committed in 0794e31 against the committed parameter sets (seed 11,
2000 words after 1000 words of READY, outside the benches), settled mean phase less the 1e-12
centre, and the margin from the visited phases (mean +- 3 rms) to the nearer 1e-12 edge:

| corner | 0 ppm | +200 ppm | -200 ppm | trained bias (0 ppm) | margin (0 ppm) |
|---|---|---|---|---|---|
| tt | +3.2 ps | -13.6 ps | +19.9 ps | -11 | 94.8 ps |
| ss | -11.5 ps | +15.0 ps | +4.5 ps | -1 | 70.0 ps |
| ff | +3.2 ps | +5.2 ps | -1.6 ps | -20 | 102.4 ps |

The trained bias runs from -1 to -20 over the corners and offsets, which no constant could cover.
The estimate's noise is about a code (15.6 ps) from one search to the next: the edges are whole
codes and are counted over 64 words, so a run can settle 15 to 20 ps from the centre, as tt did at
-200 ppm. The model bench of the CI run of 0794e31 read -14.4 / -11.7 / +5.3 ps (row cdr_centre)
and margins of 76.0 / 72.0 / 100.8 ps (row cdr_margin) at tt / ss / ff.

With the training skipped (CTLE bit 14, the same quick runs), a bias of 0 settles 104.7 / 72.9 /
84.1 ps before the centre at tt / ss / ff, and the register's fallback of -8 settles -14.7 / +17.5 /
-54.3 ps from it, with margins of 78.3 / 58.6 / 44.2 ps: the fallback meets neither row at ff.
