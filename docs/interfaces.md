# comet-rx block interfaces

The electrical contract between the blocks of the lane. Port lists and budgets are the architecture's;
this page fixes the levels, polarities and internal names that one block relies on in another.

## Common

- Supplies `vdd` (1.71 / 1.80 / 1.89 V at ss / tt / ff) and `vss` (0 V, the substrate). NMOS bodies on
  `vss`, PMOS bodies on `vdd`. One ground: no second substrate tap net.
- Devices: `sky130_fd_pr__nfet_01v8_lvt` (W >= 0.42 um), `sky130_fd_pr__nfet_01v8`,
  `sky130_fd_pr__pfet_01v8`, `sky130_fd_pr__res_high_po` (r0 r1 b, w l in um), and
  `sky130_fd_pr__cap_mim_m3_1` (c0 c1, w l in um), instantiated as `X` subcircuits, sizes in um.
- Codes are static CMOS levels (0 or vdd), MSB first in the port list.
- `ibias`: the bench pushes 50 uA from vdd into the pin; the block sinks it in a diode-connected NMOS
  and mirrors it.
- Benches include the corner's model header (the same one that `signoff` writes as `$SIGNO27.7ER`);
  every deck sets `set num_threads=1`.

## Levels between blocks

| node | level |
|---|---|
| pad common mode (rx_term centre tap, `vcm`) | about 2/3 of vdd (1.2 V at tt) from a res_high_po divider, <= 50 uA |
| ctle1 out, common mode | 1.3 to 1.6 V at every corner (feeds the lvt pair of ctle2) |
| ctle2 out (slicer inputs), common mode | 1.1 to 1.45 V at every corner; differential swing up to +-400 mV |
| I/Q clocks from the bench | sines, 0.6 Vppd differential around 1.3 V, 1 GHz; Q lags I by 90 degrees |
| pi out | differential sine, >= 150 mV peak a side at every code; common mode free (clkbuf is AC-coupled) |
| ck0 / ck180 | rail to rail; ck0 rises where v(outp) - v(outn) of the pi crosses upwards; ck180 is its complement |
| dac outputs (trp/trn) | differential voltage around the common mode that the sa_latch threshold pair needs; dac_thr7 and dac_trim6: 0.65*vdd (1.17 / 1.11 / 1.23 V at tt / ss / ff, just under ctle2's output common mode, so that k holds over corners: design review F1, T2), +-0.217*vdd*127/128 (dac_thr7) and +-0.050*vdd*63/64 (dac_trim6) differential at the end codes |

## Polarities and timing

- **sa_latch** evaluates while ck is high and resets while it is low. Its decision is
  `outp = 1` iff `(inp - inn) + k*(trp - trn) > 0`, with k the threshold pair's gain over the input
  pair's. `outp`/`outn` are static CMOS from an SR latch; they change once, at most about 200 ps after ck
  rises, and hold until the next rising edge. The slicer has no calibration state of its own: it is
  trimmed as it operates, with its series gates closed and its pins on ctle2's output.
- **ctle2** carries the lane's `cal` (between b0 and ibias, so its port list differs from the
  architecture's table, which puts `cal` on sa_latch). With `cal = 1` each tail current leaves the input
  pair for a dummy device into its own side's output, so the slicers' pins keep ctle2's output common
  mode and source impedance and carry no data while the far end sends. `rx_afe` takes `cal` and
  `rx_lane` routes its own `cal` port there.
- **dac_trim6 / dac_thr7**: the mid code (32 / 64) gives `outp - outn` about 0 (half an LSB); a higher
  code gives a higher `outp - outn`.
  dac_thr7 at ctle2's output common mode of the corner, input-referred through k: a span of +-260 to
  +-350 mV (+-316 / +-326 / +-286.8 mV at tt / ss / ff, thr bench, schematic), about 5 mV a step;
  k = 0.82 / 0.89 / 0.706 there.
- **pi**: code c = 16*quadrant + k. Q lags I by 90 degrees; a higher code gives a later output phase,
  about 15.6 ps a code. `isgn = 1` inverts the I contribution and `qsgn = 1` the Q contribution. `w15..w0`
  is a thermometer: unit j steers its current to the I pair when `wj = 1`, else to the Q pair; nI is the
  number of units on I.

  | quadrant (codes) | isgn | qsgn | nI |
  |---|---|---|---|
  | 0 (0-15) | 0 | 0 | 16 - k |
  | 1 (16-31) | 1 | 0 | k |
  | 2 (32-47) | 1 | 1 | 16 - k |
  | 3 (48-63) | 0 | 1 | k |

  One unit cell moves per code step, 63 to 0 included, and a sign flips only where its weight is zero.
- **deser4**: shifts on ck falling; the new bit enters at s3 and moves towards s0, so after four shifts
  s0 holds the earliest bit. On ck rising with `ld = 1`, q3..q0 take s3..s0. Internal shift nodes are
  named `s3 s2 s1 s0` (probed by the lane bench as `v(x<inst>.s0)`).
- **clkdiv4**: a counter on ck0 falling, reset low by `rstb`. `ld0` is high for one ck0 period around
  every fourth ck0 rising edge (changes on ck0 falling); `ld180` is `ld0` retimed on ck0 rising, so it is
  high around the following ck180 rising edge; `ck250` is a 50 % clock that rises about 1.5 ns after the
  ck0 edge at which ld0 loads, where both nibbles are stable.
- **Word order**: the even slicers take the even bits on ck0. At a ck250 edge, the word is
  e.q0, o.q0, e.q1, o.q1, e.q2, o.q2, e.q3, o.q3 (bit 0 earliest) for data, and the same for error.
