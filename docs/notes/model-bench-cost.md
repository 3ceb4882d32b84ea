# Link-model parameters: three decks that cost far more than their figures

**Seen** (comet/linkparams.py, tt, schematic, first tries of each deck):
- The DAC-transfer deck with one instance a code (64 dac_trim6 and 128 dac_thr7, code bits tied to the
  rails, one operating point) took 302 s of one core; nearly all of it went into expanding the kit's
  res_high_po subcircuits of 192 ladders, not into the solution.
- The 64-code clock deck (pi, clkbuf and rx_lane's clock loads, slicer inputs held at 0 V
  differential, two periods a code) had run over 4 CPU-minutes on its first 34 codes when it was
  stopped; an 8-code slice took 94 CPU-s for 19 ns.
- The balance deck as first written (ten slicers, 400-cycle ramps) was estimated, from the aperture
  deck's 34 CPU-s for one slicer over 43 ns, at well over the 8 CPU-minute budget for a corner.

**Cause.** The DAC deck: the cost grows with the instance count, not with the operating points. The
clock deck: with 0 V between the slicer inputs every decision was metastable, and the simulator took
tiny steps through each regeneration; and two periods a code over 64 codes is 128 ns of a deck of
several hundred transistors. The balance deck: the cost grows with slicers times cycles.

**Fix.**
- One dac_trim6 and one dac_thr7 whose code sources are set by `alter` in the control block, with an
  operating point for each code (192 in one run): 11 CPU-s.
- Clock deck: slicer inputs 100 mV apart (the latches' clock pins load the clock alike), the DACs out
  of it (they load trp/trn, not the clock), one period a code (three for a code whose step flips a
  sign, two for the next: see model-clock-sign-flip.md), two decks of 32 codes side by side.
- Balance: four slicers (trim 32 and 63, threshold 64 and 127) on 100-cycle ramps whose span is
  sized from the DAC's output and the threshold pair's known gain range: 0.4 mV steps at the mid
  codes.
With these, `python3 -m comet.paramgen --corner tt` took 547 and 584 s of ngspice CPU in two runs
(286 and 318 s wall, two runs at a time, on a machine shared with other benches at a load of about
7 on 8 cores): a little over the 8 CPU-minutes aimed at. The two 64-code clock decks are about 60 %
of it, the whole-lane anchor deck about 10 % and the aperture deck 6 %; the lane bench measures the
same anchor codes (clock_coarse) and aperture, so a bench that runs both can share them. Each set
records its own cost (`cpu_s`, `wall_s` in comet/params/<corner>.json).

**Later** (see model-clock-deck-lean-load.md). The two 64-code decks became one deck in which the
deserialisers and the divider are cut to their clock-pin inverters, and the aperture deck got a
2 ps largest step. One corner then took 227 CPU-s at tt, against 531 for the old code run under the
same load.
