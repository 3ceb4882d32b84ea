# pi: output amplitude under 150 mV at ss

**Failure.** With 7 kohm of degeneration in a weight-1 unit, the smallest pi output amplitude (mid-
quadrant) was 147.7 mV a side at ss (benches/pi.sp, ss, schematic); the block interfaces ask at least
150 mV a side at every code. tt gave 161.7 mV, ff 150.1 mV in the same revision.

**Cause.** The vector sum of I and Q falls to 0.71 of its quadrant-end value mid-quadrant, and 7 kohm
gave about 30 uA of differential current a unit at the 0.3 V input peak. At ss the pair's gm is lower
(gm/ID near 11 at 17 uA/um from the sizing tables, against 13.5 at tt), so 2/gm adds more to the
degeneration and the gain falls; the load/degeneration resistor ratio itself holds over corners.

**Fix.** 6 kohm at weight 1 (about 35 uA of the 50 uA a side at the peak, still near linear). Same
bench: 163.3 / 170.5 / 166.4 mV a side at ss / tt / ff, with steps 11.3 to 21.9 ps at ss.
