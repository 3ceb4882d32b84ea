# measure: 212 ohm is 15 fF at 50 GHz only to the rounding

**Failure.** The first cut of the capacitance test turned a plain 212.0 ohm back into capacitance and
asked for 15 fF to 0.01 fF. It read 15.015 fF and failed (`python3 -m pytest -q tests/test_measure.py`,
test `test_15ff_reads_212_ohm_at_50ghz_and_back`).

**Cause.** 1 / (2 pi x 50 GHz x 15 fF) = 212.21 ohm. The specification's 212 ohm is that figure rounded,
and the 0.21 ohm of rounding is 0.015 fF at 50 GHz, more than the 0.01 fF asked of the return trip.

**Fix.** The test checks the forward figure against 212 ohm to 0.5 ohm, as the specification reads, and
the return trip from the computed impedance and from 212.2 ohm (four digits) to 0.01 fF. The functions
were right; no tolerance was widened.
