# Benches: ctle, pad, thr and the lane deck loaded as the lane is

The ctle, pad and thr decks lumped the four slicers as 4 x 10 fF a side, drove ctle1 straight from
a source and clocked the thr slicers from an ideal pulse. The lane deck left ck250 and the 16 word
nets bare, so R1's capture margin was read on an unloaded clock (design review W4, W7).

## What changed

- **Slicers.** Wherever a deck loads ctle2 (ctle, pad, the thr chain and the pulse deck of
  comet/lane.py), its outputs carry the lane's 100 um wire and the four slicers as the slicer_data
  and slicer_err levels: sa_latch with its DAC. The DACs sit at their mid codes.
- **Clocks.** Every slicer clock comes from a copy of clkbuf's third stage, its latch and its two
  drivers (benches/lane_clocks.spice), driven by ideal edges, so each corner gives its own edges and
  output resistance. Each clock net has the lane's 150 um of wire, the clock-pin inverters of two
  deserialisers and of the divider, and two slicers. The AC decks hold ck0 high and ck180 low, as
  the lane is at any instant.
- **Deciding latches in the AC decks.** Left alone, the operating point put the two latches on the
  high clock at their balance point (rn = rp = 0.80 V at tt), where the pair's drains sit mid-rail
  and the small-signal gain is the latch's. A `.nodeset` now starts them from a decision.
- **Data.** Every ctle1 input sits behind the termination's 50 ohm legs at the pad common mode
  (ctle, thr, ctle_offset), and the pad bench's sources behind the channel's 50 ohm. The pad
  bench takes each admittance as the current into a pin over the voltage at that pin, so the
  source resistance does not enter its figures.
- **thr's copies.** The error slicers under test sit two to a clock net: in the span deck codes 0
  and 127 on ck0 and code 64 on ck180, with a fourth slicer as ck180's second load; in the offset
  deck eight on ck0 and eight on ck180. All are read at 1.7 ns, which is the ck0 slicers' second
  decision and the ck180 slicers' first, after 0.5 ns of reset. The drive copy delays the clock by
  about 0.13 ns at ss, so its ideal edges start 80 ps earlier than the old ideal clock's and ck0
  still rises near 0.27 and 1.27 ns. With the 0.2 ns start of a first try, ck0 rose at 1.345 ns,
  which left the last bisection steps (tens of microvolts) 355 ps to decide before the read-out.
  The balances of the two tries differ by 0.05 mV at most (span 333.18 against 333.13 mV). The
  copies' outputs carry the lane's 20 um wire in place of 5 fF.
- **W7.** rx_lane carries a wire on ck250 and on the 16 word nets, and the logic's input pins. The
  flow at its clock-tree step (4_cts of flow/config.mk, run here to that step) puts two
  sky130_fd_sc_hd__edfxtp_1 D pins on each word net, with no port buffer, and the root buffer of
  the ck250 tree, a sky130_fd_sc_hd__clkbuf_16, on ck250. Its placement estimate of the wire inside
  the logic is 1.0 to 6.0 fF a word net and 12.7 fF for ck250. Each pin is the kit cell's own
  devices on it: by their charge at tt 1.33 fF on D and 6.84 fF on A, against Liberty's 1.80 and
  7.40 fF, since the kit's netlist carries none of the cells' wiring. The wires are 100 um to the logic's edge, an estimate, plus the flow's worst
  route inside: 135 um a word net and 170 um for ck250.

## Figures at ss, before and after

`signoff sim` at ss, front end extracted, the other blocks schematic, this tree before and after
the change.

| bench | figure | before | after |
|---|---|---|---|
| ctle | boost_db (row ctle_boost) | 19.184 dB | 19.088 dB |
| ctle | peak_db, f_peak_ghz | 4.14 dB, 1.93 GHz | 3.98 dB, 1.96 GHz |
| ctle | f_3db_ghz | 4.95 GHz | 5.65 GHz |
| pad | cpad_ff (row pad_capacitance) | 106.91 / 105.93 fF | 106.99 / 105.85 fF |
| pad | rl_min_db (row return_loss) | 21.63 dB | 21.63 dB |
| pad | c_ctle1_ff | 13.98 fF | 13.98 fF |
| ctle_offset | offset_3sigma_mv (row ctle_offset), 2 seeds | 11.26 to 12.17 mV | 11.26 to 12.17 mV |
| thr | span_mv (row thr_span) | 323.95 mV | 333.13 mV |
| thr | h0_mv (row h0_window) | 224.98 mV | 206.65 mV |
| thr | headroom_codes (row thr_headroom) | 8.30 | 13.16 |
| thr | offset_sigma_mv, offset_max_mv | 14.04, 24.21 mV | 14.18, 28.16 mV |
| thr | zero_mv | -2.03 mV | -0.42 mV |
| thr | k_threshold | 1.128 | 1.160 |
| lane | load_capture setup / hold | 844.3 / 2620.6 ps | 788.9 / 2690.3 ps |
| lane | slicer_shift setup / hold | 189.4 / 667.9 ps | 201.5 / 668.7 ps |
| lane | shift_load setup / hold | 278.9 / 695.0 ps | 278.4 / 694.9 ps |
| lane | ld_enable setup / hold | 192.8 / 791.0 ps | 190.5 / 790.1 ps |
| lane | eye_height (row), eye_agreement (row) | 299.9 mV, 1.8 % | 301.8 mV, 6.3 % |
| lane | energy_per_bit (row), r2_vote_codes (row) | 6.34 pJ, 2.20 | 6.39 pJ, 2.11 |
| model | ber_decades (row model_ber) | 124.32 | 66.00 |
| model | dlev_headroom_codes (row dlev_headroom) | 22 | 23 |
| model | cdr_settled_minus_best_ps (row cdr_centre) | +28.67 ps | +27.08 ps |
| model | clock_max_step_ps, clock_min_step_ps (clock table rows) | 20.28, 7.93 ps | 20.28, 7.93 ps |
| model | h0_mv, settled code, eye at the CDR's phase | 217.2 mV, 63, 269.5 mV | 206.4 mV, 62, 262.1 mV |

