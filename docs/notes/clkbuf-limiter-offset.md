# clkbuf: a DC-coupled limiter turned the pi's offset into phase under mismatch

**Failure.** The first limiter took the pi's output on its pair's gates directly. Nominal, the pi
bench gave a delay spread of 3.34 ps at ss, but under the kit's mismatch it gave 6.87 to 12.21 ps
over the five fixed seeds of the rows pi_mismatch_* (benches/pi.sp, signoff sim, ss, samples 1 to 5,
schematic). The delay moved by quadrant, by up to 7 ps between two quadrants of one sample, and the
duty cycle moved with it (49.35 to 50.78 %).

**Cause.** Under mismatch the pi's output carries a differential DC offset, and its sign switches
swap the pairs' DC imbalance between the two loads, so the offset changes from quadrant to quadrant.
A DC-coupled limiter switches off-centre by that offset and gives the AC-coupled inverters behind it
a duty cycle that is not 50 %, which moves their self-bias and so the rising edge. In the scratch deck
(ideal sines, lane loads, ss) 10 mV of offset moved ck0 by 7.2 ps and the duty cycle by -0.6 %. The
first-cut buffer had no such path, because each side was AC-coupled on its own.

**Fix.** The limiter's inputs are AC-coupled (200 fF) and biased at 0.75 vdd through 10 kohm, a 2 ns
time constant, short enough to clear the offset step of a sign flip within one code. In the same
scratch deck 10 mV of offset then moved ck0 by 0.2 ps. The pi bench's delay is now taken from the pi
output's crossing of its own mean, because that is what an AC-coupled buffer responds to (taken
from the zero crossing, the pi's offset alone would read as delay). The coupling costs about 3 % of
the pi's output amplitude (165.6 to 160.3 mV a side at ss). Figures after the fix are in
docs/notes/pi-bench-lane-loads.md.
