# pi: shared hard-switching pairs made square waves, 50 ps steps mid-quadrant

**Failure.** The first cut steered 16 equal 100 uA units between the tails of four shared
nfet_01v8_lvt pairs (I+, I-, Q+, Q-, W = 24 um), with the sign chosen by a tail switch. Stepping all 64
codes (scratch deck: pi alone, 30 fF a side, tt, phase at the differential zero crossing of the pi
output) gave steps from 7.1 to 49.9 ps, the largest two codes either side of mid-quadrant (k = 8, 9),
and an output amplitude that did not change with the code (534 to 584 mV differential).

**Cause.** At 0.3 V differential input amplitude a wide pair switches its whole tail current, and a
pair carrying one or two units is in weak inversion and switches even harder. The output was the
weighted sum of two square waves 90 degrees apart: its zero crossing stays near one wave's edge and then
jumps to the other's when the weights pass half. A model of the sum (tanh of the sine, single-pole
filter) confirmed it: equal units give 19.8 ps largest step only when the pairs are linear; hard
switching gives 50 to 180 ps, and filtering alone only recovers it with a time constant that also
costs most of the amplitude.

**Fix.** Each unit now has its own I pair and Q pair, degenerated (res_high_po between the two half-sink
sources, about 6 to 8 kohm for a 100 uA unit) so the input stays in the linear range, and the sign moved
to a drain commutator. The sum is then two sines, phase atan(sQ/sI), and the units are weighted so
that every code is one 5.625 degree step of that law (u(s) = 16 [F(s) - F(s-1)], F = sin/(sin + cos) of
s pi/32; 1.44 at the quadrant ends to 0.79 mid-quadrant). Same scratch deck, tt, codes 0 to 17: steps
12.3 to 17.7 ps, amplitude 140 to 195 mV a side (8 kohm degeneration then). Through the clock
buffer, final sizes (benches/pi.sp, schematic, all 64 codes): 11.3 to 21.9 / 10.9 to 20.8 / 12.0 to
19.2 ps at ss / tt / ff.
