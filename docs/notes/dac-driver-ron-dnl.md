# dac_thr7 / dac_trim6: driver resistance bent the MSB step

**Symptom.** First cut with minimum inverters (n 0.42 / p 0.84 um) driving the 2R legs: dac_thr7
DNL -0.56 LSB at tt and -0.72 LSB at ss at the MSB step; dac_trim6 -0.13 / -0.17 LSB (scratch DAC
transfer deck, all codes, op).

**Cause.** The drivers' on-resistance (about 5 kohm, and unequal between the PMOS that drives a 1 and
the NMOS that drives a 0) adds to each 2R leg but not to the LSB-end termination, so the binary
weights are off by about 2.5 % of 2R; the error is largest where the MSB changes.

**Fix.** Drivers n 1 / p 2 um (about 2 kohm, nearly equal high and low) and the termination taken to
ground through an always-on NMOS of the same width: dac_thr7 DNL -0.21 / -0.25 / -0.18 LSB and
dac_trim6 -0.05 / -0.06 / -0.04 LSB at tt / ss / ff (same deck). Monotonic at every corner.
