# Link model: the pulse's idle residue and its short span would have been counted as ISI

**Seen** (comet.lane.pulse_response, tt, schematic, CTLE 8/8, the 36-UI span it uses by default):
before the response arrives (the channel's 9.7 ns), the pulse read -0.26 mV at the sampling phase in
every UI and up to 1.2 mV at the clock edges; after the main cursor its tail was still 2.0 mV at the
last UI measured (35 UI after the Tx bit).

**Cause.** The lane bench subtracts the idle waveform of the 4 ns before the Tx bit, periodic in the
1 ns clock (the slicers' kickback); the kickback drifts a little after that, so a fraction of a mV is
left in every UI. The lane only uses 16 cursors around the peak, where this hardly counts, but the
model sums every cursor of the span: 36 UI x 0.26 mV is 9 mV of ISI that the data path does not make.
The tail is the stripline's slow loss tail, real ISI; cut at 35 UI it would be left out.

**Fix.** comet/linkparams.py folds the quiet lead-in (whole periods ending 2 UI before the pulse first
reaches 2 % of its peak) over the 1 ns clock and subtracts it from the whole response (the residue
then reads under 0.15 mV a UI), and runs the pulse over 56 UI from the Tx bit. The model's span rule
(comet/model.py) cuts whole UIs at each end while their worst-phase sum stays within 0.25 mV and
prints both the cut and the last measured UI (`tail_mv`, 0.42 mV at tt): what lies beyond the 56 UI
is not in the model.
