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

More runs than cores cost more too. Four copies under `taskset -c 0,1` (two cores, nothing else
running) took 66.7 to 69.1 CPU-s each, 1.33 times one copy alone: the kernel shares the cores out
between them and each comes back to cold caches.

**The two-core run.** A clean clone of 235504e under `taskset -c 0,1` with nothing else running
took 205.8 CPU-minutes (12,239.8 s user, 111.1 s system) and 104.7 minutes, exit 0. Per bench,
from the run folders' times (on two cores each run has a core to itself, so wall time is about its
CPU time): offset 65.4 minutes for its 15 runs, model 26.0, flow 24.1 (26.7 CPU-minutes in the
flow's own count, 1600 CPU-s on two threads), lane 19.1, logic 15.6, pi 15.2, thr 13.0, clk_jitter
4.6, slicer_cm 3.8, ctle_offset 2.6, pad 2.0, esd 0.8, ctle 0.1; the faults 5.5 minutes and the
front end's run 3.1 minutes of wall time. The model and thr benches ran two ngspice decks at a time
and the flow two threads, each on the one core that the sign-off tool gave it, beside the tool's
other run: three or four processes on two cores.

**Fix.** The Makefile runs the two sign-off runs one after the other, so that the front end's DRC,
LVS and benches no longer run beside the lane's. A bench runs no more at a time than the cores it
was given: comet/ngspice.py lets as many ngspice runs go at once as OMP_NUM_THREADS (which the
sign-off tool sets to a run's cores, one for a bench; two outside it), and the flow takes at most
that many threads. The model and thr benches keep their two-at-a-time pools, which now wait on
those slots. The budget that the architecture sets is for a two-core machine, so CI's cost is
timed there (`taskset -c 0,1`, nothing else running), and the eight-core figure stands beside it
in the README's run cost.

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

Tried on the same 140 ns window and not kept: a largest time step of 40 or 100 ps instead of 20
(12,994 and 12,977 time points against 12,996, the same CPU-s): the clock edges and the latches'
decisions set the steps, not the limit.

**After.** A clean clone of 7e2850a under `taskset -c 0,1` with nothing else running took 189.3
CPU-minutes (11,256.0 s user, 101.6 s system) and 98.2 minutes, exit 0, with the same figures as
235504e's run in every row. Per bench (run folders' times): offset 61.2, flow 23.8 (1404 CPU-s in its
own count, one thread, the same slacks and no DRC errors), lane 20.9, model 19.4 (measuring decks
394.0 / 310.3 / 319.7 CPU-s at tt / ss / ff, against 506.6 / 517.3 / 505.0), thr 13.1, pi 13.1,
logic 11.2, clk_jitter 4.1, slicer_cm 2.9, ctle_offset 2.7, pad 1.4, esd 0.5, ctle 0.1; the faults
8.0 and the front end's run 3.3 minutes of wall time.
