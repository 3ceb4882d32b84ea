# offset bench: the slicer's decisions at ff were set by the time grid

**Seen.** At ff the committed deck read the same trim codes up to 4.5 mV apart when its residual
bisection ran 104 ns later (note on offset_cal's input register), and a faster variant read 13.7
against 11.5 mV for ff sample 4 (offset bench note). In the sign-off run of that deck at ff
(`signoff sim ... offset --corner ff --samples 5`, run `build/h3/base_ff`) three slicers in two
samples read exactly 8.386 mV (sample 2 b, sample 3 a and b). Slicers a and b of sample 3 made the
same 14 bisection decisions, although their untrimmed offsets are 12.4 and 44.3 mV.

We then held ff sample 3's trims at its codes (25, 15) from sources, with the same devices and
mismatch draw and nothing else changing, and repeated the residual bisection every 82 ns from 60 to
634 ns (scratch deck made from the sign-off's generated one, schematic):

| trtol, largest step | slicer a | slicer b | CPU for 700 ns |
|---|---|---|---|
| 7, 20 ps (the committed deck) | 5.36 to 9.73 mV | 7.21 to 15.10 mV | 96 s |
| 1, 20 ps | 7.78 to 8.44 mV | 10.12 to 10.59 mV | 139 s |

The same held for ff sample 4 at codes 21 and 36. Three bisections from 60 to 184 ns at trtol 1 and
5 ps read 13.88 to 13.90 mV (a) and 3.60 to 3.63 mV (b), against 13.44 and 3.31 mV from one
bisection at trtol 1 and 20 ps.

**Cause.** The deck set `xtrtol=7` to undo the XSPICE devices' trtol of 1, for cost. At trtol 7 the
time step grows through the latch's regeneration, and within several mV of its threshold the slicer's
decision follows the time grid, which both slicers share. So the bisection ended wherever the grid
led it. That is not a drift, and the input register played no part in it. The trim search suffers
in the same way, because its majorities are taken near the slicer's threshold. With the bisections
at trtol 1 and the search at trtol 7 (run `build/h3/new_ff`), five of the ten ff trims came out one
code lower than with the search at trtol 1 as well (run `build/h3/c1_ff`): sample 2 b 25 against 26,
sample 3 25 / 15 against 26 / 16, sample 4 21 / 36 against 22 / 37.

**Fix.** The bench keeps trtol 1 for the whole transient. Its cost is covered by the shorter transient
(note on the offset bench's cost). What is left at 20 ps is a scatter of about 0.3 mV from one
bisection to the next and a reading up to about 0.4 mV under the 5 ps one. For the row's worst
slicer (ff sample 4 a, code 22 with this bench) two bisections at 5 ps read 10.44 and 10.46 mV,
against 10.17 mV in the sign-off run (run `build/h3/c1_ff`).
