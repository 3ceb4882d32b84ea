# offset_cal: an input register for the flow's timing moved the offset bench's residuals at ff

**Failure.** At the flow's slow Liberty corner (ss 100 C 1.60 V) offset_cal's path from the gearbox's
data16 / err16 to its trims, zero codes and rail flag missed setup by 6 to 7 ns on the floorplanned
block (flow helper's run 1, ideal clocks): the words change one ck250 period (4 ns) before the ck125
edge that takes them, and the word's count, the majority and the code update sit behind them in
that one period. A register for the word under count, with each step skipping one word more than
settle_words, keeps the counted words the same words after each code change (every step one cycle
longer: 13 x (settle_words + 5) cycles). The offset bench then needs 104 ns more of its transient
(the calibration pause at 1062 ns instead of 958, the transient to 1109 ns).

With that bench at ff, five samples (signoff sim, build/offchk/ff): the same trims as CI's run of
352f7ba except sample 4's odd trim (36 against 37), but residuals of 12.90 mV (sample 2, odd), 14.76
(sample 3, odd) and 14.66 (sample 4, even) against 8.39, 8.39 and 11.51: three of ten over the row's
12 mV.

**Cause.** Not the register: the old offset_cal with the lengthened bench (a copy of the tree with
HEAD's rtl/offset_cal.sv, same command) gives the same residuals to the last digit for samples 1 to
3 (12.9028 mV, 14.7583 mV). The same trim codes measure up to 4.5 mV apart when the residual bisection
runs at 1067 ns rather than 963 ns: at ff the slicer with its trim DAC is still drifting about a
microsecond after the operating point, or the bisection is sensitive to the time grid there (see
offset_ff_step on the pending list: a faster variant of the deck read 13.7 against 11.5 mV). Which of
the two was not found.

**Fix.** Not made: the input register was taken out again (rtl/offset_cal.sv as before, with its
ones counts as balanced trees, which change no timing of the module), and the bench is unchanged.
The offset_cal path stays among the flow's setup misses (flow_setup_slack). The way: find the ff
drift (a residual bisection repeated at several times on one sample), then register the word.
