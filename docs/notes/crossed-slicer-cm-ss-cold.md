# sa_latch: calibration reference 28 mV off the input common mode at ss in the cold (not mended)

**Failure.** At ss, 1.71 V, -40 C, passives high, the slicer_cm bench (sa_latch with cal = 1, +-50 mV
PRBS on its pins) gives cal_cm_error_mv = 28.09 against the project's row cal_cm_tracking (max 25 mV);
cal_leak_mv stays at 0.001 (comet.crossed, crossing ss_cold, schematic; run of 2026-12-20, see
docs/crossed-corners.md). At the sign-off corners it reads 17.4 / 16.3 / 19.0 mV (tt / ss / ff,
docs/notes/slicer-cal-reference-kick.md).

**Cause (seen, not separated by a run).** At the start of each decision both gates sit about 28 mV above
the pins' common mode (1.1276 V against 1.10 V in the first run): the clock's kick through the pair
that the note above describes, larger with the slow, cold devices, is not filtered out by vref's 1 pF.

**Fix.** Not mended: owner of blocks/sa_latch.spice (a larger vref filter, or smaller shorting
switches' charge); the row holds at the three sign-off corners.

## Afterwards

The slicer's own cal reference is gone. The slicers are trimmed on ctle2's output with ctle2's tails
steered, and the slicer_cm bench now measures that state. `make crossed` of that revision read a
common-mode shift of 0.28 mV at ss -40 C, so this failure no longer applies. The same run found
19.45 mV of data left at the pins in the cold (pending crossed_cal_leak_ss_cold).
