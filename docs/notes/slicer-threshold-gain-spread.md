# sa_latch: the threshold pair's gain k moves with the input common mode

**Symptom.** The first sizing took k (threshold pair over input pair) as its width ratio, 0.5, for
every corner. Scratch balance runs (sa_latch alone, trp/trn at 1.30 V, bisection of the input that
cancels a given trp - trn) gave k = 2.3 at a 1.10 V input common mode (tt), 0.81 at 1.30 V (tt),
0.57 at 1.45 V (tt) and 0.53 at 1.45 V (ss): a factor of four over the interfaces' common-mode
range, and k also grows with |trp - trn| (0.53 -> 0.56 from 50 to 400 mV at ss, 1.45 V).

**Cause.** Both pairs share the tail and the drains, so their currents split by overdrive: with the
DAC's common mode fixed at 0.722*vdd, a low input common mode starves the input pair against the
threshold pair, and a high one the reverse. The clock's kick sags the input pair's gates by up to
0.4 V during integration, which makes the overdrive, and k, depend on the source impedance too.

**Fix (first cut).** The spans are sized at the weakest k (0.53): dac_thr7 +-0.56 V at trp/trn at
ss for +-0.30 V at the input, dac_trim6 +-0.126 V for +-4 sigma of the untrimmed offset. Where k is
large the LSB at the input is coarser (dac_trim6 up to about 9 mV at 1.10 V); ctle2 holds its output
common mode at 1.16 to 1.36 V over the corners (its design comments), where k is 0.7 to 1.5.
Not fixed: a DAC whose common mode follows the slicer's own vref would make k nearly constant; it
needs vref (or the pins' midpoint) brought to the DAC, a port change, and is left for the next cut.
