# ctle: the load resistors' heads set a 14 mV offset at the slicers

**Failure.** With the loads drawn at w 2 um (ctle1 600 ohm at l 2.46 um, ctle2 428 ohm at l 1.4 um),
sixteen to twenty mismatch draws of ctle1 -> ctle2 at code 15 gave 13.9 mV rms of offset at ctle2's
output (the slicer inputs) and 7.4 mV rms at ctle1's output (frontend scratch op run, tt, kit mismatch
on, 20 copies). Design review R9 budgets the CTLE offset at 3 sigma = 9 mV at the slicer.

**Cause.** res_high_po has a head term (about 346 ohm um / w) whose mismatch is 6.3 % / sqrt(w): at w 2
um it is 160 ohm at 4.5 % rms, 7 ohm of a 428 ohm load, against 3 ohm from the body. 2.6 % between the
two loads times I*RD = 0.54 V is 14 mV. The loads carry DC, so their mismatch is an offset; the
degeneration resistors do not (they carry no current at zero input).

**Fix.** Wider, longer loads at the same resistance: ctle1 w 4, l 6.15 um (80 ohm head); ctle2 w 8, l
9.25 um (42 ohm head). Code 15 now gives 4.1 / 3.8 / 4.3 mV rms at the slicers (tt / ss / ff,
ctle_offset bench, 16 copies). Still unmet at the codes in use: at code 8 the offset is 6.8 mV rms (tt),
3 sigma 20 mV, where the larger DC gain brings the two input pairs' offset through (see
ctle-offset-budget).
