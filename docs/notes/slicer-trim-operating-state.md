# Slicer trims: found with ctle2 steered, not with the slicer's inputs shorted

**Seen.** With sa_latch's own cal (series gates open, pair gates shorted to a vref from the pins'
midpoint) the trim search found its codes at another operating point than the one they serve. The
gates sat 17 to 19 mV above the pins' common mode and recovered from the clock's kick through other
switches, so at tt seed 1 the search found code 22 (8.1 mV left) where the same search in operation
found 24 (0.8 mV). The offset bench also clocked the slicers from an ideal pulse, held the pins at
0.7 vdd and gave each slicer its own 428 ohm (design review T2).

**Cause.** Any cal switch at the slicer changes the impedance or the common mode that the pair's gates
see, and the dynamic offset depends on both. A short behind the series gates wide enough to hold the
far end's data out puts the gate pole under 1.3 GHz (design review V4).

**Fix.** The slicers now have no cal of their own and are trimmed as they operate. With cal = 1 each
of ctle2's tails leaves its input pair through a series switch and sinks its own side's output
through a dummy, so the outputs keep their common mode and source impedance and carry no data. Each
side's current is still its own tail's, so the dummies' mismatch does not reach the slicers, while
the tails' and loads' mismatch does (it is in the pins' differential in both states). All four
slicers calibrate together. dac_trim6's common mode is now 0.65 vdd as dac_thr7's, and its step about
2 mV input-referred (a = 0.050, +-88.6 mV at the DAC).

| figure (schematic) | tt | ss | ff |
|---|---|---|---|
| pins' common mode, cal against operation (slicer_cm bench) | 1.33 mV | 0.79 mV | 2.27 mV |
| data left at the pins at the decision instants, ctle1 at full swing (slicer_cm bench) | 0.18 mV | 0.27 mV | 0.07 mV |
| ctle2's output offset in cal, rms of 64 copies (ctle_offset deck with cal = 1, two samples) | 1.86, 1.71 mV | | |

The last figure is what the trims learn besides the slicers' own offsets. It was 3.97 and 3.63 mV at
ctle2's first sizes (design note on the slicer offset with the trims found through ctle2), and the
data figure needed two changes in ctle2 (design note on ctle2's pair in cal).
