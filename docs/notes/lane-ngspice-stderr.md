# ngspice: a solver note on stderr garbled a figure the deck echoed on stdout

**Seen.** The model bench at ff under the sign-off tool failed with "dac_op.sp: 194 of 195 values
printed": the line for threshold code 19 read `VAL h 19 -0.Note: Starting dynamic gmin stepping`.

**Cause.** comet/ngspice.py ran ngspice with stderr merged into stdout. The operating point of the
next code needed gmin stepping, and ngspice's note on stderr landed inside the line that the deck's
`echo` was writing on stdout. The reader rightly refused the garbled number.

**Fix.** stdout and stderr are read apart; the log holds stdout, then stderr, and both are scanned for
error lines. The same bench then ran at ff, and in both clean-clone CI runs at tt, ss and ff.
