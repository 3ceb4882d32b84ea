# ck180's duty cycle under mismatch at ss

**Failure.** The row ck180_mismatch_duty_cycle (49 to 51 % over five mismatch seeds at ss) reads
50.80, 50.97, 50.98, 51.33 and 50.71 % in the CI run of 725eeea (pi bench, schematic). Seed 4 is
0.33 % over. ck0 under the same seeds reads 49.65 to 50.66 %, and both clocks at the three corners
without mismatch sit within 49.62 to 50.69 %.

**What we know.** The clock path's nominal duty cycle at ss is already 50.6 to 50.7 %, so the
mismatch spread of about 0.3 % a side has little room above it. Runs of the pi bench's seeds on the
branch that added the row gave 50.38 to 50.83 % for ck180. Why seed 4 reads 51.33 % in CI is not
established; the kit draws mismatch in netlist order, so any change in the deck moves the draws.

**Tried, not adopted** (scratch copies of clkbuf, pi bench):
- stronger cross-coupling between the two phases in the last stages;
- stage 2 at stage 1's P/N ratio;
- stage 2's PMOS from 7 to 6 um.

Each moved every corner by about the same 0.15 to 0.2 %, so pulling ss down would push ff (49.6 %)
and the crossing ss -40 C towards 49 %. A fix has to narrow the spread between the corners, for example a
duty-cycle corrector on ck0 and ck180 trimmed by the logic, not shift it. Until then the row is on the
pending list.
