# Planted fault ctle1_cs_open no longer caught

## What was seen

In the CI run of 2e41588 the faults check failed. With ctle1's Cs branch open, the ctle bench at ss
read a boost of 12.21 dB, and the row ctle_boost (at least 12 dB) still passed.

## Cause

For its calibration steering, ctle2 got larger tails and loads and MIM neutralisation. Its boost
rose, and the chain now gives 19.2 dB at ss. ctle1's own share of the boost is no longer enough to
take the chain under 12 dB. Two other single slips were tried on the ctle bench at ss, and both
stayed over the row:

- ctle2's Cs open: 15.6 dB.
- ctle1's largest degeneration switch driven by its code bit instead of the inverse: 14.0 dB.

## Fix

None yet. The fault is listed as unmet (comet_rx:faults:ctle1_cs_open), and the CTLE is not weakened
to catch it. A planted CTLE slip that the boost row catches has still to be found, or a row that
sees ctle1's boost alone.
