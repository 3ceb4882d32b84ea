# Link-model parameters: the 64-code clock decks spent their time in logic that hardly loads the clock

**Seen** (comet/linkparams.py, schematic, `build/modelcost/run_full.py`; each ngspice run's CPU by
`wait4`; two runs at a time on a shared 8-core machine). One corner cost 543 CPU-s at tt and 542 at
ss. At tt: two 64-code clock decks 171 + 178, whole-lane anchor 55, balance 59, pulse 36, aperture
34, DAC operating points 11. Sign-off measures the parameters twice a corner at three corners:
54 CPU-minutes of the 150 CI has.

**Cause.** Three things, each measured on the tt decks:
- The clock decks carried the four deserialisers and the divider whole (about 700 transistors).
  Each of their clock pins drives only one inverter (blocks/deser4.spice: "the ck pin sees one 3x
  inverter"; clkdiv4: a 3x on ck0, a 2x on ck180). What lies past that inverter reaches the pin
  only through the inverter's gate-drain capacitance. Deck a (codes 0 to 31), with those five
  blocks cut to their pin inverters, took 46 CPU-s against 171.
- The time step does not shrink at the edges. ck0 rises through vdd/2 in 20 ps steps, the largest
  allowed (0.08, 0.42, 0.91, 1.36 V, 20 ps apart). Most steps are at that limit, so trtol has nothing
  to act on. With a 50 ps largest step, deck a took 184 CPU-s, not fewer: fewer steps, but more
  Newton iterations each. Its table also moved by up to 8 ps a code. Rejected.
- lane.aperture's `tran 1p 43n` gives no largest step, so ngspice takes tstep, 1 ps: 43 000 steps
  for one slicer. At 2 ps: the same -10 ps at tt and -2 ps at ss, for 12 to 19 CPU-s. At 5 ps the
  flip moved one offset, to -6 ps (tt). The balance deck at a 50 ps largest step decided 0 after 1
  on a rising ramp (trim 63). Rejected: it stays at 20 ps.

**Fix** (comet/linkparams.py).
- `clock_loads_lean`: the four sa_latch as in the lane. Each deser4 and the divider are cut to the
  inverter on their clock pin, with the blocks' own sizes, driving a capacitor for the gates behind
  it (20 fF on a deser4's ckb, 18 fF on the divider's c0b, 10 fF on c1b: about 1.8 fF a um of gate,
  plus drains; these pins now live in benches/lane_clocks.spice as `ckpin`). The latches' trp/trn sit at each DAC's measured mid-code common mode,
  not 0.722 vdd for both: dac_thr7 now sits at 0.65 vdd. At tt this moved the table by under 1.1 ps
  a code, 0.0 ps on average.
- One deck of all 64 codes instead of two 32-code decks, each with its own start-up. It is led in by
  codes 52 to 63 (`CLOCK_LEAD` = 12). With 2 lead-in codes, codes 0 to 8 read up to 1.8 ps off at ss
  and the lead-in 63 read 4.9 ps off its settled self. With 8 lead-in codes and a 3 ns start, they
  were still 1.5 and 3.9 ps off. With 12, the overlap check reads 0.58 ps (ss) and 0.10 ps (tt).
- The aperture deck runs lane.aperture with a 2 ps largest step (`APERTURE_TMAX`).
- Not changed: the anchor deck (lane.clock_table, 2 periods a code; 6 of its 55 CPU-s are the
  operating point), the pulse, the balance and DAC decks, and `hold_periods`.

**Checks.** New table against the old one, code by code, both anchored:
| corner | ck0 max diff | ck180 max diff | largest step old / new | smallest step old / new | overlap old / new |
|---|---|---|---|---|---|
| tt | 1.26 ps (code 32) | 1.18 ps (code 1) | 21.33 / 21.77 ps | 9.97 / 10.04 ps | 2.90 / 0.10 ps |
| ss | 3.11 ps (code 32) | 2.67 ps (code 32) | 22.61 / 22.13 ps | 8.40 / 8.36 ps | 7.15 / 0.58 ps |

- Lean load alone (a 2-code lead-in as before, ss, `c1_ss`): against the full logic at codes 0 to
  31 and 46 to 63, where both decks run alike, the table differs by a constant, -0.91 to -0.88 ps
  (ck0) and +0.76 to +0.79 ps (ck180). The load cut changes no code against another.
- The diffs over 0.5 ps at ss lie at codes 0 to 5 and 32 to 38, falling code by code. These are the
  first codes of the old decks a and b, each 8 ns after its operating point. The old table is the
  unsettled one there, as its 7.15 ps overlap check at ss shows.
- At tt, no code is off by more than 0.7 ps from the mean shift, except 32 (1.8 ps) and 1 (1.0 ps).
- Aperture, pulse, DAC transfers, gains and offsets came out unchanged (tt, CTLE 8/8).
- Running the old code again gave the same table to 0.00 ps.
- The anchor error (quadrant codes, whole lane against the table) is 9.2 ps at tt (8.1 before) and
  10.6 ps at ss (10.1). The whole lane holds each quadrant code for 2 periods, right after the sign
  flip's kick; the table holds it for 3.

**Cost after** (CPU-s, runs in build/modelcost/, CTLE 13/13). Old code (orig2_tt) against new
(fin_tt) at tt, same netlists, machine load about 4: dac 21.1 / 20.4, pulse 36.3 / 33.6, anchor
54.2 / 54.9, clock 169.3 + 180.0 / 59.5, aperture 26.8 / 12.0, balance 43.6 / 46.5. Totals: 531 / 227
CPU-s, 279 / 115 s wall. At ss (fin_ss): 235 CPU-s, 123 s wall, with clock64 at 65.1. A deck's CPU
moved with the machine's load: the tt clock deck took 59.5 to 82.4 CPU-s across these runs, and the
old aperture 26.8 to 33.5. The table, aperture, pulse, DAC transfers, gains and offsets of fin_tt
match orig2_tt as in the tt row above.
