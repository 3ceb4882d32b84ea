# Crossed corners: data left on the slicer pins in cal at ss, -40 C

## What was seen

`make crossed` with ctle2's tail steering read 19.45 mV of data at the slicer pins at the decision
instants at ss, 1.71 V, -40 C, passives high (slicer_cm bench, schematic, ctle1 at full swing). That
is against the 1 mV of the row cal_data_isolation. At the other five crossings it read 0.06 to 0.32 mV,
and at the sign-off corners 0.09 to 0.27 mV.

## Cause

Not yet found. In cal the input pair carries no tail current, and its sources are held at the
outputs' common mode through 2 x 20 kohm. In the cold the thresholds rise and ctle1's output common
mode moves, so the idle pair is probably not held off over ctle1's whole swing. The ss corner at
125 C had shown the same path in a smaller form (docs/notes/ctle2-cal-pair-leak.md).

## Fix

None yet (pending crossed_cal_leak_ss_cold). The sign-off corners meet the row.
