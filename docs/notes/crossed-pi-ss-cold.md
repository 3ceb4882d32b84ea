# pi: largest step 31 ps at ss in the cold (crossed corner, not mended)

**Failure.** At ss, 1.71 V, -40 C, passives high (a crossing of the specification's ranges that the
sign-off corners do not run), the pi bench (I/Q -> pi -> clkbuf, all 64 codes, nominal devices) gives
max_step_ps = 31.03 (code 48 -> 49) and min_step_ps = 8.50 (comet.crossed, crossing ss_cold, schematic;
run of 2026-12-20, see docs/crossed-corners.md). The pi rows (30 ps, monotonic) are set at ss (125 C),
where the same bench gives 21.83 / 11.34 ps, and 21.92 to 23.49 / 10.61 to 11.80 ps over five mismatch
seeds (signoff sim, copy of the configuration with rows pi_mismatch_*, ss, samples 1 to 5).

**Cause (seen, not separated by a run).** The steps fall across every quadrant at every corner: from
20 ps at a quadrant's first code to 11 ps at its last at ss, hot; in the cold the same shape is stretched,
28 to 31 ps down to 8.5 ps. The pi output is larger in the cold (187.9 mV a side against 163.4 mV at
ss, hot), so the degenerated pairs work nearer their non-linear range and the sum of the I and Q parts
bends away from the law that the unit weights were set for (docs/notes/pi-square-wave-steps.md).

**Fix.** Not mended: owner of blocks/pi.spice. Ways: more degeneration or smaller input swing in the
cold (held over temperature by the bias), or unit weights set for the measured tilt.

## Mended

clkbuf now takes the pi's output through a coupling capacitor and two limiting stages, so the pi's
amplitude dip no longer becomes delay. `make crossed` of the revision with junctions and the lane's
clock loads read a largest step of 18.23 ps at ss, -40 C, 1.71 V, passives high (pi bench, schematic).
