# Threshold span with junctions

## What was seen

With junctions on every device, the threshold pair at 2.8 um, ctle2's new loads and dac_thr7
unchanged (a = 0.217), the thr bench gave k = 1.18 at tt and an error-slicer span of +-455.6 mV,
over the 350 mV of the thr_span row.

## Cause

k is the secant gain of the threshold pair to the DAC's full scale, and it rises with the swing on
trp/trn. The slicers' source resistance (ctle2's 428 ohm) lowers the differential that reaches the
input pair's gates during the decision, and it raises k further.

## Fix

dac_thr7's divider was changed for a smaller swing at the same common mode (0.65 vdd). These are
the thr bench results at CTLE 12/12:

| a | tt | ss | ff | headroom (codes) |
|---|---|---|---|---|
| 0.217 | +-455.6 mV | | | |
| 0.150 | +-254.8 mV | +-270.1 mV | +-251.5 mV | 5.2 / -0.8 / 17.0 |
| 0.170 | +-309.1 mV | +-324.0 mV | +-305.1 mV | 15.3 / 8.3 / 24.9 |

Because k falls as the swing falls, a = 0.150 lost more span than the ratio predicted. a = 0.170
meets thr_span and thr_headroom at every corner. The headroom at ss is only 8.3 codes, because h0
there is 225 mV, over the h0 window.
