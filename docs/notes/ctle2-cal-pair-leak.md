# ctle2 in cal: the idle input pair still passed data to the slicers

**Seen.** With cal = 1 and the tails steered to the dummies, ctle1's data still reached ctle2's outputs.
In a scratch deck (ctle1 -> ctle2 into 40 fF a side, PRBS at the pads, +-0.25 V a side, tt) the
outputs showed +-62 mV at every edge with the pair's sources floating and +-63 mV with them pulled to
vdd. With a MIM neutralisation added, the slicer_cm bench (four slicers, clocked, ctle1 at full swing)
read 0.62 / 2.31 / 0.39 mV at the decision instants at tt / ss / ff, against 1 mV (row
cal_data_isolation). With the larger tails and loads of the second offset attempt ss read 2.98 mV.

**Cause.** Two paths. The pair's gate-drain overlap (about 9 fF) carries ctle1's edges to the outputs,
and ctle1's boost keeps its output moving well after an edge. The ss corner (1.71 V, 125 C) showed a
second one: the figure followed ctle1's output level at the instant, 0.3 % of it, with or without the
four slicers on the pins. With its source pulled to vdd, a pair device whose gate is lifted by the
data conducts a little from the source into its output.

**Fix.** Each input is tied to the other side's output through a MIM of about the overlap (1.7 um
square, from a sweep; half a pair device cancelled better, but its junctions took ctle2's upper
-3 dB point from 7.6 to 6.8 GHz at tt). In cal the pair's sources are held at the outputs' common
mode (midpoint of 2 x 20 kohm across the outputs) instead of vdd, so the pair has no drain-source
voltage to drive a current. A weak pull-up to vdd (0.42 x 20 um) had moved the ss figure only from
2.37 to 2.07 mV, and that device's model bin fails its parameter check at ss.

| slicer_cm bench, schematic | tt | ss | ff |
|---|---|---|---|
| data left at the pins, sources at vdd (mV) | 0.83 | 2.98 | 0.48 |
| data left at the pins, sources at the common mode (mV) | 0.18 | 0.27 | 0.07 |

The sense resistors load the outputs in operation too and cost 0.18 dB of DC gain (ctle bench, tt).

## Afterwards

At ss, 1.71 V, -40 C the neutraliser left 19.45 mV, because the pair's gate-drain capacitance grows
as ctle1 lifts a gate over the outputs. The pair now reaches its outputs through cascodes that open
in cal, with its drains and sources held at vdd, and the neutraliser and the sense resistors are gone
(docs/notes/crossed-cal-leak-ss-cold.md).
