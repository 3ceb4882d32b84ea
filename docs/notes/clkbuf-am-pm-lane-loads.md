# clkbuf: amplitude to phase with the lane's loads

**Failure.** With junctions on every device and the pi bench driving and loading the clock path as
the lane does (I/Q through 50 ohm, the lane's wire loads, four sa_latch clocks, the deserialisers' and
divider's clock-pin inverters), the clock buffer of the first cut turned the pi's amplitude dip into
a delay bump. benches/pi.sp, schematic, ss, 4 ns lead-in at that time:

| clock buffer | largest step | smallest step | delay spread over the codes |
|---|---|---|---|
| first cut, 50 fF a phase (old bench) | 23.99 ps | 7.45 ps | not measured |
| first cut, lane loads | 24.08 ps | 7.36 ps | 16.8 ps |

At ss -40 C, 1.71 V the old bench gave a largest step of 34.37 ps. A scratch deck that drives the
buffer alone from ideal sines behind 575 ohm and 40 fF, with the lane's loads, at three amplitudes
(1, 0.854 and 0.707 of the quadrant-end amplitude), gave a delay spread of 16.8 ps at ss and 47.2 ps
at ss -40 C (scratch deck, schematic, not kept).

**Cause.** The self-biased first inverter sees the pi's sine directly. Its delay depends on the
input's slope at the trip point, and the slope follows the amplitude, which falls to about 0.75 of its
quadrant-end value mid-quadrant (design review V6). The lane's clock loads (two latches, three clock-pin
inverters and 27 fF of wire a phase) are heavier than the old bench's 50 fF, so every stage is slower
and the bump grows. It is largest in the cold, where the
buffer is slowest against the pi's edge.

**Attempts** (the scratch deck above, ss, spread over the 0.707 to 1 amplitude range):

| limiter ahead of the inverters | spread |
|---|---|
| none | 16.8 ps |
| one CML stage, 170 uA (tt), 2.3 kohm | 12.0 ps (ss -40 C) |
| two CML stages, 170 uA and 2.3 kohm each | 5.0 ps |
| the same with more gain, wider pairs, a faster second stage or a third stage (170 to 340 uA a stage) | 4.0 to 6.5 ps |
| two stages, the second slow (63 uA into 8 kohm) | 2.4 ps |

Every fast CML stage adds 1 to 1.5 ps of its own, because it works between a linear stage (whose
delay does not depend on the amplitude) and a hard switch (whose output edge is its own RC step).
The inverters after it still saw an edge whose slope moved by 15 to 20 % with the amplitude. Slowing
the second stage down puts it well into hard switching: its pair switches within a small part of its
output time constant, so its output edge no longer depends on the input, at a third of the current.

**Fix.** Two CML stages ahead of the AC coupling (blocks/clkbuf.spice): stage A, lvt pair 12/0.3 um,
170 uA, 2.3 kohm loads; stage B, lvt pair 4/0.15 um, 63 uA, 8 kohm loads; both tails mirror a
res_high_po reference of 42 uA (tt). The pi bench (benches/pi.sp, schematic) then gives the figures
in the table of docs/notes/pi-bench-lane-loads.md.

**Duty cycle.** With the lane's loads the duty cycle of the first limiter version was 48.8 % at ss
-40 C and 50.0 % at ss (pi bench, settled codes). The chains are symmetric, so a change of stage 1's
P/N ratio in both chains moved the duty cycle by only 0.1 % a um. Widening stage 2's PMOS from 4 to
7 um moved it by +0.4 to +0.7 % at every corner (scratch deck, static codes). The pi bench then
reads 49.13 % at ss -40 C and 50.61 % at ss.