The model bench's before run is the tree before the change, run from a copy of it. The lane bench
before took the committed parameter set (its digest was current); after, rx_lane and comet/lane.py
have changed, so it measured the parameters again. Its settled code went from 63 to 62. PRBS7 gave
0 errors in 192 bits in both runs.

After the change at tt and ff: boost_db 18.91 / 17.78 dB, cpad_ff 101.16 / 95.11 fF, rl_min_db
29.82 / 20.29 dB, offset_3sigma_mv 11.36 to 12.27 / 11.04 to 11.94 mV; thr's span_mv 322.53 /
311.50 mV, h0_mv 163.82 / 131.28 mV and headroom_codes 21.14 / 26.66, every row met. The thr
figures at tt and ff before the change were not run here; docs/notes/thr-bench-cost.md has 309.11 /
305.05 mV, 181.63 / 131.37 mV and 15.30 / 24.94 codes from its runs.

## The figures that moved

- **h0 at ss fell 18 mV, but the pulse only 5 mV.** The pulse deck's peak is 219.9 mV with the
  lane's clock edges against 224.9 mV with ideal 30 ps edges (the same deck otherwise), and the
  idle ripple of the slicers' kickback went from 0.34 to 0.78 mV peak to peak. The best-eye
  search then moved 74 ps along the eye's flat top (W1): h0 is read at 9890 ps where it read at
  9964 ps, and the eye estimate fell only from 287.3 to 281.6 mV. The 5 mV of the peak were not
  split further between the kickback and the slicers' input load. h0_window stays missed at ss.
- **Span +9 mV.** The span deck's balance is not converged in its time grid
  (docs/notes/thr-bench-time-grid.md: 326 to 334 mV between 5 and 1.25 ps steps). The new deck run
  to 2.25 ns instead of 1.75 ns (first try), with the same sources and read-out times, reads
  322.97 mV at codes 0 and 127 against 333.23 mV: the step control alone moves it as far as the
  change did, so the move is not put down to the loads.
- **zero_mv.** Code 64 now decides on ck180. Read at its second decision (the deck run to 2.25 ns)
  it balances at +0.17 mV against -0.42 mV at its first, so the first decision stands in for the
  second to about 0.6 mV.
- **Offsets.** The offset deck draws its mismatch with the same seed, but the new clock drives and
  the chain's slicers come first, so the 16 copies are another sample: the sigma moved by 1 %, the
  largest offset by 4 mV.
- **Capture margin.** ck250 and the word nets now carry about 38 and 28 fF (wire and pins).
  load_capture setup fell 55 ps and hold rose 70 ps, both far from R1's 150 ps.
- **ber_decades at ss fell from 124 to 66 decades.** The settled code moved from 63 to 62 with the
  new pulse, the eye at the loop's phase fell from 269.5 to 262.1 mV and the dither grew from 3 to
  4 codes. At these margins the figure lies far out in the tail (design review X1), and it stays
  well over the specification's 12. The clock table did not move: the 64-code decks of the model
  have their own clock loads and no ck250 load, and the whole-lane anchor deck, which has, read
  the same anchor error to the last digit.
- **Eye agreement.** The model's eye at the lane's phases fell from 294.5 to 282.8 mV with the new
  pulse while the lane's rose from 299.9 to 301.8 mV, so the agreement went from 1.8 to 6.3 %,
  inside the row's 20 %.

## Cost

CPU-s (user + system) of `signoff sim` at ss, one bench at a time, while other runs loaded about
seven of the eight cores. Under this load the benches took 1.5 to 2.6 times the figures in the
sign-off configuration, so each before and after pair is compared, not the absolute values.

| bench | before | after |
|---|---|---|
| ctle | 3.2 | 6.8 and 10.8 (two runs) |
| pad | 34.8 | 71.8 |
| ctle_offset (two samples) | 103.5 | 79.7 |
| thr | 241.4 | 280.8, and 322.3 for the first try; 358.6 at tt, 384.6 at ff |
| lane | 627.4 (committed parameters) | 728.1 (parameters measured, 220 of it) |
| model | 243.1 | 248.1 |

The pad deck's cost doubles: its three chains now carry twelve slicers with their DACs and three
clock nets. The thr bench rises by a sixth to a third, the chain's four slicers and the five clock
nets in each deck, which puts it over its share of 6 CPU-minutes.
