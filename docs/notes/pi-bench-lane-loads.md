# pi bench: driven and loaded as in the lane

The pi bench (benches/pi.sp) drives the pi from the I/Q generator through 50 ohm a line and takes
every phase against the generator's own node, which is the lane's time origin. The pi output and the
clocks carry rx_lane's wire loads (20 um on pip/pin, 150 um on ck0/ck180). Each clock drives two real
sa_latch instances (data and error slicer, inputs 100 mV apart around 1.27 V, trp/trn at 0.65 vdd)
and the clock-pin inverters of two deser4 and of clkdiv4 with a capacitor for the logic behind each.
The whole deserialisers and divider would add about 700 transistors for a constant 0.9 ps (docs/notes/
model-clock-deck-lean-load.md), so the pin inverters stand in for them.

## What changed in the figures

Before: the old bench (I/Q as ideal sources, 50 fF a clock, phase against the source node, 4 ns
lead-in) with the first-cut clock buffer, junctions on every device. After: this bench with the
limiting clock buffer (docs/notes/clkbuf-am-pm-lane-loads.md, docs/notes/clkbuf-limiter-offset.md).
Both schematic, `signoff sim` on the pi bench; the crossings with `--at` (vdd 1.71 V as
comet/crossed.py sets it, the corner's passives), except the before run at ff 125 C, which is the
same deck, header and cells run by hand.

| run | largest step | smallest step | duty cycle, worst code | delay spread | pi + clkbuf supply |
|---|---|---|---|---|---|
| tt | 21.79 / 18.48 ps | 9.09 / 9.99 ps | 49.35 / 50.26 % | - / 2.25 ps | 2.34 / 2.77 mA |
| ss | 23.99 / 19.66 ps | 7.45 / 6.47 ps | 49.25 / 50.61 % | - / 3.35 ps | 2.29 / 2.64 mA |
| ff | 19.88 / 17.77 ps | 10.52 / 11.34 ps | 49.43 / 49.61 % | - / 1.69 ps | 2.50 / 2.99 mA |
| ss, mismatch seeds 1 to 5 | 23.71 to 25.10 / 19.94 to 20.60 ps | 6.86 to 7.81 / 6.18 to 6.56 ps | 49.26 to 49.61 / 49.65 to 50.66 % | - / 2.95 to 4.71 ps | |
| ss, -40 C | 34.37 / 18.23 ps | 6.34 / 10.68 ps | 48.82 / 49.13 % | - / 1.91 ps | 2.14 / 2.53 mA |
| ff, 125 C, 1.71 V | 21.95 / 19.85 ps | 8.38 / 7.94 ps | 49.61 / 50.61 % | - / 3.17 ps | 2.60 / 2.95 mA |

The pi's smallest output amplitude at ff, 125 C, 1.71 V is 142 mV a side after and 140 mV before
(160 / 171 / 168 mV at ss / tt / ff after), under the 150 mV that the block interfaces ask of the
pi. The loads (latches and pin inverters) draw another 0.60 mA at tt.

## Seen while building it

- **Code 0 in the start-up.** With a 4 ns lead-in, code 0 was measured 7 to 8 ns into the run and
  was the worst duty cycle at every corner (49.01 to 49.23 % at ss, tt and ff, against 49.2 to
  50.0 % for the codes after it, with an earlier limiter, schematic). The lead-in is now 12 ns, which costs 3 % more run time. Code 0 then
  reads like its neighbours.
- **Edge windows.** The post-processor looked for the duty cycle's first edge in a window fixed to
  the generator's periods. At ss -40 C code 30's edge sat 1 ps from the window's end and drifted out
  of it while the code settled, and the run failed ("no ck0 rising edge, code 30"). The duty cycle's
  period now ends at the measured edge, and that edge may fall up to 0.2 ns after the code's last
  period, where it still belongs to the code because the clock path's delay is above 0.2 ns.
- **Run time.** The four latches cost as much run time as the pi and the clock buffer together: a 60 ns
  cut of the deck took 46 s with them and 22 s without (ss, CPU time, three runs side by side).
  Instances with m = 2 would halve that, but ngspice ignores m on a subcircuit line (checked with a
  single nfet_01v8: the same current with m = 2), so every latch is its own instance. The largest
  time step is the lever that stays accurate. At 15 ps instead of 10 ps no step moved by more than
  0.13 ps (rms 0.05 ps), the delay by 0.07 ps and the duty cycle by 0.02 %, for 13 % less CPU (ss,
  schematic, runs side by side). At 12 ps the cut deck saved 15 % and the full run's steps moved by at
  most 0.10 ps. Three periods a code instead of four would save another 21 % but moved the steps by up
  to 0.55 ps and the delay by up to 0.40 ps (ss, 12 ps step), so four periods are kept.

## Cost

CPU time of `signoff sim`, one thread a run, on a machine loaded by other runs (load 4 to 6 on 8
cores). Before: 287 CPU-s for tt, ss and ff (96 a run), 509 CPU-s for ss with five samples (8.5
CPU-minutes), 121 CPU-s at ss -40 C. After: 1009 CPU-s for ss with five samples (16.8 CPU-minutes,
170 a run), 397 CPU-s for tt and ff, 191 CPU-s at ss -40 C and 205 CPU-s at ff 125 C. The five
samples at ss take 1.7 times the bench's CI share before (10 CPU-minutes), and the new rows at tt
and ff add two runs. Three periods a code would bring the five samples to about 13 CPU-minutes.
