# pi bench: run cost

The pi bench (benches/pi.sp, post-processed by benches/pi_post.py) is run eight times in a sign-off.
There are nominal runs at tt, ss and ff for clkbuf_delay_spread and ck_duty_cycle (and pi_max_step and
pi_monotonic at ss), plus five mismatch samples at ss for pi_mismatch_max_step and
pi_mismatch_monotonic. Every run simulates all 64 codes for four periods each after a 12 ns lead-in,
268 ns in all. At ss this takes 17,879 accepted time points and 72,439 Newton iterations. About 70 % of
the CPU time goes to loading the devices, and the 15 ps largest step sets the grid almost everywhere.

## Cost before

All figures are CPU-s (user + sys) of `signoff sim signoff/comet_rx.toml pi`, one ngspice thread pinned
to one core. The other seven cores were running other sign-off jobs, and the load average is given
for each run. On this machine the same deck varies by about 20 % from run to run under load.

| run | CPU-s | load |
|---|---|---|
| ss, nominal | 64.0 | 1 to 2 |
| ss, nominal, two more runs | 77.3, 72.2 | 5 to 7 |
| ss, nominal and five samples (six runs) | 431.1 | 9 to 14 |
| tt | 94.1 | 2 to 9 |
| ff | 86.1 | 9 |

That is about 610 CPU-s (10.2 CPU-minutes) for the eight runs. The 170 CPU-s a run (23 CPU-minutes a
CI) in the configuration's cost comment did not reproduce here.

## What changed

- `.options bypass=1`: ngspice skips the evaluation of a device whose terminal voltages and currents
  have not moved beyond the tolerances since its last evaluation. The number of time points and
  iterations stays the same, and device loading drops by about a fifth.
- `save` only the vectors the post-processor reads, and ck180 left out of the wrdata file. The waveforms
  are identical bit for bit, and memory falls from 490 to 290 MB a run. There was no CPU change that
  could be measured.

## Figures before and after

Both decks were run with `signoff sim` at the same corner. "Step" is the largest change of any of the
64 steps (63 to 0 included). "Phase" is the largest change of any entry in the 64-code phase table.

| run | largest step | smallest step | duty cycle | delay spread | step | phase |
|---|---|---|---|---|---|---|
| ss | 19.66 / 19.77 ps | 6.466 / 6.529 ps | 50.610 / 50.613 % | 3.349 / 3.322 ps | 0.19 ps | 0.38 ps |
| tt | 18.48 / 18.42 ps | 9.987 / 9.993 ps | 50.258 / 50.255 % | 2.249 / 2.262 ps | 0.11 ps | 0.14 ps |
| ff | 17.77 / 18.18 ps | 11.34 / 11.17 ps | 49.611 / 49.603 % | 1.685 / 1.732 ps | 0.97 ps | 0.65 ps |
| ss, seeds 1 to 5 | 19.94 to 20.60 / 19.96 to 20.64 ps | 6.181 to 6.558 / 6.248 to 6.616 ps | 49.65 to 50.66 / 49.65 to 50.66 % | 2.95 to 4.71 / 2.96 to 4.71 ps | 0.19 to 0.26 ps | 0.31 to 0.36 ps |

At ss the duty cycle moves by at most 0.007 % at any code and the delay by at most 0.14 ps. Most of
the phase change is a common 0.14 ps (0.24 ps at most once that is removed). The largest change is
where a quadrant starts (codes 3 to 4, 17 to 19, 33 to 35, 49 to 51), because that is where the slow
settling after a sign flip is followed by devices that are partly bypassed. The smallest step rises
by 0.05 to 0.08 ps at ss, both nominal and in every sample. The largest step at ss moves from code
34 to code 48, which were 0.01 ps apart before.

The ff change is within the 15 ps grid's own error at ff. Against a 10 ps grid, the ff deck before
the change is off by up to 0.58 ps in a step (largest step 17.77 against 18.11 ps), and with bypass
by up to 0.67 ps (18.18 ps). The two rows judged at ff, the delay spread and the duty cycle, move by
0.05 ps and 0.008 %.

## Cost after

| run | CPU-s | load |
|---|---|---|
| ss, nominal, two runs alternating with the two "before" runs above | 63.8, 59.9 | 6 to 7 |
| ss, nominal and five samples (six runs) | 371.8 | 5 to 6 |
| tt | 65.4 | 8.5 |
| ff | 66.1 | 9 |

That is about 500 CPU-s (8.4 CPU-minutes) for the eight runs. The runs of ss taken alternately give
17 % less (74.7 against 61.9 CPU-s). ngspice's own times, normalised by the matrix factor time, which
bypass does not change, show 11 to 19 % less at ss, 19 % at tt and 15 % at ff.

## Tried and not taken

- **Three periods a code.** The phase has not settled by the third period. In the current deck,
  taking every figure from the third period instead of the fourth moves the delay spread from 3.35
  to 3.91 ps at ss, from 2.25 to 3.11 ps at tt and from 1.69 to 2.39 ps at ff. It moves a step by up
  to 0.36, 0.58 and 1.05 ps, and the duty cycle by up to 0.09, 0.12 and 0.15 %. The phase drifts by
  0.1 to 0.4 ps a period across the whole quadrant, in one direction while qsgn is 0 and in the other
  while it is 1, so the drift outlasts a code. Four periods are kept.
- **Largest step 20 ps.** This gives 21 % fewer iterations. At ss no step moves by more than 0.17 ps,
  but the whole phase table shifts by 0.76 ps. At tt a step moves by up to 0.67 ps and the delay
  spread by 0.48 ps. At ff the numbers are 1.3 ps and 0.78 ps, and the loads' current rises by 7 %.
  18 ps with bypass still moves a tt step by 0.63 ps.
- **Tolerances.** abstol 1e-10 with vntol 1e-5 saves 2 % of the iterations, and so does reltol 3e-3.
  Gear integration saves nothing. trtol 1 with a 25 ps largest step needs 69 % more iterations at ff
  and puts the supply currents off by 12 %. Bypass with reltol 3e-4 takes 6 % more iterations and is no closer to a 10 ps grid
  (0.20 against 0.23 ps in a step at ss).
- **Shorter lead-in.** The 12 ns lead-in is 4.5 % of the run, and it is what keeps code 0 out of the
  start-up (docs/notes/pi-bench-lane-loads.md), so it was left alone.
