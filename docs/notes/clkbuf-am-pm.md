# clkbuf: a slow first stage turned the pi's amplitude dip into a 24 ps delay bump

**Failure.** The first clock buffer (stage 1 N 1 / P 2 um self-biased through 150 kohm, 200 fF coupling,
weak cross-coupling after stages 2 and 3) behind the linearised pi gave steps of 9.1 to 28.3 ps at tt
(benches/pi.sp, tt, schematic): the largest at the first code of each quadrant, falling steadily to
the smallest at its last code, the same in all four quadrants. The pi output alone in that same run
stepped 12.0 to 17.4 ps at its differential zero crossing.

**Cause.** Amplitude to phase conversion in the buffer. With linear pairs the pi amplitude falls to
0.71 of its quadrant-end value mid-quadrant (the vector sum of I and Q), and the buffer's delay rose
by about 24 ps for that drop: a symmetric delay bump over the quadrant, whose slope adds to the first
half's steps and takes from the second half's. Driving the buffer alone with ideal sines stepped by
exactly 15.625 ps and with the pi's amplitude law (scratch deck, tt) reproduced it: buffer delay 303
ps at the quadrant ends, 327 ps mid-quadrant, steps 8.7 to 20.7 ps. Removing the cross-coupling
changed little (20 ps of bump); the slow, lightly driven first stage was the source. The unit weights
cannot take it out: the same unit order serves rising and falling quadrants, so the weights are
symmetric and can only correct a phase error of the opposite symmetry.

**Fix.** A wide first stage (N 4 / P 8 um) and a stronger stage 2 and 3 (N 2 / P 4, N 3 / P 6),
feedback 50 kohm. Ideal-sine scratch run, tt: bump about 10 ps (164 to 175 ps), steps 12.3 to 17.7 ps.
Full bench, tt, with the weak cross-coupling still in: steps 10.7 to 20.9 ps (clock buffer 0.58 mA).
With the final cross-coupling: 11.3 to 21.9 / 10.9 to 20.8 / 12.0 to 19.2 ps at ss / tt / ff (same
bench). The price is 0.11 mA a phase of static current in the self-biased stage at tt (clock buffer
0.69 mA at tt in all).
