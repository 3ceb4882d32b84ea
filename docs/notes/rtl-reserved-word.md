# rtl: pi_decode's first cut did not compile (a reserved word as a signal name)

**Run.** `verilator --lint-only -Wall pi_decode.sv` and `iverilog -g2012` on the first cut of
`rtl/pi_decode.sv`: "syntax error, unexpected dist" at the declaration and both uses.

**Cause.** The distance to the target was named `dist`, which is a SystemVerilog keyword (the
distribution operator of constraints), so both tools rejected the module.

**Fix.** Renamed to `steps_up` (the target minus the applied code, modulo 64, which is what it holds).
Both tools then read the file without warnings; the lint of each module is now a test in
`tb/run_logic.py`, so a name like this fails the logic bench.
