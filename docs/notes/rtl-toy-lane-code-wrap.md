# rtl: the top's toy lane slipped bits that the lane would not

**Run.** Scratch runs of the whole top on the first cut of the toy lane in `tb/test_comet_rx_logic.py`
(build/logic/exp, not committed): at zero frequency offset, start codes 0 to 24 reached READY and then
lost lock again and again (PRBS7 errors 9 to 23) until FAULT 6; at +-200 ppm, half the runs did the same.
Start codes 32 to 56 were clean.

**Cause.** The toy sampled bit n at n UI + ((code - centre) mod 64, as -32..31) / 32 UI. The wrap of
that difference at +-32 codes is a jump of two UI in the sampling time, where the lane's clock moves a
sixty-fourth of a period: each time the loop's dither crossed it (a lock one UI from the centre, an
equally good point) or a frequency offset turned the code through it, the toy slipped two bits. The
logic was right; the model was not. The same care is needed in any model that maps codes to time.

**Fix.** The toy follows the applied code's steps round the circle (an unwrapped code) and samples slot
j at j UI + (unwrapped code - centre) / 32 UI, so a whole turn of 64 codes slips two bits, as on the
lane, and nothing else does. With it, the eight start codes 0, 8, .. 56 at zero offset and start codes
0 and 24 at +-0.1024 code a cycle all reached READY with no PRBS7 error over the next 7000 or so ck125
cycles (about 115 000 bits each).
