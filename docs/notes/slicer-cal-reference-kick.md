# sa_latch: calibration reference pushed up by the clock's kick

**Symptom.** slicer_cm bench, tt, first cut (vref filter 200 fF, shorting switches minimum size):
cal_cm_error_mv = 40 (gates 32 to 40 mV above the input common mode at the start of a decision).
An earlier form of the bench probed at ck = vdd/2 rising and read 112 mV: that instant is inside the
clock edge, which lifts the tail node and the gates by about 90 mV for a few ps; the bench now probes
at ck = 0.09 V rising, the start of the decision.

**Cause.** With cal = 1 the pair's gates hang on vref, a 26 kohm node. Every reset lifts the gates
(drains to vdd, tail node up by 0.7 V, through Cgd and Cgs) and every evaluation pulls them down. The
mean of vref is the pins' midpoint (checked: 1.1000 V against 1.1000 V), but with 200 fF the kick left
vref 20 mV high at the start of each decision and the gates another 11 mV above vref. In normal
operation the gates recover through the series gate and ctle2's 428 ohm in about 15 ps, so the
offset found at cal = 1 would be taken at a different common mode.

**Fix.** vref MIM 200 fF -> 1 pF (22.4 um square), shorting switches 2 um PMOS / 1 um lvt NMOS:
cal_cm_error_mv = 17.4 / 16.3 / 19.0 at tt / ss / ff (slicer_cm bench, schematic). 2 pF gained only
a few mV more and was not taken.
