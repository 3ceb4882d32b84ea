# rtl: Verilator lint of comet_rx_logic failed on prbs7_check's and offset_cal's functions

**Run.** `verilator --lint-only -Wall --top-module comet_rx_logic rtl/*.sv` on the first cut of the top:
four VARHIDDEN warnings, "Declaration of signal hides declaration in upper scope: 'w'", at the word
arguments `w` of functions in `rtl/prbs7_check.sv` and `rtl/offset_cal.sv`. The same files lint clean
as their own tops.

**Cause.** Verilator copies the top's ports into its top scope, the outermost scope of every module
below it, so a function argument anywhere named like a port of the top hides it. The top's
interpolator port is `w`, as the interface fixes. Renaming the port (tried in a scratch copy) clears
the warnings.

**Fix.** The port keeps its name. `tb/run_logic.py` gives the lint of the top `comet_rx_logic` a
Verilator configuration that waives VARHIDDEN for the name `w` only; every other warning still fails.
Renaming those function arguments (for example to `word`) in the two files would let the waiver go.

**Later.** The function arguments of prbs7_check and offset_cal were renamed (`word`), and the waiver
left `tb/run_logic.py`: `verilator --lint-only -Wall --top-module comet_rx_logic rtl/*.sv` is clean.
