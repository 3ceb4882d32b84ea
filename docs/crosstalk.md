# Crosstalk: two lanes sharing the rail clamp and the on-die supply

The specification's later work, "a second lane sharing the rail clamp, to measure crosstalk", run by
`python3 -m comet.crosstalk --corner tt` (and `--corner ss`; make target `crosstalk`, outside CI). It
judges no row of the sign-off.

## What was run

Per corner, in one process (build/crosstalk/CORNER/, not committed):

1. Training, as the lane bench does it: `comet.lane.train` (the link model's parameters measured on
   the single-lane decks, then the logic under Icarus and cocotb to READY at 0 ppm and at +-200 ppm).
   Its READY codes are used for both lanes.
2. Two two-lane transients side by side, one ngspice thread each, identical but for the aggressor's
   Tx: `xtalk_active.sp` (aggressor sends PRBS7) and `xtalk_idle.sp` (aggressor's Tx at 0 V
   differential throughout). Length and step as the lane bench: 8 run-in bits, the 32-bit pattern,
   224 PRBS7 bits and 32 tail bits after 2 ns of idle (150 ns), `tran 5p 150n 0 20p`.
3. The victim through the lane bench's own analysis (`comet.lane.analyse_lane`: bit order, eye at the
   data-slicer input at the decision instants used, over the PRBS bits) and the RTL gearbox and PRBS7
   checker (`rtlcheck.check_lane_words`) on its captured words.

## The deck

```
Vvdd (corner's vdd) -- 0.1 ohm -- 1 nH -- vdd_die --+-- victim Xlane (rx_lane_norail): pads padp/padn
                                                    |     <- stripline <- board <- bench Tx (victim stream)
                                        rail clamp  |
                                        (in Xagg's  +-- aggressor Xagg (rx_lane): pads apadp/apadn
                                        front end)  |     <- stripline <- board <- bench Tx (PRBS7 or idle)
0 (ideal ground) -- 0.1 ohm -- 1 nH -- vss_die -----+
```

- **Package.** One vdd pin and one vss pin for both lanes, each 1 nH (a 1 mm bond wire and the
  package trace) in series with 0.1 ohm (wire, trace and pin). Sharing one pin pair is the worst case
  of a two-lane macro. The ideal supply is the corner's vdd; the board, the Tx and the clock sources
  return to the ideal ground.
- **On-die decoupling.** None is added. vdd_die to vss_die carries only what the blocks hold: the
  rail clamp's devices and wiring (in the aggressor's front end) and the other blocks' devices and
  wiring in both lanes.
- **Shared.** The rail clamp and the die's rails (both lanes' vdd and vss meet on vdd_die and
  vss_die), the four ideal quadrature clock sources of the lane bench, and the code inputs.
  The codes (CTLE, interpolator, trims, thresholds, cal) and rstb are held at vdd_die or vss_die, as
  the logic that holds them would sit on the same rails.
- **Per lane.** Its own bench Tx, board (coupling caps, bond pads) and stripline copy; its own pads,
  pad clamps, termination and rx_lane; its own three 50 uA references, drawn from vdd_die.
