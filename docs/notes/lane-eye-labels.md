# Lane bench: the first eye height came out at -442 mV on a clean run

**Seen.** The first behavioural lane run (tt) checked 0 PRBS7 errors and read the known pattern in
order, yet printed `eye_height_mv = -442`.

**Cause.** The bench labels each sample at the slicer input with the Tx bit it belongs to, from the
sampling delay found in the pulse response. That delay was passed on modulo one UI, which dropped the
channel's 9.7 ns (about 20 UI): every sample was labelled with a bit 20 places away, so ones and zeros
were mixed and the "eye" closed.

**Fix.** The whole delay, channel included, labels the samples; the same behavioural run then read
229 mV, and the transistor lane reads the eye at the phase it measures (phase_lane_ps) within 10 ps
of the one it aimed at (phase_target_ps).
