# Slicer offset with the trims found through ctle2: ctle2's own mismatch is what is left

We count attempts from the change to the operating-state trim (design note on the slicer trims).
The row is offset_residual (12 mV, and the project's offset_design at 6 mV) on the offset bench, tt /
ss / ff, five samples each, schematic.

## Attempt 1

**Seen.** tt samples 1 to 3 (run `build/h15b/final_offset`, stopped after them): residuals 0.40 / 0.68,
9.57 / 8.74 and 6.31 / 5.56 mV, trims 29 / 28, 27 / 31 and 28 / 27. In sample 2 slicer a was 1.03 mV
off untrimmed and 9.57 mV off trimmed. Its error slicers' zero codes left 11.39 and 10.06 mV, so all four
slicers were off by nearly the same amount.

**Cause.** With cal = 1 each of ctle2's outputs carries its own tail's current through its own load,
so the pins carry the tails' and the loads' mismatch (ΔI·RD + I·ΔRD) and no data. All four slicers
are trimmed to balance there. The residual is read at the pins in operation, so it is that
differential. The ctle_offset deck with cal = 1 read 3.97 and 3.63 mV rms over 64 copies (tt, two
samples), 3.30 mV of it from the tails (the same deck with ideal loads).

**Fix.** Tails and their mirror diode at L 1 and twice the width (four times the area, same ratio),
loads at w 16, l 19.5 (four times the area, same 428 ohm). The same cal deck then read 1.86 and 1.71
mV rms. The cost is in ctle2's response at tt: boost +1.0 dB, peak +0.9 dB, upper -3 dB point 7.5 to
6.6 GHz (ctle bench), and 0.1 mA more supply.

## Attempt 2

The sizes above, with the pair's sources held at the outputs' common mode in cal (design note on
ctle2's pair in cal). Run `build/h15b/final2`: see the table below.

Trims a / b, untrimmed and residual offset of the data slicers a / b, and the error slicers' offsets
at their zero codes, in mV (`signoff sim signoff/comet_rx.toml offset`, schematic, runs
`build/h15b/final2` for tt and `build/h15b/final3` for ff and ss):

| sample | trims | untrimmed | residual | error slicers at zero code |
|---|---|---|---|---|
| tt 1 | 47 / 34 | 30.80 / 4.98 | 0.58 / 0.93 | 0.23 / 3.98 |
| tt 2 | 34 / 30 | 6.55 / 1.15 | 2.31 / 2.40 | 3.71 / 4.77 |
| tt 3 | 33 / 40 | 4.44 / 18.47 | 2.21 / 2.38 | 2.14 / 3.72 |
| ff 1 | 47 / 34 | 31.53 / 5.30 | 1.58 / 0.74 | 1.03 / 4.47 |
| ff 2 | 34 / 29 | 7.35 / 1.16 | 2.98 / 4.69 | 3.03 / 5.81 |
| ff 3 | 33 / 41 | 4.07 / 20.34 | 1.76 / 1.65 | 1.73 / 3.61 |
| ff 4 | 31 / 21 | 2.08 / 21.09 | 0.12 / 0.86 | 1.05 / 0.44 |
| ff 5 | 29 / 21 | 9.81 / 24.31 | 3.24 / 1.04 | 1.60 / 3.50 |
| ss 1 | 47 / 33 | 32.96 / 4.86 | 0.14 / 1.36 | 0.14 / 2.60 |
| ss 2 | 33 / 30 | 4.75 / 0.11 | 2.46 / 2.34 | 4.66 / 0.12 |
| ss 3 | 33 / 39 | 2.93 / 19.91 | 1.51 / 1.64 | 2.21 / 4.07 |
| ss 4 | 31 / 20 | 2.59 / 23.18 | 0.81 / 3.34 | 0.96 / 0.87 |

Worst residual 2.40 mV at tt (three samples), 4.69 mV at ff (five) and 3.34 mV at ss (four), under
the 6 mV design target and the 12 mV limit. Not run, for lack of time: tt samples 4 and 5 and ss
sample 5, so neither row has been judged in full. The error
slicers' zero codes leave up to 5.81 mV. A run took about 680 CPU-seconds at tt and 740 on average
at ff and ss (user time of the runs).
