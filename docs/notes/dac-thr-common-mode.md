# dac_thr7: the threshold's span and step moved fourfold with common mode (design review F1)

**Failure.** The first cut's dac_thr7 swung +-0.59 V at its pins around 0.722*vdd. The threshold
pair's gain k ran from 0.53 to 2.3 over the 1.1 to 1.45 V input common mode of the interfaces
(docs/notes/slicer-threshold-gain-spread.md). At ctle2's output common mode of each corner the span
was beyond +-600 mV, and the step 4 to 17 mV input-referred: not the +-260 mV in 7 bits, about 4 mV
a step, of the specification, and a different dLev step and dither at every corner.

**Cause.** Both pairs of the StrongARM share its tail and drains, so their currents split by
overdrive: k follows the threshold pair's gate voltage against the input pair's. A DAC common mode
fixed as a fraction of vdd that sits 30 to 200 mV off the slicer's input common mode moves k by
about 10 % every 36 mV.

**What was measured first** (scratch deck, build/thr/scratch/kmap.py: sa_latch at ctle2's output
common mode at CTLE codes 8/8 through 428 ohm, an ideal DAC of +-0.3 V behind 33 kohm and 400 fF,
balance by bisection; schematic):

| DAC common mode | k at tt | k at ss | k at ff |
|---|---|---|---|
| 0.65*vdd | 0.725 | 0.817 | 0.635 |
| 0.70*vdd | 0.908 | 1.020 | 0.716 |
| 0.72*vdd | 1.007 | 1.118 | 0.768 |
| equal to the slicer's input common mode | 0.925 | 0.933 | 0.770 |

An exact follower of the input common mode leaves k 17 % lower at ff (cold, fast: the input pair's
gates sag less at the clock's kick). With the DAC's swing proportional to vdd (1.71 / 1.80 / 1.89 V),
the input-referred span is k*vdd times a constant: 1.14 between the corners for the follower, 1.16 at
0.65*vdd, 1.42 at 0.70*vdd. So a ratiometric common mode of 0.65*vdd holds the span about as well as a
follower would, and needs no port more (a follower needs the slicer's vref or its pins brought to
the DAC, and a buffer there: a port on sa_latch and on dac_thr7).

**Fix.** Rup 40.3 k (l 39.5 um), Rdn 90.3 k (l 89.8 um): a = 0.217, common mode 0.65*vdd. The first
try, a = 0.23, gave +-354.6 mV at ss (thr bench, ss, schematic): over the +-350 mV that the
architecture allows, because k grows with |trp - trn| (0.82 at +-0.3 V, 0.91 at +-0.39 V, ss).
With a = 0.217 the thr bench (python3 -m comet.thr, schematic, CTLE codes 13/13) gives:

| corner | ctle2 cm (V) | DAC span at pins (V) | k | span (mV) | step avg / largest (mV) |
|---|---|---|---|---|---|
| tt | 1.267 | 0.386 | 0.817 | 315.6 | 4.97 / 5.02 |
| ss | 1.163 | 0.367 | 0.889 | 325.9 | 5.13 / 5.19 |
| ff | 1.363 | 0.406 | 0.706 | 286.8 | 4.52 / 4.55 |

**Left open.** The span still moves by 14 % between corners (not the fourfold of the first
cut), and the step with it. A DAC whose common mode follows the slicer's own vref through a buffer
would hold k within the ff shortfall above; it was not built, since the ratiometric one meets the
+-260 to +-350 mV window at every corner. The behavioural sa_latch keeps k = 0.5 (not this work's
file); with the transistor k near 0.85 at the lane's common mode, models built from the behavioural
views halve the threshold's input-referred span.