- **Views.** Victim: the front end's extracted netlist (build/extracted/frontend.spice, `make
  extract`) less the rail clamp, as `frontend_norail`: the 362 devices on the clamp's inner nets
  (all of its fingers: 320 of the clamp PMOS, 6, 1, 1, 16 and 16 of its inverters, its trigger
  resistor and MIM capacitor; the count is checked against the schematic), the 13 wiring
  capacitances to those nets, and the 2.3 pF vdd-vss wiring capacitance, which is mostly the
  clamp's interleaved source and drain buses (dropping it from the second copy errs towards more
  droop). Its pad clamps, termination and pad wiring stay as extracted, so its input is the lane
  bench's. Aggressor: the whole extracted front end, rail clamp included. ctle1 to clkdiv4:
  schematic in both lanes.
- **Streams.** Victim: the lane bench's (run-in, pattern, PRBS7 from state 0x5A). Aggressor: PRBS7
  from state 0x4B from its first bit (no run-in, no pattern), at the bench Tx's full swing (1.0 Vppd
  into 50 ohm), bit-aligned with the victim's Tx because both lanes sample on the same interpolator
  code, as a lane locked to its own data would. Through the victim's PRBS section the aggressor's bit
  is the victim's sequence 63 bits away (half the PRBS7 period; printed as aggressor_lag_bits): the
  two are not a copy in step. Their correlation over those 224 bits is -0.018.

## Figures

Runs of 2026-12-20, 12:55 to 14:08 UTC, tt and ss side by side (four ngspice runs, one thread
each, on a machine shared with other work at load 7 to 14): `python3 -m comet.crosstalk --corner tt`
and `--corner ss`, files as in this tree but for the logic: the training ran on the RTL of revision
748fedc, before the logic was restructured for the flow's timing (one more cycle of CDR loop
latency since; the single lane's READY codes at tt were the same, 9 with trims 31/31, in the
lane bench of that later RTL); front end from build/extracted/frontend.spice. Views:
victim front end extracted less the rail clamp, aggressor front end extracted with it, ctle1 to
clkdiv4 schematic. Decks: build/crosstalk/CORNER/xtalk_active.sp and xtalk_idle.sp.

| figure | tt (1.80 V, 27 C) | ss (1.71 V, 125 C) |
|---|---|---|
| codes at READY (comet.lane.train): CTLE; interpolator; trims; thresholds | 12/12; 9; 31/31; 32/32 | 12/12; 9; 31/31; 26/26 |
| victim eye at the data-slicer input, aggressor idle | 264.6 mV | 304.1 mV |
| victim eye at the data-slicer input, aggressor on | 264.4 mV | 304.4 mV |
| victim eye loss (idle minus on) | 0.26 mV | -0.28 mV |
| victim PRBS7 errors / bits checked (RTL checker), idle and on | 0 / 192, 0 / 192 | 0 / 192, 0 / 192 |
| victim bit order found; errors against the Tx bits (216 bits; the count re-read from the runs' output files), idle and on | yes, 0; yes, 0 | yes, 0; yes, 0 |
| aggressor's own eye at its data-slicer input (on) | 264.9 mV | 304.5 mV |
| supply at the clamp, mean over the PRBS bits (vdd_die - vss_die) | 1.797 V | 1.707 V |
| supply droop, worst dip below the mean, idle / on | 44.2 / 47.1 mV | 30.8 / 31.8 mV |
| supply peak to peak, idle / on | 89.5 / 95.6 mV | 58.7 / 61.1 mV |
| supply's largest line, 2 GHz (amplitude), idle / on | 39.5 / 41.1 mV | 25.0 / 25.3 mV |
| ngspice's analysis timer (follows the wall clock here), on / idle | 3796 / 3670 s | 3759 / 3733 s |
| CPU of the two runs together (OS) | 6923 s | 6972 s |

The droop and peak to peak are taken over the span in which the victim's 224 PRBS bits sit at its
slicers. The 2 GHz line (the amplitude of one Fourier line, over 112 ns) is the two slicer clock
phases' edges at 1 GHz each; ck0 and ck180 run in both lanes whatever the data, so most of the ripple
is there with the aggressor idle. The aggressor's data add about 3 mV of droop and 2 to 6 mV of peak
to peak.

**Reading.** With one shared pin pair of 1 nH and no added decoupling, the victim's eye moves by
less than 0.3 mV, about 0.1 % of it, when the aggressor starts sending: 0.26 mV smaller at tt,
0.28 mV larger at ss. That is at the edge of what the deck resolves: in the lane bench's note on the
whole-lane transient's cost at ff, merely re-gridding the same deck moved the slicer-input voltage at
the decision instants by up to about 1.5 mV at ff, while at tt a change of the equations moved it by
0.03 mV; so the tt figure may be a real, small loss, the ss one is not a gain to rely on. No errors
in either run at either corner. For comparison, the lane bench (one lane, ideal supply; CI run of
2026-12-20) gives 265.7 mV at tt (codes 9; 31/31; 31/31) and 303.1 mV at ss (codes 8; 31/31;
25/25): the second lane and the package together move the victim's eye by about 1 mV, with codes
one step apart.

A short deck (`--smoke 3`, tt, register-default CTLE codes, interpolator code 0, 3 ns) was run first:
it built, the operating point converged, and vdd_die - vss_die stood at 1.796 V at the operating
point (the package's 0.2 ohm under both lanes' supply current: about 20 mA there, 15 mA over the
PRBS bits at tt).

**Training.** The READY codes came from this run's own `comet.lane.train`. On the same params.json,
comet.training.run alone, three times (two with PYTHONPATH set, one without), gave interpolator
code 10 and thresholds 31/31 at tt (682 ck125 cycles to READY) against 9 and 32/32 (695 cycles) in
the run above; at ss an earlier training gave 8 and 26/26 (746 cycles) against 9 and 26/26 (759).
The CI run of the same day has 9 and 31/31 at tt, 8 and 25/25 at ss. The seed is fixed (11), so
the logic bench depends on something besides its inputs; the cause was not looked for here. Both
lanes use the same codes in each run, as asked.

## Not run

- ff, and the crossed corners; the two lanes at a fractional-UI offset between their data (they
  share one code here); mismatch.
- A single lane behind the same package: the lane bench's supply is ideal, so the package's own
  effect on one lane is not separated from the second lane's idle clock load. The "aggressor idle"
  run carries both.
- Two separate rail clamps, or added decoupling capacitance.
