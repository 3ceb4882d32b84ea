# Link-model clock table: one period a code misread the codes after each sign flip

**Seen** (comet/linkparams.py's 64-code clock deck, tt, schematic, first run, one period a code with
the code switched 0.3 ns before its ck0 edge): ck0 steps of 6.7 then 28.4 ps at codes 0 -> 1 -> 2, 12.0
then 26.6 at 16 -> 17 -> 18, 3.7 then 30.4 at 32 -> 33 -> 34, 14.3 then 27.1 at 48 -> 49 -> 50; the rest
ran 12 to 19 ps. The pi bench (64 codes, four periods each) reads 10.9 to 20.8 ps at tt.

**Cause.** A step into code 0, 16, 32 or 48 flips isgn or qsgn. The flip's kick on the interpolator's
outputs leaves through the clkbuf's input coupling (about 2 ns), so the edges of the next code or two,
0.3 to 1.3 ns after the flip, read 8 to 12 ps early. The table then held a 30 ps step that the
interpolator does not have, where the CDR's phase error peaks under a frequency offset (design review
F4). The CDR moves the code at most once a ck125 cycle (8 ns), by which time the kick has gone: the
settled table is the one the model needs.

**Fix.** The code whose step flips a sign is held three periods and the code after it two
(`hold_periods`), the rest one: 12 more periods a corner. Second run (tt): steps 9.7 to 22.2 ps for ck0,
8.1 to 22.0 for ck180, anchor error 6.5 ps against the whole lane's quadrant codes.
