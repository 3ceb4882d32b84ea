# Lane bench: the whole-lane transient costs half as much again at ff as at tt

**Seen.** In the last clean-clone CI run, the whole-lane transistor transient (`tran 5p 150n 0 20p`)
took 20.7 min at tt, 19.7 at ss and 31.4 at ff. The CI deck was rerun with `rusage` over its first
30 ns (ngspice 45, one thread, extracted front end and schematic blocks, build/lanecost decks with
the CI's netlist, probes and `tran` line unchanged):

| 0 to 30 ns                   | tt    | ff     |
|------------------------------|-------|--------|
| Newton iterations            | 9040  | 14813  |
| accepted / rejected points   | 1847 / 100 | 1989 / 212 |
| iterations per accepted point | 4.9  | 7.4    |
| ms per iteration (ngspice's timer) | 14.3 | 13.9 |

ff does not take many more time points (+8 %), nor cost more per iteration. Each point needs half
as many Newton iterations again, and twice as many points are rejected. The ngspice statistics split
the transient as 65 % device loading, 19 % factoring, 10 % solving. Expanding and parsing the
netlist takes a fixed 90 s or so at each corner.

**Where.** Counts taken every nanosecond (stop and resume in the control block) show the excess
evenly spread from t = 0. It is there before the first bit reaches the pads (about 12 ns), so the
data path is not the cause. Cut decks, 0 to 6 ns (profiling only, not the lane), iterations per
accepted point at ff / tt:

- CI deck as it is: 6.7 / 4.5
- pi and clkbuf replaced by ideal 1 GHz clocks (20 ps edges): 4.7 / 4.4
- clkbuf alone replaced by ideal clocks (pi kept, loaded by 200 fF): 4.9 at ff
- pi alone replaced by ideal sines (clkbuf kept): 7.3 at ff
- clkbuf without its back-to-back inverters: 8.3 / 4.5
- deserialisers and divider, error slicers, the slicers' DACs, or the front end's clamps cut: 6.4
  to 7.5 at ff, 4.4 to 4.5 at tt

So the excess is the clock buffer's, at ff alone. Saving its inner nodes (0 to 4 ns) shows why. At ff,
ck0 rises at up to 51 mV/ps against 38 at tt. The time steps are still 18 to 20 ps long through the
edges: the truncation-error control lets the largest step stand (see
model-clock-deck-lean-load.md). One step therefore carries ck0 through up to 0.98 V at ff, against
0.75 V at tt, and the clock buffer's inverters need more Newton iterations to follow it. Two runs back
this up:
- `option itl4=40` gives a bit-identical run. No point needs more than the default 10 iterations,
  so every rejection is a truncation-error rejection, not a Newton failure.
- With a 10 ps largest step, ff takes 13780 iterations (3278 points, 58 rejected) and tt 13428
  (3274, 58). Once the steps through the edges are short, the ff excess is gone.

**Cause.** The circuit itself: the clock buffer's edges are 35 % steeper at ff (-40 C, 1.89 V).
Neither the solver nor the deck is at fault.

**Tried, and dropped** (ff, 0 to 30 ns, against the CI deck):
- `method=gear`: 12519 iterations, but 2318 accepted and 430 rejected points. No CPU saved (291
  against 282 CPU-s), and the outputs moved a little more than the noise.
- 10 ps largest step: 7 % fewer iterations for 65 % more points, no CPU saved (307 CPU-s). It moves
  the decision instants by 1.8 ps and the slicer-input voltage by 1.3 mV (a finer time grid).
- KLU was not tried again (lane-klu.md).
- The save list is already the 48 probes that are written, so nothing is gained there.

**Proposed change: merge the extracted front end's parallel devices.** The extracted front end
carries 384 of the lane's 1418 transistors: 320 fingers of the rail clamp's pfet_01v8_hvt (w = 25), the
rest fingers of the pad clamps, the clamp's driver and its trigger. In the transient they sit still, and each is loaded at every
iteration. Instances of one model on the same four nets, in the same order, with the same w, l, ad,
as, pd and ps, become one instance with `m=N mult=N` (as frontend-mult-for-mismatch.md asks). Equal
devices in parallel carry N times one device's currents and charges, so the equations stay the
same. 384 transistors become 34 instances, and circuit equations fall from 10911 to 9161
(build/lanecost/merge.py).

Measured over 0 to 30 ns, same deck otherwise:

| | CPU-s before | CPU-s after | iterations | slicer-input vd at the instants | instants | decisions, words |
|---|---|---|---|---|---|---|
| tt | 200 | 151 (-24 %) | 9040 -> 8932 | max 0.03 mV (0.0003 mV after 14 ns) | 0.8 ps (0.00001 after 14 ns) | equal |
| ff | 282 | 232 (-18 %) | 14813 -> 14776 | max 0.96 mV | 0.9 ps | equal |

At ff the clocks are sensitive to any change of the time grid. Stopping and resuming the CI deck
every nanosecond alone moves the instants by 1.5 ps and vd by 1.1 mV. The 30 ns run against the
CI's 150 ns run moves them by 1.5 ps and 1.3 mV. The merge stays inside that noise.

Whole 150 ns ff run with the merge (947 CPU-s, 73694 iterations, 9954 accepted and 1093 rejected
points), against the CI's lane.txt, through comet.lane.analyse_lane (build/lanecost/lanefig.py):
- bit order found; Tx-compare errors 0 of 216 in both; data words all equal
- eye height 211.66 -> 211.09 mV
- hand-off windows within 1.3 ps, except slicer-to-shift setup, 375.2 -> 371.0 ps
- energy 7.978 -> 7.987 pJ a bit
- vd at the 297 instants within 1.4 mV; the instants themselves within 1.5 ps
- error words: 3 of 296 error-slicer decisions differ (at 73.4, 128.9 and 136.9 ns)

The three flipped decisions sat at the error threshold. vd there was 106.2 to 109.2 mV, and the
base run's own decisions change from 0 to 1 between 106.9 and 109.0 mV. The slicer-to-shift setup
is set by the latest slicer output, the one that regenerates longest, so it follows the same
marginal decisions. Two reruns of the CI deck itself, unchanged, were compared against the CI's
lane.txt over 14 to 74.4 ns:
- the CI deck stopped and resumed every 5 ns flips the same decision at 73.4 ns, with vd within 1.49 mV
  and the instants within 1.48 ps
- the CI deck stopped at 75 ns keeps that decision, but moves vd by 1.49 mV and the slicers' output
  edges by 13.9 ps

The merged run over the same window: vd within 1.31 mV, instants within 1.48 ps, edges within 13.9
ps, and the same flip. The merge's differences at ff are therefore the deck's own noise: a decision
at the threshold, and edges that follow such decisions. Its equations are not the source. The 0 to
30 ns tt runs with the merge were identical to the base after 14 ns, to 0.0003 mV.

The CPU times come from a machine shared with other benches, at load averages of 3 to 15 on 8
cores. A bit-identical rerun varied by 16 % (282 against 326 CPU-s). Run side by side at ff, 0 to
30 ns, the CI deck and the merged deck took 280 and 220 CPU-s (-21 %). Without the netlist set-up
(about 90 and 75 s), the transient alone is about 24 % cheaper. For the whole ff run that is
roughly 947 CPU-s against an estimated 1240 on this machine. Scaled to CI, 31.4 min would become
about 24 to 25 min. That is an estimate; no CI run with the change has been made.

**Not done.** The change belongs in the deck writer (comet/lane.py, Setup: the cells as read, in and
out of a sign-off run). It is proposed, not made. It leaves the ff excess itself, about 50 % over tt,
in place: that belongs to the clock buffer's edges, and no deck or solver setting found here removes
it without moving a figure.

**Decision (not adopted for now).** The merge would rewrite, inside the bench, the netlist that the
sign-off hands to it ($SIGNOFF_NETLIST); with mismatch on it would also draw one threshold shift for
each merged group instead of one a finger. A cheaper deck that simulates exactly the sign-off's
netlist is wanted first; until then the lane bench at ff stays CI's critical path (pending ci_cost).

**Later** (see lane-bench-fingers-merged.md). The merge was adopted in the deck writer for decks
with the kit's mismatch off, where it is exact. At tt it changed no printed figure of the lane.
