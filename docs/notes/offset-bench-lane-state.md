# offset bench: the lane's data path costs several times the old deck

**Seen.** The offset bench now runs ctle1, ctle2, four slicers with their DACs and offset_cal through
both of its searches, 1.14 us of transient a run. Two tt samples with clkbuf in the deck took 1,521 s
of user time (run `build/h15b/o2`), about 760 s a run against about 130 s for the old two-slicer
deck. Fifteen runs would be about 190 CPU-minutes against the 35 aimed at.

**Cause.** Three things add up. The zero-code search (7 steps of 72 ns) now belongs to the run, because
the error slicers' zero codes are found in the same cal state as the trims, so the transient is 1.14
us instead of 0.67 us. The deck has about three times the transistors (four slicers, both DACs,
ctle1 and ctle2), and both clock phases decide, so the solver takes about 80 time points a
nanosecond. Scratch runs of 30 ns (tt, mismatch on, `build/h15b/prof`) split the time: clkbuf 27 %,
the four DACs 16 %, the PRBS source's breakpoints 8 %. A larger largest step changed nothing (the
truncation error sets the steps), and gear integration took 25 % longer.

**Fix.** Clocks from a pulse source through 150 ohm with clkbuf's edges at tt instead of clkbuf
itself, `option bypass=1`, and bisections of 11 steps over +-150 mV (12 over +-200 mV before).
Nothing is left out: every sample, corner and search step runs. The bench is still far over the
35 CPU-minutes; the figure of the sign-off runs is in the table of the note on the slicer offset with
the trims found through ctle2.

## Cost of the trim-only deck

The rows judge only the data slicers, so the deck now stops after their trim search. It holds
offset_cal in the first step of the zero-code search (where the zero codes are still 64), releases cal
itself and bisects the two data slicers. The error slicers stay on the pins, clocked, at code 64. The
transient is 0.61 us instead of 1.14 us.

| run | deck | CPU-seconds a run |
|---|---|---|
| `build/h15d/base`, tt samples 1 and 2 | both searches, four residual bisections | 664 |
| `build/h15d/s1`, tt samples 1 and 2 | trim search only, two residual bisections | 375 |

The trims are the same in both runs (47 / 34 and 34 / 30). The residuals moved from 0.58 / 0.93 and
2.31 / 2.40 mV to 0.61 / 0.51 and 1.95 / 3.06 mV. During those bisections the error slicers now sit at
code 64 instead of their zero codes, so their decisions and their kickback on the shared pins differ.
We did not run that apart from the solver's own scatter. The untrimmed figures, where both decks run
the same circuit and inputs, still moved by up to 0.20 mV (another end time of the transient and one
more logic port), because the bisection follows the time grid that closely.

We tried the following on tt sample 1 of the trim-only deck and kept none of them:

| change | CPU-seconds | largest change of a figure |
|---|---|---|
| reltol 2e-3 | 257 | 0.41 mV |
| chgtol 1e-13, abstol 1e-10 | 225 | 0.75 mV |
| bisection steps of 1 ns | 339 | 0.76 mV |
| largest time step 50 ps (20 ps) | 322 | 0.70 mV |
| ctle1 replaced by 600 ohm from its tt common mode | 289 | not comparable |

With ctle1 gone, every later device draws other mismatch values for the same seed, so sample 1 was
other silicon (trims 28 / 27) and the decks could not be compared on one sample. The source would also
need ctle1's common mode at each corner, which the deck cannot know without ctle1's own bias.

All fifteen runs of the trim-only deck (`signoff sim signoff/comet_rx.toml offset`, schematic, run
`build/h15d/final`, four at a time) took 5,829 CPU-seconds, about 390 a run and 97 CPU-minutes in all.
The bench is still well over its 35 CPU-minute share. Untrimmed and residual offsets of the data
slicers a / b in mV:

| sample | tt untrimmed | tt residual | ss untrimmed | ss residual | ff untrimmed | ff residual |
|---|---|---|---|---|---|---|
| 1 | 31.13 / 5.03 | 0.71 / 0.57 | 30.60 / 4.96 | 0.06 / 0.76 | 31.22 / 4.71 | 0.21 / 1.00 |
| 2 | 6.09 / 0.92 | 1.91 / 2.74 | 4.81 / 0.02 | 4.59 / 0.09 | 7.04 / 1.09 | 2.90 / 4.65 |
| 3 | 4.05 / 18.62 | 0.50 / 0.39 | 3.92 / 20.19 | 1.71 / 1.92 | 3.53 / 20.57 | 1.61 / 1.77 |
| 4 | 1.67 / 22.55 | 0.58 / 0.23 | 2.62 / 23.36 | 0.85 / 3.45 | 1.87 / 21.86 | 0.08 / 1.11 |
| 5 | 10.70 / 23.83 | 2.68 / 2.60 | 13.39 / 25.06 | 3.86 / 4.13 | 9.72 / 24.70 | 3.36 / 1.96 |

The worst residual is 4.65 mV (ff sample 2), which meets offset_residual (12 mV) with 7.3 mV to spare
and offset_design (6 mV). Note that dac_thr7's bias resistors changed in the tree between the runs in
`build/h15d/s1` and this one, so the error slicers at code 64 were not the same circuit in the two.
