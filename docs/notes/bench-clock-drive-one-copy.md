# Benches: one copy of clkbuf's output end, and the model's decks on the lane's clock nets

Two copies of clkbuf's output end had grown in the benches. The ctle, pad and thr decks and the
model's pulse deck took a copy of stage 3, its latch and the drivers (`ckdrive`). The offset and
slicer_cm decks each pasted their own copy from stage 2 on, whose edges come within a few ps of
clkbuf's, while the drivers alone were 9 to 16 ps fast. The model's aperture and balance decks
still clocked their slicers from an ideal 30 ps pulse straight on the pin with lumped capacitors on
the outputs, and the 64-code clock deck held its slicer inputs with ideal sources (design review W4,
X2).

## What changed

- **One drive.** benches/lane_clocks.spice holds `clkbuf_drive` (stage 2 on, clkbuf's device lines,
  checked by the bench-deck test), the deserialisers' and divider's clock pins, the deserialiser's
  data pin and the clock nets. Every deck that copies the lane's clocks takes it from there. An
  ideal edge pair at bp, bn stands for the limiter and stage 1, and bp falling makes ck0 rise, so the
  static decks (ctle, pad) now hold bp low for ck0 high.
- **Pins.** A clock pin is the block's first inverter driving a capacitor for the gates behind it
  (20 fF on a deserialiser, 18 and 10 fF on the divider), as in the pi bench and the model's clock
  deck, where it was checked against the whole blocks. The old shared pin, two inverters with
  nothing behind them, left out the shift register's 16 gates on ckb.
- **offset and slicer_cm.** Their local copies and pins are gone. They include the file and keep
  the same devices, so only the order of the clock parts among themselves moved. The clock parts
  still come after the blocks, which keep their mismatch draws.
- **thr.** The clock text is now part of each deck's body. Stage 2 adds about 35 ps at ss, so the
  ideal edges start at 0.09 ns instead of 0.12 ns and ck0 still rises near 0.27 and 1.27 ns.
- **aperture.** The data slicer sits on ck0 of the lane's clock nets, with the latches of the other
  three slicers as the clocks' loads on an input pair of their own. Each decision is taken against
  ck0's simulated vdd/2 crossing in its own cycle. The output carries rx_lane's 20 um wire and the
  deserialiser's data pin.
- **balance.** The four probes are the lane's four slicers, a data and an error slicer on each
  clock, read against their own clock's simulated crossings, with the same output loads. Its
  largest time step is 5 ps (below).
- **64-code clock deck.** The slicer inputs sit behind ctle2's 428 ohm, as in the pi bench, and the
  cut logic is the shared pins with the slicer outputs on their wire and data pin.
- **The test** reads a deck's `.include` of a file in benches/ and judges the parts in it. A missing
  one is a finding. Three cases cover the include, a pulse forced over its clock net and a missing
  file.

With two slicers a net and the lane's pins, clock_nets' ck0 rises in 64.8 / 75.7 / 53.1 ps and
falls in 42.3 / 54.8 / 32.1 ps at tt / ss / ff (20 to 80 %, scratch deck, schematic), and crosses
vdd/2 0.13 / 0.17 / 0.11 ns after the ideal mid-edge.

## Figures

Before is the tree at b9de420, after is this change, both schematic. The benches ran through
`signoff sim signoff/comet_rx.toml BENCH --corner ss` on a copy of each tree. The pad bench ran with
`--schematic`, as no frontend layout was built in these trees. CPU-s are user and system time of the
command from `/usr/bin/time` on a machine shared with other work, so only pairs run side by side
compare.

| bench (ss) | figure | before | after |
|---|---|---|---|
| ctle | boost_db (row ctle_boost) | 19.2029 dB | 19.2029 dB |
| slicer_cm | cm_shift_mv, data_leak_mv (rows cal_cm_tracking, cal_data_isolation) | 2.38669, 0.002375 mV | 2.38669, 0.002375 mV |
| pad | cpad_ff (row pad_capacitance) | 76.175 to 76.183 fF | 76.176 to 76.182 fF |
| pad | rl_min_db (row return_loss) | 21.8431 dB | 21.8431 dB |
| thr | span_mv (row thr_span) | 331.274 mV | 331.226 mV |
| thr | h0_mv (row h0_window, missed in both) | 200.64 mV | 201.045 mV |
| thr | headroom_codes (row thr_headroom) | 14.724 | 13.359 |
| thr | zero_mv, k_threshold | +0.220 mV, 1.1539 | -3.247 mV, 1.1537 |
| thr | offset_sigma_mv, offset_max_mv | 13.25, 30.58 mV | 14.94, 29.70 mV |
| offset, sample 1 | trims a, b; untrimmed a / b; residual a / b | 22, 38; 23.09 / 11.88; 1.63 / 1.03 mV | 22, 38; 21.91 / 12.01; 2.16 / 0.92 mV |
| offset, sample 2 | the same | 27, 28; 9.27 / 7.10; 0.26 / 1.17 mV | 27, 28; 9.38 / 6.90; 1.18 / 1.34 mV |

