# offset bench: offset_cal through d_cosim (design review F5)

The offset bench's trims now come from `rtl/offset_cal.sv`, run in the deck by ngspice's d_cosim
under Icarus (`simulation = "ivlng"`) inside `benches/offset_cal_cosim.sv`. Four things went wrong on
the way; each is held by the deck as it stands.

**1. d_cosim serves one analysis.** A scratch deck with two `tran`s (ngspice-45, Icarus 13): the
second printed "This VVP simulation has already run and can not be reused" and "mismatched
XSPICE/co-simulator output counts: 4/0", and its outputs stayed 0. The old deck ran one `tran` a
bisection step and a SAR step. Fix: the whole bench is one transient, paused with `stop when time >
T`, sources changed by `alter`, then `resume` (the co-simulation runs on across the pauses; scratch
deck checked that a counter in Icarus kept counting).

**2. A missing module hangs the run.** With no compiled file, Icarus printed "Unable to open input
file" and ngspice never ended (killed by a 60 s time-out in a scratch deck). Fix:
`benches/offset_cosim_build.sh` compiles the module from the tree under test in the run's folder
and only then writes a flag file, which the deck `source`s: a missing flag file ends ngspice with
"fatal error" and exit code 1, before the transient starts, so a module that cannot be built fails
the run. The flag file is an empty circuit of its own, dropped again by `remcirc`.

**3. The untrimmed offset came out wrong.** First version, `signoff sim ... offset --corner tt`,
sample 2 (run `build/cal/d2_tt`): 0.0122 mV for both slicers, the edge of the first bisection step
(the old deck: 3.92 / 12.63 mV for the same draw); a scratch copy run by hand read 25.0 / 100.0 mV.
Cause: in the operating point d_cosim's outputs are 0, so the trims sit at code 0; offset_cal's reset
takes effect at its first clock edge (4.8 ns), and dac_trim6 then settles with a time constant of
about 8 ns (scratch copy of the deck, tt, differential at its pins, code 0 to 32: -122 mV at 4.7 ns,
-37 at 12 ns, +2.0 at 30 ns, +4.4 at 60 ns). The first bisection decisions (at 4.7 ns, then at
12.7 ns in a second try) were taken with the DAC far off and sent the search into the wrong half.
Fix: the bisection starts at 60 ns, and the deck checks that the trims read 32 at the start and end
of it.

**4. The DAC's settling against settle_words.** The same 8 ns time constant means an MSB step of the
search (16 codes, about 67 mV at the pins) needs about 4 time constants to come within 2 mV. With
2 words skipped a step (16 ns), the first counted decisions of a step see several mV of unsettled
DAC. The bench skips 4 words (SETTLE in the wrapper): the register's default 6 less the deser4 and
gearbox latency that the bench does not have, so the DAC gets about the time it gets in the lane.
In the lane, `settle_words` = 6 leaves the DAC about 4 words (32 ns) after that latency: enough,
with little to spare; a slower DAC corner needs a larger register value.

**Cost.** XSPICE devices lower trtol from 7 to 1 for the whole circuit ("Reducing trtol to 1 for
xspice 'A' devices"); `set xtrtol=7` keeps the step control of a deck without them. With the maximum
step at 5 ps and trtol 1 the first version took 349 CPU-s a run; at 20 ps and trtol 7, 135 CPU-s
(the first version of the deck, with the fault of item 3, whose calibration and residual phases
were sound, run by hand on a copy of the tt sample 2 deck; without the tool's start-up file, ngspice
draws another mismatch: codes 31 / 42 both, residual 3.48 / 4.43 mV at 5 ps against 3.85 / 4.87 mV
at 20 ps). The bench keeps 20 ps. The deck as committed against the old deck (control-block search,
5 ps, an operating point a step), `signoff sim ... offset --corner tt`, samples 1 and 2 (runs
`build/cal/d3_tt` and `build/cal/base_tt`): the same codes (25 / 36 and 30 / 26); untrimmed 21.67 /
13.59 and 4.14 / 12.71 mV against 21.33 / 12.98 and 3.92 / 12.63; residual 0.82 / 0.31 and 2.36 /
6.92 mV against 0.38 / 0.18 and 2.33 / 6.31. Each reads up to 0.6 mV higher than the old deck, at the same codes.
182 CPU-s a run at tt (old deck: 133).

**Result.** `signoff sim signoff/comet_rx.toml offset -j 2` (tt, ss, ff, 5 samples each, schematic,
run `build/cal/final`): residual 0.31 to 11.51 mV, worst at ff sample 4, slicer a (code 21,
untrimmed 21.4 mV); worst 11.12 mV at tt (sample 4, slicer a, code 22) and 9.39 mV at ss (sample 4,
slicer a). Untrimmed 3.6 to 45.0 mV. The codes at tt are the old deck's in all ten slicers; the
residuals differ from the old deck's at the same codes by -0.3 to +1.2 mV (higher in 9 of 10) (tt sample 4, slicer a:
11.12 against 9.95 mV), so the row's margin is now under 0.5 mV at ff. 54 CPU-minutes for the 15
runs (217 CPU-s a run on average; 182 at tt in run `build/cal/d3_tt`). The difference is the
step: the tt sample 4 deck of `build/cal/final`, by hand
with the tool's start-up file and a 5 ps maximum step (`build/cal/s4_5pe`), read the same codes
22 / 37 and residuals 9.97 / 6.48 mV (old deck 9.95 / 6.43), at 507 CPU-s. So at 20 ps the bench
reads high by up to about 1.2 mV: on the safe side here, but not a proof of that in general.

