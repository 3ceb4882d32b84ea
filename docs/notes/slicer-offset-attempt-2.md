# sa_latch: residual offset, second attempt (switch mismatch in the kick's path)

**Symptom (attempt 1).** offset row, sign-off run on the schematic: 30 values from 0.9 to 13.6 mV,
one over the 12 mV limit (ff, sample 3, slicer a: untrimmed 30.5 mV, trim code 20, residual 13.6 mV).
The trim found with cal = 1 was up to about 3 LSB away from the one operation needs (design note on
the cal-mode trim error).

**Cause.** Every rising clock edge sags the pair's gates by up to 0.4 V through the pair's Cgs, and the
gates are recharged while the pair integrates. That recharge current flows through the series gates in
operation and through the shorting switches in cal mode: two different sets of devices. A mismatch in
either set's resistance turns the common-mode kick into a differential at the gates, an offset that
one mode sees and the other does not. The lvt NMOS halves of those switches were the worst part: at
rest they sit at Vgs of about 0.5 V (nearly off), turn on hard only during the sag, and their
threshold mismatch (5.5 mV um / sqrt(WL), 15 mV on a 0.84 x 0.15 device) is large against that
overdrive. The change of k with the gates' overdrive (the first note's explanation) is real but small.

Scratch runs that separated the parts (one slicer, ff, mismatch on with seed 3 in a scratch deck that
does not reproduce the sign-off's draw, trim applied as an ideal voltage on trp/trn; bisection of the
trim voltage that balances the slicer with cal = 0 and pins at the common mode, and with cal = 1;
error = k x difference, input-referred):

| first-cut sa_latch, changed as below | operating offset | cal error |
|---|---|---|
| as it was | 19.8 mV | 8.4 mV |
| gate-to-gate short made ideal (100 ohm) | 20.3 mV | 3.6 mV |
| vref switches made ideal (3 kohm, no mismatch) | 18.8 mV | 2.0 mV |
| series gates made ideal (1.5 kohm, no mismatch) | 16.4 mV | 3.9 mV |
| vref switches PMOS only (3 um), series gates as they were | 20.0 mV | 7.0 mV |
| PMOS only: series gates 1.5 um, vref switches 3 um | 13.4 mV | 2.4 mV |

With mismatch off: a 20 mV threshold step on one input transistor gave a 2.5 mV cal error (the k
part); the p-side series PMOS made 10 % wider gave a 5.0 mV operating offset on its own.

**What was tried.**
1. PMOS-only switches (series 1.5 um, vref switches 3 um, gate-to-gate short 0.84 um as before):
   offset bench through the sign-off tool at tt, 5 samples: residual up to 10.1 mV (sample 4) and
   9.6 mV (sample 2, slicer b, untrimmed 12.7 mV): better on the diagnostic sample, not enough. The
   draws move with the device list, so the samples are not the first cut's.
2. Same, with the gate-to-gate short made the strong switch (3 um) and the vref switches weaker (2 um),
   so that whatever the vref switches leave differential is shorted out: tt sample 2 slicer b went to
   5.8 mV, but the input capacitance rose to 11.02 fF (over the 11 fF budget). Not taken.
3. Taken: gate-to-gate short 2.5 um, vref switches 1.5 um, series gates 1.5 um, all PMOS; input
   capacitance 10.82 fF at ck high (first cut 10.86), clock-to-output 203 ps at ss with 10 mV
   (first cut 205 ps), slicer_cm bench 17.5 / 16.7 / 18.9 mV common-mode error and at most 0.017 mV
   leak at tt / ss / ff.

**Result.** Offset bench through the sign-off tool on the schematic (`offset`, tt, ss and ff, 5 samples
each): residual 30 values from 0.18 to 9.95 mV, the worst at tt sample 4, slicer a (untrimmed
22.1 mV, code 22); worst 8.0 mV at ss and 9.7 mV at ff. Untrimmed 3.5 to 44.5 mV. The row is met, but
the mismatch draws follow the device list, so these are not the slicers of attempt 1, and the worst
one still carries about 2 LSB of cal/operation difference: the margin is about 2 mV, not a cure.

**What is left.** The series gates' own mismatch is still an offset that only operation sees (the
recharge current has to flow through them, and the cal path cannot include them without a second
switch in series, which costs input capacitance and bandwidth). Its size scales with the kick: a
slicer whose kick is smaller (a neutralised or slower tail edge) is the way past it, at a cost in
clock-to-output that this attempt did not take.
