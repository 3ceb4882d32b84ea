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

No slip in either stage's degeneration can do better than the first of these. With Cs in place,
|Z(1 GHz)| is at most Rs(code), so a stage at any code keeps at least the boost it has with Cs open.
A wrong switch polarity or missing code inverters only move the stage between codes, and the chain
stays over 12 dB.

## Fix

ctle1_cs_open is retired, and the CTLE is not weakened to catch it. In its place, ctle2_load_long
types both of ctle2's load resistors with l = 195 instead of 19.5. Each load is then about 4.1 k
instead of 428 ohm, so the tails pull ctle2's outputs down to 0.07 V and the stage no longer
amplifies. On a copy of the tree with the patch applied, the ctle bench at ss (signoff sim, samples
0) reads:

| figure | clean | fault |
|---|---|---|
| boost_db | 19.18 dB | 7.89 dB |
| dc_gain_db | -15.7 dB | -40.1 dB |
| ocm2_v | 1.154 V | 0.074 V |

The row fails by 4.1 dB. Three other load slips were tried on the same bench. ctle1's two loads at
l = 61.5 left the bench's peak measure with nothing to find, so the row was not measured, which is
no catch. One load alone at ten times its length read 23.2 dB (ctle1) and 19.6 dB (ctle2), both
over the row. The sign-off's own faults check (`signoff run signoff/comet_rx.toml --only faults`,
stopped after its first items) read the same 7.89 dB for ctle2_load_long. The fault reruns one ctle
bench at ss, about 1.5 CPU-seconds.