**Second cut, for CI (cost): tried, not adopted.** The deck and wrapper of this attempt are parked in
`build/offfast/new/`; it was not adopted, and the bench's later form is in the note on the offset bench's cost. The zero-code search (448 of 1005 ns) judged nothing here, and the
first 60 ns waited for the DACs. Now: both bisections take 12 steps (400 mV / 2^12: within 0.05 mV of
the threshold found), still 3 ns and the third decision a step (with the first decision, 1 ns a step,
tt sample 4 slicer a read 0.6 mV lower: the latch remembers). The wrapper counts ck125 edges from
offset_cal's start and raises `trimmed` at the edge of the 6th trim step (offset_cal's documented
timing, no search of its own); the deck checks it and cal = 1 at go + 400 ns, turns the data off,
releases the slicers' cal itself and bisects from go + 464 ns (go at 96 ns) while offset_cal runs on with its trims,
whose 12 bits are checked not to move until the last decision. The wait after the last code change
is 64 ns: at 32 ns, tt sample 3 slicer b (code 16) read 5.62 mV against 6.30 at 64 and 232 ns (and
6.01 at 132 ns: the readings scatter by about 0.3 mV with the time-point history). The step stays
20 ps, but the residual bisection runs at trtol 1 (`set xtrtol=1`: ngspice applies it again at each
resume); trtol 7 elsewhere. Rejected: no step limit during the search (`set nostepsizelimit`, read at
each resume) cost 88 CPU-s but moved tt sample 2 slicer b from code 26 to 25; a 40 ps step kept tt
sample 4's codes but read slicer a 0.6 mV high. A first version also started the untrimmed bisection at 6 ns, with offset_cal's reset code preset
on the DACs' bits in the operating point (kpre, kept: harmless); run `build/offfast/after`, all
corners, 107 CPU-s a run: at tt and ss the same codes and untrimmed within 0.07 mV of the deck
before, but at ff the untrimmed read up to 3 mV off, two trims moved one code (ff 1 slicer a 25 to
24, ff 3 slicer b 15 to 14) and the row failed (13.92 mV at ff 3, 13.82 at ff 4): something at ff
and -40 C settles for tens of ns from the operating point. Cause not found; fix: the bisection
starts at 60 ns again. That version against the deck before (runs `build/cal/final`, same
deck, reproduced today for tt samples 1, 2 and 4), tt, run `build/offfast/after`: the same codes in all ten slicers; untrimmed within 0.07 mV; residual
0.05 / 0.24, 2.29 / 6.30, 1.90 / 6.30, 9.62 / 6.30, 2.59 / 2.20 mV against 0.82 / 0.31, 2.36 / 6.92,
3.04 / 7.43, 11.12 / 7.04, 2.31 / 2.43 (samples 1 to 5). Sample 4 against the 5 ps deck
(`build/cal/s4_5pe`, 9.97 / 6.48): 0.35 and 0.18 mV lower; the 20 / 10 / 5 ps trend of that deck
(11.12 / 10.51 / 9.97) points to about 9.5 at no step, so the 5 ps figure is itself not converged.
At ss (same run, 6 ns start): the same codes in all ten slicers, residual 0.3 to 1.2 mV lower.
At ff with the 60 ns start (run `build/offfast/after60_ff`): ff 1 slicer a still code 24 (was 25,
residual 3.37 against 2.14 mV), ff 2 slicer b read 9.13 against 8.39 mV, ff 3 slicer b 10.40
against 8.39 and ff 4 slicer a 13.72 against 11.51 mV (row missed), each at the same code: at ff
the trim search's last step and the residual move with the time-point history by more than the
0.3 mV allowed, so the codes of the deck before are not a proof either. Cost: 219 CPU-s a run for the
deck before (tt sample 4 by hand today, `build/offfast/x/old20_s4`), 88 for the attempt on the same
sample, 107 on average over all 15 runs; the ff question is open before it can replace the bench: a 5 ps run of ff sample 4 would say
whether trtol 1 or the deck before reads that slicer right (11.51 mV at 20 ps is the row's worst).

**Open.** The step against the cost, tt sample 4 deck of `build/cal/final`, slicer a: 20 ps
11.12 mV (217 CPU-s a run on average there), 10 ps 10.51 mV (284 CPU-s, `build/cal/s4_10pe`), 5 ps 9.97 mV
(507 CPU-s). Taken up in the second cut above; the bench no longer runs offset_cal to done, so its
done and the zero-code phase are not checked here.

**Later.** trtol 7 turned out to set the slicer's decisions near its threshold at ff, in the
bisections and in the trim search, and the bench went back to trtol 1 (note on the offset bench's time
grid). The 20 ps step is kept.
