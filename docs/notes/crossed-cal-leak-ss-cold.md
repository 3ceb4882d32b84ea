# ctle2's idle pair in the cold passed data to the slicer pins

## What was seen

`make crossed` with ctle2's tail steering read 19.45 mV of data at the slicer pins at the decision
instants at ss, 1.71 V, -40 C, passives high (slicer_cm bench, schematic, ctle1 at full swing). That
is against the 1 mV of the row cal_data_isolation. At the other five crossings it read 0.06 to 0.32 mV,
and at the sign-off corners 0.09 to 0.27 mV.

## Cause

The idle pair's gate-drain capacitance grows as the gate rises above its drain, and ctle1's full
swing carries its gates there. We took the slicer_cm deck of that crossing (schematic) apart in
scratch copies:

- ctle1's outputs swing from 0.72 to 1.76 V, and ctle2's outputs sit at 1.19 V. The pair's drain
  current stays under 2 nA, so the pair does not conduct. Its channel still half forms at the drain
  end whenever the gate is well above the outputs.
- Without the pair and its MIM neutraliser the pins read 0.016 mV. With the pair and no neutraliser
  they read 69.0 mV, and with the pair's sources at vdd instead of the outputs' common mode, 19.40 mV.
  The sources play no part, so the path is gate to drain.
- One pair device with drain and source at 1.19 V (ss, -40 C, gate swept) has 6.0 fF from gate to
  drain at a gate of 0.70 V, 6.4 fF at 1.36 V, 8.8 fF at 1.70 V and 10.0 fF at 1.76 V. The neutraliser
  is 8.4 fF. The two devices together are about 4 fF short of the two MIMs near the crossing of
  ctle1's edges. The pins read about 5 mV for each fF of difference (69.0 mV for the two devices'
  13 fF alone, 19.45 mV for the 4 fF left). A MIM would have to follow the MOS
  capacitance to 0.2 fF at every crossing to hold 1 mV.

We did not separate why the other crossings read so much less with the same capacitances. ctle1's
swing is about the same there (845 to 1005 mV peak differential in the runs after the fix), so the
timing of its edges against the decision instants is the likely difference.

A pfet across ctle2's inputs in cal was also tried. At 10 and 40 um it left 11.8 and 4.0 mV, because
at ctle1's common mode in the cold it is a weak switch, and its junctions would load ctle1 in
operation.

## Fix

A cascode (nfet_01v8_lvt, 40 um in 8 fingers, L 0.15) now sits between each pair device and its
output, with its gate on calb. In cal the cascodes open, and 1 um pfets pull the pair's drains and
sources to vdd. ctle1's swing then never lifts a gate past threshold, and the outputs no longer see
the pair's gate-drain capacitance. The neutraliser and the 2 x 20 kohm common-mode sense, which held
the sources at the outputs' common mode, are gone.

| slicer_cm bench, schematic | data left (mV) | before (mV) | common-mode shift (mV) |
|---|---|---|---|
| tt | 0.0050 | 0.20 | 1.26 |
| ss | 0.0091 | 0.27 | 2.24 |
| ff | 0.0046 | 0.09 | 1.43 |
| ss, 1.71 V, -40 C, passives high | 0.0178 | 19.45 | 0.62 |
| ff, 1.71 V, 125 C, passives low | 0.0046 | 0.32 | 1.33 |
| tt, passives high | 0.0044 | 0.32 | 0.36 |
| tt, passives low | 0.0021 | 0.06 | 2.28 |
| ss, 1.71 V, 125 C, passives low | 0.0029 | 0.09 | 5.39 |
| ff, 1.89 V, -40 C, passives high | 0.0081 | 0.30 | 0.42 |

The tt, ss and ff rows are `signoff sim ... slicer_cm --corner tt,ss,ff` and the crossings are
`python3 -m comet.crossed --bench slicer_cm`, both of commit 21f0be6 (the crossings with the header
line of ctle2 since committed, a comment). The "before" column is the datasheet (sign-off corners) and
the crossed-corners run of 2026-12-21 09:50 (crossings). With the cascodes at the pair's 25 um (commit
ec468e7) the crossings read 0.0024 to 0.051 mV.

## What it costs in operation

The cascode adds a pole at the pair's drain and takes drain-source voltage from the pair (0.37 V left
at ss, 125 C). At the pair's own 25 um the cascodes left the pair 0.33 V, and the two stages lost
1.2 dB at 5 GHz against the stage without them; at 40 um in 8 fingers they lose 0.7 dB (the ctle
bench's deck at ss with probes on ctle1's output, schematic). The boost holds, and the upper -3 dB
point falls by 7 to 9 %.

| ctle bench, schematic, code 15 | tt | ss | ff |
|---|---|---|---|
| boost at 1 GHz over DC (dB) | 19.26 (18.98) | 19.30 (19.18) | 18.23 (17.83) |
| DC gain (dB) | -16.45 (-16.53) | -15.81 (-15.74) | -17.14 (-17.33) |
| peak (dB) at (GHz) | 4.00 at 2.35 (3.70 at 2.50) | 4.05 at 1.74 (4.14 at 1.93) | 3.09 at 3.00 (2.46 at 3.13) |
| upper -3 dB point (GHz) | 6.11 (6.61) | 4.53 (4.95) | 7.92 (8.68) |
| output common mode (V) | 1.263 (1.262) | 1.156 (1.154) | 1.364 (1.362) |
| supply, both stages and references (mA) | 4.00 (4.01) | 3.43 (3.44) | 4.72 (4.73) |

The figures in brackets come from the same bench on the tree before the change (commit efe4ccf). At
code 0 the boost reads 4.34 / 4.51 / 3.77 dB and the DC gain +2.76 / +2.38 / +2.42 dB at tt / ss / ff
(4.25 / 4.53 / 3.63 dB and +2.37 / +2.31 / +1.73 dB before).

The offsets hold. At ss the ctle_offset bench (codes 12/12) reads 10.94 and 10.59 mV (3 sigma, two
samples), against 11.26 and 12.17 mV before. The offset bench at ss leaves 0.90 and 0.89 mV at sample
1 and 0.68 and 2.26 mV at sample 2 after the trims, against 0.13 and 1.49 mV, and 2.42 and 0.12 mV
before. The new devices shift the kit's mismatch draws of every device after them in the netlist, so
a sample before and after the change is not the same draw.

At the six crossings (`python3 -m comet.crossed --bench ctle,ctle_offset`, commit 1fb66af) the boost
reads 17.22 to 20.12 dB (17.23 to 19.83 dB in the crossed-corners run of 09:50) and ctle_offset 8.93
to 12.97 mV at seed 1 (9.17 to 12.67 mV).

The lane, thr and model benches were not run on this tree.
