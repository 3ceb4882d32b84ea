# rtl: the logic bench printed nothing when Icarus Verilog was missing

**Run.** `PATH=<python only> python3 tb/run_logic.py` on the first cut of `tb/run_logic.py`: exit 1,
no `tests =` or `failures =` lines, only cocotb's "ERROR: iverilog executable not found!".

**Cause.** cocotb's runner checks for the simulator when it is created and calls `sys.exit` there.
`SystemExit` is not an `Exception`, so it passed the script's `except Exception` and ended it before
the report. The sign-off bench would then have had no figures to read (it fails, but for a reason it
cannot name).

**Fix.** The script looks for `iverilog`, `vvp` and `verilator` on PATH before creating a runner,
catches `SystemExit` around the runner's creation and every build and test, and reports a missing
tool as `tests = 0`, `failures = 1` with exit status 2. A simulator crash in one suite is reported as a
failed test of that suite. Checked by running with a PATH that holds only Python.
