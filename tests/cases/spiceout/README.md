# ngspice output cases for `comet.spiceout`

Every file here is written by the project, in the form that ngspice-45 prints (`*.log`: a run's stdout
and stderr together) or writes with `wrdata` under `set wr_vecnames` and `set wr_singlescale`
(`wrdata_*.txt`, which cannot carry a comment line). None is the output of a simulation.
`tests/test_spiceout.py` reads every file in this folder; a file it has no expectation for fails the test.

| file | content | expected |
|---|---|---|
| good.log | a transient run: meas lines with `targ=`/`trig=`, `at=`, `from=`/`to=`, `print`, `echo` repeating a meas at 6 digits, a table | values read |
| cut_no_number.log | `tpd =` with no number | rejected (cut) |
| cut_exponent.log | `vmax = 1.51e` | rejected (cut) |
| cut_meas_pair.log | `... trig=` with no number | rejected (cut) |
| nan.log | `vavg = nan` | rejected (non-finite) |
| inf.log | `gain_db = -inf` | rejected (non-finite) |
| missing_name.log | `vavg` never printed | rejected (missing) |
| repeated_different.log | `tpd` printed twice with different values | rejected (contradicts) |
| error_line.log | an `Error:` line | rejected (ngspice failure) |
| meas_failed.log | `meas ... failed!` | rejected (ngspice failure) |
| out_of_interval.log | a measure `out of interval`, glued to a progress line | rejected (ngspice failure) |
| timestep_too_small.log | `Timestep too small`, `simulation(s) aborted` | rejected (ngspice failure) |
| complex.log | a complex value `re,im` | rejected (complex) |
| wrdata_good.txt | time and two vectors | read |
| wrdata_complex.txt | an AC vector (two columns, one name) and a real one | read, paired |
| wrdata_short_row.txt | last row short of a field | rejected |
| wrdata_non_number.txt | `1.3734e` | rejected |
| wrdata_nan.txt | `nan` | rejected |
| wrdata_empty.txt | nothing | rejected |
| wrdata_no_header.txt | no names line (`wr_vecnames` not set) | rejected |
