# ctle: offset at the slicers is over design review R9's budget at the codes in use (open)

**Failure.** R9 budgets the untrimmed CTLE offset at 3 sigma = 9 mV at the slicer. ctle1 -> ctle2 gives
4.1 mV rms at code 15 (3 sigma 12 mV) and 6.8 mV rms at code 8 (3 sigma 20 mV, largest of 16 draws 18
mV) at tt; ss and ff are within 0.4 mV of these (ctle_offset bench, schematic).

**Cause.** At the middle codes the DC gain is near 0 dB, so the input pairs' threshold mismatch comes
through whole: ctle1's nfet_01v8_lvt pair (12 x 0.15 um, held small for the pad's 120 fF, R6) has 5.456
mV um / sqrt(1.8 um^2) = 4.1 mV a device, 5.8 mV input-referred; ctle2's pair (25 x 0.15 um) 4.0 mV.
Runs of the ctle_offset bench at tt with one device group's mismatch taken out at a time (its mult
raised, which only scales the mismatch terms) read 4.2 mV rms at code 8 without the pairs, 5.6 without
the tails, 5.9 without the loads: about 5.3, 3.9 and 3.4 mV from each (16 draws, so each figure is good
to about 20 %). Larger pairs (ctle1 16 x 0.18, ctle2 36 x 0.18 um) gave 6.6 mV rms at code 8 and cut the
bandwidth above the peak from 10.6 to 6.6 GHz (tt): not taken.

**Fix (not done).** The slicer calibration cannot see this offset (it shorts the slicer's own inputs,
R3). Either a small current DAC on ctle2's loads, trimmed by offset_cal with the far end idle before the
slicers are trimmed, or budgeting 20 mV (3 sigma) in R9's half-eye sum (then 57 mV, eye >= 114 mV
against a 150 mV design eye). Left to the lead; the figures above are what the schematic gives.
