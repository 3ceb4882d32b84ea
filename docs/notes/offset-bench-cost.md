# offset bench: a shorter transient

**Seen.** The offset bench cost about 62 CPU-minutes a sign-off run, 15 runs of one 1005 ns
transient. Its length followed offset_cal to done, although 448 ns of it were the zero-code search on
a held err16, which judges nothing here.

**Cause.** The deck waited for `done` to release the slicers' cal, and offset_cal holds cal at 1 until
its zero codes are found too.

**Fix.** The wrapper brings out `zero_search` (the zero codes have left 64). offset_cal searches the
zero codes after the trims and holds the trims through that search, so the trims are final once it
rises at the end of the first zero step. The deck stops there (go + 522 ns, checking `zero_search`
and cal), turns the data off, releases the slicers' cal itself and bisects the residual while offset_cal
runs on. It then checks that the trims and cal did not move until the last decision. The first zero
step doubles as the wait after the last trim change (72 ns, nine time constants of dac_trim6). The
transient is 671 ns, including the 13 cycles that offset_cal's input register added. The same deck
also went back to trtol 1 (note on the offset bench's time grid), which costs little here.

## Results

`signoff sim signoff/comet_rx.toml offset --corner C --samples 5 -j 1`, schematic. "Before" is the
committed deck with the committed offset_cal (runs `build/h3/base_*`), "after" this deck with the
registered offset_cal (runs `build/h3/c1_*`). CPU is user and system time of the five runs over five,
on a loaded machine.

| corner | CPU a run, before | CPU a run, after |
|---|---|---|
| tt | 199 s | 136 s |
| ss | 159 s | 122 s |
| ff | 182 s | 137 s |

Trims a / b, untrimmed and residual offset a / b in mV:

| sample | before: trims | untrimmed | residual | after: trims | untrimmed | residual |
|---|---|---|---|---|---|---|
| tt 1 | 25/36 | 21.67 / 13.59 | 0.82 / 0.31 | 25/36 | 21.37 / 13.22 | 0.70 / 0.31 |
| tt 2 | 30/26 | 4.14 / 12.71 | 2.36 / 6.92 | 30/26 | 3.89 / 12.78 | 2.26 / 6.14 |
| tt 3 | 27/16 | 13.00 / 44.98 | 3.04 / 7.43 | 26/16 | 13.07 / 44.74 | 5.16 / 5.94 |
| tt 4 | 22/37 | 21.96 / 10.05 | 11.12 / 7.04 | 22/37 | 22.18 / 10.07 | 9.61 / 6.48 |
| tt 5 | 30/29 | 4.31 / 12.34 | 2.31 / 2.43 | 30/29 | 3.75 / 12.12 | 2.60 / 2.16 |
| ss 1 | 25/36 | 19.93 / 13.27 | 1.48 / 0.77 | 25/36 | 19.71 / 12.56 | 0.28 / 0.60 |
| ss 2 | 30/27 | 3.89 / 11.73 | 2.31 / 3.50 | 30/26 | 3.72 / 12.10 | 2.26 / 5.68 |
| ss 3 | 27/16 | 12.32 / 43.79 | 2.94 / 5.48 | 27/15 | 12.81 / 43.15 | 1.57 / 6.46 |
| ss 4 | 22/36 | 21.79 / 10.14 | 9.39 / 2.94 | 22/37 | 21.64 / 9.97 | 8.04 / 5.48 |
| ss 5 | 30/29 | 4.31 / 10.95 | 1.94 / 1.57 | 30/29 | 3.48 / 10.56 | 2.38 / 1.55 |
| ff 1 | 25/36 | 21.40 / 12.56 | 2.14 / 0.60 | 25/36 | 22.45 / 13.42 | 0.04 / 0.13 |
| ff 2 | 30/25 | 3.58 / 12.41 | 2.77 / 8.39 | 30/26 | 3.70 / 14.20 | 2.67 / 5.63 |
| ff 3 | 25/15 | 12.44 / 44.25 | 8.39 / 8.39 | 26/16 | 14.64 / 46.30 | 4.63 / 7.07 |
| ff 4 | 21/37 | 21.37 / 9.66 | 11.51 / 8.36 | 22/37 | 23.33 / 10.36 | 10.17 / 6.85 |
| ff 5 | 30/29 | 4.75 / 12.56 | 2.55 / 2.06 | 30/29 | 4.11 / 11.73 | 2.50 / 1.77 |

The worst residual is 9.61 mV at tt, 8.04 mV at ss and 10.17 mV at ff (11.12, 9.39 and 11.51 mV
before). At tt the residuals before read up to 1.5 mV higher than after at the same codes, as the
earlier 5 ps runs did (offset bench note). Eight of the thirty codes moved by one (tt 3 a, ss 2 b,
ss 3 b, ss 4 b, ff 2 b, ff 3 a and b, ff 4 a). These slicers balance in cal mode near a code
boundary, so the search's last step goes either way with the time grid. At ff the search at trtol 7
had taken all four to the lower code (note on the offset bench's time grid). The untrimmed offsets at
ff read about 1 to 2 mV higher than before for the same reason.
