# Lane and model benches: the whole-lane decks on KLU

**Seen.** The lane bench is one whole-lane transient (150 ns, about 1400 transistors, the channel's
ladder) after a short training run, and almost all of its CPU is that transient. The model bench
spends about two thirds of its CPU in its seven ngspice decks and the rest in the logic against the
model. We ran both benches with `signoff sim signoff/comet_rx.toml BENCH --corner C --samples 0`
(front end extracted, other blocks on their schematics) on the committed tree:

| CPU-s a run | tt | ss | ff | three corners |
|---|---|---|---|---|
| lane | 512 | 508 | 701 | 28.7 min |
| model | 190 | 189 | 238 | 10.3 min |

The machine was shared. Every run was on two cores with two to five other runs of ours, and the
machine's load average was 7 to 13 on its eight cores. A run's CPU moves by 10 to 20 % with that load.

Over the first 30 ns at ff, the lane's transient took 10601 Newton iterations for 1926 accepted and
215 rejected points. ngspice's timers split the transient as 63 % device loading, 21 % factoring and
8 % solving.

**Tried, and dropped** (lane deck at ff, 0 to 30 ns, against the same deck as committed):
- `reltol=2e-3`: 14747 iterations against 10601, 39 % more. The longer steps through the clock edges
  need more Newton iterations each. The instants moved by 1.0 ps and vd by 0.7 mV.
- `vntol=1e-5 abstol=1e-10`: 1.7 % fewer iterations, and no CPU saved within the machine's noise.
- A smaller largest step on KLU (ff, 30 ns): 11103 iterations at 15 ps and 12076 at 12 ps, against
  11277 at 20 ps, for 19 % and 42 % more points. Nothing is saved, so TMAX stays 20 ps.
- A shorter tail. The last word wholly inside the PRBS is captured at 144 ns at ff, and with another
  bit alignment it would be the one at 148 ns, which 150 ns barely holds. A shorter run-in saves at
  most 2 ns of 150. Neither was changed.
- KLU on the model's smaller decks. The pulse deck stops at 50 fs with "timestep too small", as in
  lane-klu.md. The 64-code clock deck finds another operating point without gmin stepping and its
  clocks stall near 1.3 V, with no error. The balance, aperture and DAC decks take as long or longer.
- The anchor at two periods a code instead of three. The quadrant codes are the sign flips, whose
  kick lasts about 2 ns (model-clock-sign-flip.md), so the anchor would move. It was not run.

**Fix.**
- The whole-lane decks, which are the lane transient and the model's anchor (lane.clock_table), run
  on KLU (`Setup.sim_klu`). Should KLU stop, the deck runs again on the default solver, and the lane
  bench prints `lane_solver_klu` (1 on KLU). The smaller decks keep the default solver.
- The training runs turn off cocotb's pytest assertion rewriting (`COCOTB_REWRITE_ASSERTION_FILES`
  empty). The runs write no bytecode, so the rewriting compiled every module the simulator imported
  again in each run. At tt, the 0 ppm run took 5.4 CPU-s without it and 13.4 CPU-s with it, and gave
  the same codes and digests.

On KLU the lane's 30 ns slice at ff took 11277 iterations for 1942 accepted points, 101.5 CPU-s
against 130.5 CPU-s (not side by side). Factoring fell from 37.5 s to 10.7 s and solving from 15.2 s
to 3.2 s. The clock instants moved by under 0.0001 ps, vd at the instants by under 0.011 mV, and
every captured bit was the same. The anchor decks, run in pairs side by side, took 60.4 / 46.4
CPU-s at ff, 37.6 / 20.9 at tt and 30.1 / 27.8 at ss.

## Results

The parameter sets were made again (`python3 -m comet.paramgen`). tt and ss are the committed sets
to the digits stored, apart from the digest and the cost. At ff the anchor moves by up to 0.11 ps,
and the 64-code deck, which places its switches from the anchor, follows it:

| ff set | before | after |
|---|---|---|
| h0, best phase | 130.14 mV, 9868 ps | 130.14 mV, 9868 ps |
| clock table, largest change | | 0.32 ps (ck0), 0.11 ps (ck180) |
| largest / smallest step | 19.237 / 9.857 ps | 19.237 / 9.785 ps |
| anchor error | 7.24 ps | 7.30 ps |

Pulse, aperture, DAC transfers and offsets are the same at every corner. At each corner, the
committed RTL reaches the same codes against the new set as against the old one (ff: code 5,
thresholds 37, trims 30 / 31).

| CPU-s a run | tt | ss | ff | three corners |
|---|---|---|---|---|
| lane, before | 512 | 508 | 701 | 28.7 min |
| lane, after | 352 | 341 | 444 | 18.9 min |
| model, before | 190 | 189 | 238 | 10.3 min |
| model, after | 158 | 199 | 195 | 9.2 min |

These bench runs did not share one load, so they overstate the saving. Run side by side on the two
cores, at a machine load of 3 to 8, the lane's 150 ns transient (the bench's own deck, before and
after) took 503 and 396 CPU-s at ff (53990 and 54668 iterations, factoring 92 and 35 s, solving 42
and 11 s) and 420 and 329 CPU-s at tt (43941 and 43942 iterations). The model bench, before and after
side by side, took 232 and 209 CPU-s at tt, 204 and 192 at ss and 259 and 223 at ff (tt and ff as four
benches on the two cores, at a machine load of 8). So the lane's transient costs about a fifth less,
and the model bench 6 to 14 % less.

Lane figures (before → after):

| figure | tt | ss | ff |
|---|---|---|---|
| prbs_errors / prbs_bits | 0 / 192 | 0 / 192 | 0 / 192 |
| eye_height_mv | 259.751 | 299.857 | 209.745 → 209.748 |
| eye_model_error_pct | 1.7029 | 1.782 | 2.4997 → 2.5037 |
| r2_code_error | 1.91667 | 2.1994 | 0.384615 |
| energy_pj | 7.36381 | 6.33722 | 8.73078 |

At tt and ss every printed figure of the lane is the same to six digits, except one hand-off window
at ss (0.001 ps). r2_code_error at ss is over its limit before and after (pending row).

Model figures (before → after):

| figure | tt | ss | ff |
|---|---|---|---|
| ber_decades | 42.5302 | 113.84 | 29.4755 → 33.6067 |
| dlev_headroom_codes | 31 | 21 | 38 |
| cdr_settled_minus_best_ps | -60.0047 | 28.8113 | -36.5045 → -36.4376 |
| clock_max_step_ps | 19.5494 | 20.2783 | 19.2365 |
| clock_min_step_ps | 9.24499 | 7.93322 | 9.85651 → 9.78512 |

ber_decades at ff moved by 4.1 decades with the 0.3 ps change of the table. The error rate at
30 decades is set by the extreme phases that the ±200 ppm runs visit, and the table changes those
runs' paths. It is the figure's own noise, not a change of the link. The ±200 ppm runs with other
seeds show this:

| ff, seed | 11 | 12 | 13 |
|---|---|---|---|
| ber_decades, set before | 29.48 | 29.84 | 30.35 |
| ber_decades, set after | 33.61 | 29.83 | 30.41 |

The row's limit is 12 decades.

**Runs.** Before: `build/signoff/base_lane_{tt,ss,ff}` and `base_model_ff`, and the model at tt and ss
in a copy of the committed tree. After: `build/signoff/new_{lane,model}_{tt,ss,ff}`. The decks of the
30 ns slices, the side-by-side pairs and the seed runs were scratch runs and are not kept.
