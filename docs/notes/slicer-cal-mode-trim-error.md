# sa_latch: the offset seen with cal = 1 is not quite the offset in operation

**Symptom.** offset bench, tt, mismatch seed 1 (scratch copy with the mismatch switch on): slicer a,
untrimmed 28.2 mV, trimmed to code 22 with a residual of 8.1 mV. The same search run with cal = 0
and the pins held at the common mode (no data) found code 24 and a residual of 0.8 mV. With cal = 1
and no data the search again found 22: the data on the pins plays no part (cal_leak_mv = 0.001 in
the slicer_cm bench); the calibrated state itself differs from operation by about two LSB here.
A variant without the gate-to-gate short in cal mode was worse: a slicer with a 0.3 mV offset was
moved two LSB away (6.9 mV residual).

**Cause (as far as the runs show).** In operation each pair gate hangs on its pin through the series
gate and ctle2's 428 ohm; in cal mode both hang on vref (1 pF) through the shorting gates and on each
other. The clock's kick sags the gates by up to 0.4 V while the pair integrates, by an amount that
depends on that impedance, and k (threshold pair over input pair) depends steeply on the pair's
overdrive (design note on the threshold pair's gain). So the trim found in cal mode is scaled by a
k that is 10 to 25 % off the one in operation: the error grows with the offset being trimmed.

**Status.** Not fixed in the first cut (the second attempt is in the note on the slicer offset, attempt 2); the residual stays under the 12 mV limit in the runs made
(offset bench figures of the first cut; the sign-off run later read 13.6 mV at ff). Ways forward: give the shorting path the impedance of
the operating path (series resistance in the shorting gates), or a threshold DAC whose common mode
follows vref so that k stops moving with the gates' overdrive.
