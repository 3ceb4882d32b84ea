# Slicer threshold gain with junctions

## What was seen

With drain and source junctions on every device, the link model's balance deck at tt (ctle2's
output common mode, 1.267 V) measured the threshold pair's gain k at 0.57 on the data probe and 0.54
on the error probe. Without junctions it read 0.79 and 0.87. The error slicer's input-referred span
fell from +-335 to +-207 mV, below the 260 mV of the thr_span row, and dLev's headroom at tt fell
from 31 to 10 codes (model bench, tt, front end extracted).

## Cause

The threshold pair was half the input pair's width and sits about 100 mV lower in common mode
(the DACs at 0.65 vdd). The junctions on the pair drains and the tail slow the evaluation, so the
decision is taken while the tail node is higher. The lower-biased threshold pair then loses more of
its overdrive than the input pair, and its share of the drain current falls steeply.

## Fix

The threshold pair is 2.8 um wide (was 2). The same deck gives k = 0.86 and 0.84, with spans of
+-114.5 mV (trim, code 63) and +-326 mV (threshold, code 127). A width of 3.2 um gave +-394 mV,
above the row's 350 mV. The wider pair adds about 9 mV of input-referred sigma instead of 6.4 mV,
which the trim covers.

## Afterwards

The balance deck above drove the slicers from ideal sources. The thr bench, and now the balance
deck too, drive them through ctle2's 428 ohm as in the lane. There the 2.8 um pair gave k = 1.18
at tt and an error span of +-455.6 mV, over the thr_span row's 350 mV. The pair stayed at 2.8 um,
because dac_trim6's step and range had been sized on it. dac_thr7's swing was reduced instead (see
the note on the threshold span with junctions).