| bench (ss) | CPU-s before | CPU-s after |
|---|---|---|
| ctle | 7.6 | 6.5 |
| slicer_cm | 59.4 | 42.6 |
| pad | 16.3 | 9.4 |
| thr | 226.7 | 222.1 |
| offset, two samples | 617.4 | 600.9 |

The ctle and slicer_cm figures did not move. The ctle deck's clocks are static, so its slicers see
the same levels, and the slicer_cm deck has the same devices as before. The pad's capacitance moved by 0.001 fF with the pins' new form.
The offset trims are the same, so the blocks kept their draws. The untrimmed offsets moved by up to
1.2 mV and the residuals by up to 0.9 mV, as the clock parts' own draws came in another order. The
worst residual went from 1.63 to 2.16 mV, under offset_design's 6 mV. In the thr bench the stage 2
devices come before the slicers of the offset deck, so its 16 copies are another sample, and zero_mv
(code 64, read at ck180's first decision) moved by 3.5 mV with the extra stage.

## The model's decks

A scratch script called each changed function once through comet.lane.Setup, as comet.paramgen
does, at the register-default codes 12/12, front end on its schematic. The parameter sets were not
regenerated.

| function | figure | tt before / after | ss before / after |
|---|---|---|---|
| aperture | aperture_ps | -6.00 / -0.20 | 2.00 / 8.28 |
| balance | u at trim 32, 63 (mV) | 1.00, 70.68 / 0.90, 69.00 | -0.20, 72.94 / -0.71, 73.43 |
| balance | u at threshold 64, 127 (mV) | 1.40, 334.04 / 1.30, 322.26 | 0.20, 335.92 / -0.31, 324.51 |
| balance | threshold gain k, data / error | 0.800, 1.106 / 0.782, 1.067 | 0.886, 1.176 / 0.898, 1.138 |
| balance | offsets, data / error (mV) | -0.06, -0.65 / -0.14, -0.68 | -1.31, -1.76 / -1.83, -2.21 |
| clock_codes | largest, smallest step (ps) | 18.45, 9.97 / 18.45, 9.95 | 19.70, 6.27 / 19.70, 6.27 |

| function | CPU-s tt before / after | CPU-s ss before / after |
|---|---|---|
| aperture | 9.7 / 43.8 | 9.6 / 44.6 |
| balance | 32.0 / 84 | 28.6 / 81 |
| clock_codes | 135.3 / 139.2 | 136.9 / 121.0 |

The clock_codes runs took their expected edges from the committed sets, not from a whole-lane
anchor, so only the table's steps and its code-by-code move are compared. The table moved by 0.002 ps
at most at ss and by -0.19 to +0.36 ps at tt.

The aperture moved about 6 ps later at both corners, the lane's slower clock edge against the ideal 30 ps
one. Its first form carried the other three slicers whole, with their DACs, and cost 98 and 111
CPU-s for the same figures (-0.19 and 8.28 ps). The DACs load only the thresholds, so the three
load slicers are now bare latches.

## Seen while building it

- **The balance deck's time step.** At lane.TMAX (20 ps), the first run on the clock nets put the
  error slicer's balance at threshold 127 at 261.5 mV at tt and 305.2 mV at ss, against 334.0 and
  335.9 mV with the ideal clock. The ideal pulse's corners are breakpoints and force short steps
  through the decision, while the clock nets' edges have none, so ngspice crossed them in 20 ps
  steps. With 5 ps and 2.5 ps largest steps, the deck turns at the same ramp step (322.3 mV at tt).
  The output loads were ruled out first: with the ideal clock and the new loads, the deck read
  335.7 mV. The DAC's output at the latch's pins was the same in both decks (302.6 mV), and ramps
  run up and down turned at the same step. The deck now uses 5 ps, at about 2.6 times its CPU.
- **The end-code balance at threshold 127 fell 3.5 %.** With the lane's clock it sits 11.8 mV
  (tt) and 11.4 mV (ss) lower. Trim 63 moved by -1.7 and +0.5 mV, the mid codes by 0.5 mV at most,
  about a ramp step. The thr bench's span on the same clock nets is 331.2 mV at ss, 6.7 mV over the
  balance's 324.5 mV (1.4 % under it before). The gap between the two measurements of the span
  (pending row thr_span_methods) was largest at tt, where the thr bench was not run here.

## The two span measurements now agree

With both decks clocked from the lane's clock nets, the thr bench's span (CI run of bd70d37:
+-320.6 / +-331.2 / +-309.4 mV at tt / ss / ff) and the link model's balance deck (parameter sets of
b13403f: +-322.9 / +-326.7 / +-311.5 mV) differ by 0.7 / 1.4 / 0.7 %, against up to 8 % when the
balance deck had an ideal clock. The pending row on the two methods was taken off.
