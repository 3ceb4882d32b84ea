# thr bench: the offset deck's bisection and saved vectors

The thr bench's share of a CI run is 6 CPU-minutes for its three corners. Run alone on one core
(signoff sim, samples 0), it took 126, 100 and 151 CPU-s at ss, tt and ff, 6.3 CPU-minutes in all.
The offset deck is about two thirds of a corner. Each of its bisection steps is a 1.75 ns transient
of 16 error slicers with their dac_thr7.

The offset deck bisected over +-150 mV in 12 steps. Every balance lies within 25 mV at every corner,
so the second step, at +-75 mV, always left the range at 0 to 75 mV or -75 to 0 mV. The deck now
bisects over +-75 mV in 11 steps, which tests the same inputs from there on and ends on the same
0.073 mV grid. A balance past 74 mV stops the bench as
before. Both bisection decks also save only the vectors that they read (cm2 and the slicers'
outputs), where every node of the circuit was kept for each transient before.

Every figure of the bench is unchanged at ss, tt and ff (span_mv 323.95 / 309.11 / 305.05 mV,
headroom_codes 8.301 / 15.304 / 24.939, h0_mv 224.98 / 181.63 / 131.37 mV, offset_sigma_mv and all
16 balances equal to the last digit).

| | ss | tt | ff | three corners |
|---|---|---|---|---|
| before, CPU-s | 126.3 | 100.5 | 150.5 | 377 |
| after, CPU-s | 114.7 | 118.4 | 135.9 | 369 |

These runs were made one after the other on one core while other jobs loaded the remaining seven,
and the same deck varies by about 15 % from run to run there. The offset deck at ff, old and new
alternated twice, took 90.8 and 103.0 CPU-s before and 92.2 and 72.2 CPU-s after. The saving that
can be counted is one transient in twelve of the offset deck. The bench stays near its share, and
the first 0.25 ns of each transient, where the circuit sits at its operating point, is the next
place to look. Starting the clock at 0 moved one balance by 0.37 mV and offset_sigma_mv by 0.04 mV
at ss (scratch decks), so it was not taken.
