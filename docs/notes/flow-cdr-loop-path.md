# flow: cdr_mm's loop path is several ck125 periods long

**Failure.** The first flow run (flow/config.mk, sky130hd, ss 100 C 1.60 V and ff -40 C 1.95 V) met a
worst setup slack of -35 ns on the 8 ns ck125 clock from the floorplan on, and timing repair made
no headway (-35.6 ns after 1,200 moves at the floorplan, -34.1 ns after 820 moves after the clock
tree, 330 violating endpoints). An OpenSTA session on the placed block (3_place.odb, placement
parasitics, flow/constraint.sdc) at the typical Liberty (tt 25 C 1.80 V) gives:

| endpoint | arrival | slack at tt |
|---|---|---|
| u_cdr.cdr_code[5] (from u_cdr.e_prev) | 22.6 ns | -15.0 ns |
| u_cdr.freq[3] | 21.1 ns | -13.5 ns |
| u_cdr.vote[0] (mm_pd alone) | 19.1 ns | -11.4 ns |
| u_prbs.errors[23] | 8.1 ns | -0.4 ns |

The cdr_code path is 139 cells deep, 27 of them half adders in series.

**Cause.** In RTL, not in the flow. mm_pd counts its up and down votes with 32 conditional
increments in one loop (`n_up = n_up + 1` per term), which synthesis builds as a chain of 32
six-bit incrementers; cdr_mm then compares the counts, adds the proportional step to the 22-bit
phase and the integral step to freq, rounds, and feeds the lock detector's |freq_n|, all in the
same ck125 cycle. cdr_mm's n_hi / n_lo and prbs7_check's error count are the same pattern on a
smaller scale.

**Fix (open; rtl/ is not the flow's).** Count the terms as population counts over a balanced adder
tree (about five adder levels for 32 one-bit terms, not 32), and register mm_pd's vote before the
loop update: one more ck125 cycle of latency, 5 of the 6 that the CDR budget allows (rtl/README,
cdr_mm latency: about 4 now). prbs7_check's counts the same way. Until then the flow limits setup
repair to the worst 5 % of endpoints without the last-gasp pass (TNS_END_PERCENT = 5,
SKIP_LAST_GASP = 1) so that a run ends in minutes; the bench still times the whole routed block and
prints the negative slack.

Routed (bench `flow`, OpenSTA per corner on 6_final with the flow's extracted parasitics): worst
setup slack -34.0 ns at ss 100 C 1.60 V and -5.8 ns at ff -40 C 1.95 V.

**Later.** After the RTL cut (mm_pd's vote an adder tree and registered, cdr_mm's dLev decision
registered) the routed block's worst setup slack at ss 100 C 1.60 V is -4.33 ns (bench `flow`,
build/flow2/run1); the attempts and the registers that still fail are in
docs/notes/flow-setup-attempts.md.
