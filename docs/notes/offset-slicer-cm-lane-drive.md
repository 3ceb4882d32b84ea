# offset and slicer_cm benches: driven and loaded as in the lane

The offset and slicer_cm decks now drive ctle1, the slicers' clocks and the slicers' outputs the way
the lane does (design review W4, in the cheap forms of X2).

| part | before | now |
|---|---|---|
| ctle1's input | B sources straight on the pins | the far end through the channel's 50 ohm into rx_term's 50 ohm to its centre tap at 2/3 vdd: 25 ohm a side |
| ck0, ck180 (offset) | one ideal pulse through 150 ohm, 90 ps edges at every corner | clkbuf's stages 2 and 3 and its drivers, with their cross-coupling, copied from the block and fed by an ideal pulse pair in place of the limiter and stage 1 |
| ck0, ck180 (slicer_cm) | clkbuf from an ideal 1 GHz sine pair | the same copy as the offset deck |
| deserialisers' and divider's clock pins | 20 fF on each clock | each pin's own input inverter, with the logic behind it as a capacitor, as in the pi bench |
| slicer outputs | 5 fF each | rx_lane's 20 um wire and the deserialiser's d pin: its master transmission gate, held open, into the master node |

The d pin's gate is open while ck is high, which is when the slicer's output moves, so holding it
open loads the output as the lane does at the moments that count. The static levels (codes, cal,
bench controls, the centre tap) stay ideal sources and say so.

The copy keeps clkbuf's own device lines, and tests/test_bench_decks.py fails if they drift from the
block. Against clkbuf itself with the same loads (scratch deck, schematic, no mismatch), ck0 reads:

| corner | rise, 20 to 80 % | fall, 20 to 80 % |
|---|---|---|
| tt | 64.9 ps (clkbuf 70.0) | 43.0 ps (41.5) |
| ss | 75.9 ps (78.7) | 55.2 ps (54.0) |
| ff | 52.9 ps (59.9) | 32.7 ps (31.5) |

The pulse's own edge hardly matters: 60, 150 and 220 ps (0 to 100 %) moved ck0's edges by 0.6 ps at
most, because stage 2 restores them. The drivers alone rose 9 to 16 ps faster than clkbuf at every
corner, whether fed a 60 ps pulse or the lane's own edges at their input, so the copy starts at
stage 2.

## Seen while building it

- **The mismatch draws moved.** The first run of the new offset deck at ss put the clock copy and the
  pins ahead of the slicers. Sample 1's slicer a then read 0.54 mV untrimmed against 30.56 mV before,
  and slicer b 29.03 against 4.94 mV. The kit draws each device's mismatch in netlist order, so every
  block had new draws, and a sample was no longer the same part. The clock and pin sections now come
  after the blocks. At tt and ff the trims then came out the same as before, and the untrimmed offsets
  within 0.4 mV.
- **A name clash.** The clock pair's source names first repeated the bisection sources' `vbp` and
  `vbn`, which ngspice refuses.
- **The slicer_cm bench's cells.** signoff stops a bench whose deck does not instantiate a listed
  cell, so clkbuf left slicer_cm's cell list with the sines.

## Figures

Before is the deck of 89f60ae, after this one, both schematic with the same cells and header.
At ss, `signoff sim signoff/comet_rx.toml offset --corner ss --samples 2` of each deck (signoff takes
no single sample, so both samples are shown). At tt and ff, sample 1: the run folder that signoff
writes for each deck, run by ngspice in it, the two decks side by side. The before figures at ss
equal those of the CI run of 89f60ae to the last digit.

| run | trims a, b | untrimmed a / b (mV) | residual a / b (mV) |
|---|---|---|---|
| tt, sample 1, before | 21, 38 | 19.25 / 15.77 | 2.95 / 2.77 |
| tt, sample 1, after | 21, 38 | 19.44 / 15.67 | 3.14 / 2.77 |
| ss, sample 1, before | 47, 33 | 30.56 / 4.94 | 0.13 / 1.49 |
| ss, sample 1, after | 46, 33 | 30.63 / 5.11 | 0.12 / 1.41 |
| ss, sample 2, before | 33, 31 | 4.79 / 0.22 | 2.42 / 0.12 |
| ss, sample 2, after | 33, 31 | 4.69 / 0.08 | 2.38 / 0.10 |
| ff, sample 1, before | 21, 38 | 19.63 / 15.80 | 3.14 / 3.51 |
| ff, sample 1, after | 21, 38 | 20.02 / 15.98 | 3.52 / 3.03 |

The worst residual (offset_residual and offset_design) reads 2.95 / 2.42 / 3.51 mV before and
3.14 / 2.38 / 3.52 mV after, at tt / ss / ff. The residuals moved by 0.48 mV at most, inside the
0.5 to 1.6 mV by which one code's residual moves with the time of its bisection alone (design note
"offset_cal: one word a step while the search is far from balance"). One trim moved by a code (ss
sample 1, slicer a), next to a code boundary. The untrimmed offsets moved by 0.4 mV at most; the
clock's edges and the pins' loads changed, and that much is in the kickback's share.

