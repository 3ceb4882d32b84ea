# CI's cost follows the parallel load

**Seen.** The CI run of bd70d37 on eight cores of the second machine took 318.6 CPU-minutes, and
the offset runs in it 465 to 850 s of wall time each (run folders' times). The same deck, ss sample 1,
run alone on the same machine took 206 CPU-s.

**Cause.** On this machine a simulation costs more CPU-seconds the more simulations run beside it.
One deck (the offset deck of ss sample 1 up to 100 ns into the trim search, 140 ns of transient,
schematic), started N times at once on a quiet machine, `/usr/bin/time` of each:

| copies at once | CPU-s a copy (user + system) | against one alone |
|---|---|---|
| 1 | 51.2 | 1.00 |
| 2 | 53.0, 53.5 | 1.04 |
| 4 | 67.5 to 73.1 | 1.38 |
| 8 | 98.3 to 112.3, mean 107 | 2.1 |

Each copy ran the same iterations and time points; only the seconds grew. The eight virtual cores
share one 8 MB L3 cache and the host's memory, so the CPU-minutes that `/usr/bin/time` gives for a
whole CI run depend on how many runs went at a time: eight cores buy about 4 times one core's work
for 8 times its CPU-seconds. A two-core machine pays about one core's rate.

**Fix.** The Makefile runs the two sign-off runs one after the other, so that the front end's DRC,
LVS and benches no longer run beside the lane's eight. The budget that the architecture sets is for
a two-core machine, so CI's cost is timed there (`taskset -c 0,1`, nothing else running), and the
eight-core figure stands beside it in the README's run cost.

The offset bench, 15 of CI's runs, was also made cheaper. Its error slicers are only the data
slicers' neighbours (their load and kickback on the pins and clocks); their threshold DACs were the
full dac_thr7 ladders and drivers at code 64, about a fifth of the deck's CPU time on the 140 ns
window above (75 against 60 CPU-s, four copies at once). Each threshold pair now sits on dac_thr7's
output impedance at that code (benches/thr_held.spice: 17.1 kohm and 409 fF a side, fitted to the
DAC's own .ac from 1 MHz to 5 GHz, levels from its .op), as the architecture allows for an input:
the stage ahead's output impedance at the lane's common mode. `signoff sim ... offset --corner ss
--samples 2`, both decks side by side (four runs at once):

| deck | CPU-s a run | trims (a, b) s1 / s2 | untrimmed a / b, mV, s1 | s2 | residual a / b, mV, s1 | s2 |
|---|---|---|---|---|---|---|
| dac_thr7 in full | 316 | 22, 38 / 27, 28 | 21.91 / 12.01 | 9.38 / 6.90 | 2.16 / 0.92 | 1.18 / 1.34 |
| threshold held | 235 | 22, 38 / 27, 28 | 22.97 / 11.97 | 9.35 / 6.90 | 2.16 / 2.03 | 0.29 / 2.52 |

The trims are the same. Sample 1's untrimmed offset of slicer a moved by 1.06 mV; the residuals moved
by up to 1.2 mV, the spread that the same codes show at different times in the transient (design
note "offset_cal: one word a step while the search is far from balance", its ss table).