slicer_cm, `signoff sim signoff/comet_rx.toml slicer_cm --corner C` of each deck side by side
(schematic, no mismatch), in mV:

| corner | cm_shift, before / after | data_leak, before / after |
|---|---|---|
| tt | 1.334 / 1.348 | 0.196 / 0.326 |
| ss | 0.784 / 0.866 | 0.270 / 0.391 |
| ff | 2.275 / 2.250 | 0.087 / 0.148 |

cal_cm_tracking (25 mV) and cal_data_isolation (1 mV) hold with room. cm_shift moved by 0.08 mV at
most, near its noise: the deck before with a 15 ps largest step read 0.829 mV at ss against 0.784.
data_leak rose by 0.06 to 0.13 mV at every corner, far over its time-grid noise (0.267 against
0.270 mV at ss with the 15 ps step). The data source is not the cause: the deck before with
only the new source read 0.273 mV at ss.

The cause is the decision instant. The deck's data changes at the pins half-way between decisions
when ck0 rises at 0.25 ns into the period, and the deck before meant its sine phase to put it there.
clkbuf's own delay put ck0 at 0.34 / 0.43 / 0.26 ns at tt / ss / ff instead (scratch deck, the same
sines and loads), nearer the data's next change. The copy puts it at 0.25 / 0.28 / 0.22 ns, the
middle of the bit, where the data left at the pins is largest. With the copy's clock 150 ps later at
ss (scratch copy of the run's deck), data_leak read 0.265 mV. The lane's CDR decides at the middle of
the bit too, so we keep the new figure.

## Cost

User and system CPU of each ngspice run on a machine shared with other work (load average 7 to
9 on eight cores), so only runs made side by side compare.

| run | before | after | after / before |
|---|---|---|---|
| offset, tt, sample 1 | 285.2 s | 439.4 s | 1.54 |
| offset, tt, sample 1, again | 221.2 s | 298.5 s | 1.35 |
| offset, ss, sample 1 | 213.4 s | 238.8 s | 1.12 |
| offset, ff, sample 1 | 261.6 s | 405.8 s | 1.55 |
| slicer_cm, tt | 52.8 s | 67.8 s | 1.28 |
| slicer_cm, ss (before: with the new data source) | 42.6 s | 65.5 s | 1.54 |
| slicer_cm, ff | 76.8 s | 123.4 s | 1.61 |

The two tt pairs read 1.54 and 1.35 for the same decks, which is the scatter of side-by-side runs
here. `signoff sim` of the offset bench at ss with two samples took 1150 CPU-s before and 811 after,
at different times and loads, so that pair says nothing about the change. On the quieter machine of
the earlier figures the offset bench was 150 to 180 CPU-s a run (about 40 CPU-minutes for its 15
runs); at about 1.4 times it is about 55 CPU-minutes, against its share of 35. slicer_cm goes from
about 1.5 to about 2.2 CPU-minutes.

By phase, from ngspice's own CPU count at the end of each (sample 1, the second tt pair and the ss
pair, scratch copies of the runs' decks with the count added):

| phase | tt, before / after | ss, before / after |
|---|---|---|
| lead-in, 40 ns | 21.3 / 29.3 s | 20.5 / 26.5 s |
| untrimmed bisections | 23.0 / 25.1 s | 15.7 / 23.1 s |
| trim search and the wait after it | 154.9 / 222.4 s | 162.5 / 169.9 s |
| residual bisections | 21.8 / 21.5 s | 14.6 / 19.4 s |

At tt the extra is in the search, where data and both clocks run together; at ss the search cost
little more, and the bisections most of it.

Over a 60 ns window of the trim search at tt (data on, offset_cal searching, scratch copies of the
run's deck), the solver's own counts split the extra work:

| deck | Newton iterations | equations | time points, accepted / rejected |
|---|---|---|---|
| before | 25,701 | 1,991 | 5,880 / 1,265 |
| after | 29,952 | 2,209 | 6,378 / 1,731 |
| after, clocks as before | 26,319 | 2,105 | 6,131 / 1,256 |
| after, pins as before | 28,252 | 2,099 | 6,105 / 1,467 |
| after, clkbuf's drivers alone | 31,129 | 2,145 | 7,081 / 1,824 |

The clock copy adds about 14 % of the iterations and most of the rejected steps, the pins about 6 %;
the data source changed the time points by 0.5 %. Feeding the drivers alone from the pulse cost more,
not less: the ideal edge then lands on the large drivers and the steps around it are rejected.

The pulse's edge into the copy moves the work a little. Over the same window, 60 and 30 ps (0 to
100 %) took 32,201 and 32,905 transient iterations against 29,901 at the deck's 150 ps, and 250 and
350 ps took 28,850 and 27,944, about 2 and 5 % fewer once the later start of their clocks (a period,
about 2 % of the window) is allowed for. The deck keeps 150 ps, at which ck0's edges were checked
against clkbuf and every figure above was run.

Not tried: starting the DACs at offset_cal's reset codes in the operating point, so that the 40 ns
lead-in could shrink (about 5 % of the transient), and bisecting over +-75 mV in 10 steps, which
tries the same points as 11 over +-150 mV while an offset stays inside 75 mV (8 ns). Neither reaches
the 35.
