# flow: setup at the slow corner, attempts (successor of flow-cdr-loop-path.md)

**Failure.** The routed logic misses setup at the slow Liberty corner (ss 100 C 1.60 V) on the
8 ns ck125; the fast corner (ff -40 C 1.95 V) meets it. Each attempt below is a finished run of the
bench `flow` (python3 flow/bench.py: OpenSTA with one corner loaded on 6_final and its SPEF, the
constraints read with the tree built); the failing registers come from its setup_regs_slow.rpt
(register D pins grouped by name: worst slack, failing bits).

| attempt | RTL | flow | setup slow / fast | hold slow / fast | DRC | wall / CPU |
|---|---|---|---|---|---|---|
| 0: build/flow/orfs | mm_pd's vote as 32 chained increments, cdr_mm's loop update in one cycle | hold repaired with both corners loaded, setup 5 % / 300 moves | -34.0 / -5.8 ns | +0.224 / +0.085 ns | 0 | 43 / 74 min (2 cores) |
| 1: build/flow2/run1 | mm_pd's vote an adder tree, registered; cdr_mm's dLev decision registered | hold at the fast corner alone | -4.330 / +0.320 ns | +0.296 / +0.109 ns | 0 | 28.2 / 50.2 min (2 cores) |
| 2: build/flow2/run2 | as 1, and mm_pd_pairs / mm_pd_sum, cdr_mm, offset_cal, prbs7_check reworked (worktree of 13:11 UTC) | as 1; port buffers buf_2 | -2.764 / +0.407 ns | +0.345 / +0.132 ns | 0 | 28.4 / 49.3 min (2 cores) |
| 3: build/h1/run1 | as 2 (worktree of 19:50 UTC) | as 2; no adder map (`ADDER_MAP_FILE` empty) | -1.610 / +0.367 ns | +0.343 / +0.133 ns | 0 | 29.0 / 47.6 min (3 cores) |
| 4: build/h1/run3 | a sum and a decision a cycle (docs/notes/rtl-sum-and-decision.md: the vote tree's second register, the phase one three-operand sum, registered count comparisons); gearbox words in enable flops without reset | as 3; ABC on six modules apart; placement density 0.50, 40 % of the global routing tracks held back, antennas repaired with a 20 % margin before detailed routing | -1.004 / +0.544 ns | +0.551 / +0.023 ns | 0 | 31.4 / 31.5 min (3 cores, shared) |
| 5: build/h1/run4 | as 4; the vote's step registered with the vote (the loop starts at registered operands) | as 4; data8 and err8 not buffered at the port (flow/place_ports.tcl) | -1.141 / +0.612 ns | +0.317 / +0.047 ns | 0 | 31.8 / 35.9 min (3 cores, shared) |
| 6: build/h1/run5 | as 5; rs125 cleared by the port rstb (docs/notes/rtl-rs125-reset.md) | as 5; `loaded` in the words' multicycle hold exception | +0.104 / +0.608 ns | +0.586 / +0.147 ns | 0 | 21.0 / 32.7 min (3 cores, shared) |
| 7: build/h1/run6 | as 6 | as 6; SETUP_SLACK_MARGIN 0.3 (not kept) | +0.113 / +0.608 ns | +0.577 / +0.143 ns | 0 | 20.3 / 41.9 min (3 cores, shared) |
| 8: build/lead/flow7 | as 6; bringup_seq compares only the state's own limits (each end flag is read in its state alone; Icarus walked five comparison trees a cycle) | as 6; at most 4 threads | +0.111 / +0.604 ns | +0.310 / +0.115 ns | 0 | 11.7 / 32.9 min (4 cores) |

Attempts 4 to 7 took offset_cal as it stood in the worktree when each started, with its registered
input words. A run with attempt 4's RTL and attempt 3's placement and routing (build/h1/run2) was
stopped unfinished to free the cores, and is not counted.

Attempt 1, worst failing registers (slow corner): u_cdr.vote -4.33 (2 bits, from u_prbs.din_q through
mm_pd's vote), u_prbs.errors -4.14 (32, from u_regs.prbs_order), u_prbs.clean1 -4.12,
u_cdr.dl_up -3.99, u_prbs.lock_lost -3.89, u_prbs.locked -3.81, u_cdr.dl_dn -3.76, u_cdr.freq -3.62
(18), u_cal.rail_flag -2.75, u_cdr.phase_h -2.66 (17), u_seq.cal_start -2.62, u_cal.trim_o -2.51,
u_seq.held -2.48, u_seq.cnt -2.46 (23), u_cal.zero_o -2.45; 35 register names in all. The
u_gearbox.data16 / err16 misses (-0.78 ns) were the flow's: delay cells as port buffers
(docs/notes/flow-run-time.md).

Attempt 2, worst failing registers (slow corner): u_cdr.sum_q -2.76 (6 bits, from u_cdr.pairs_q),
u_cdr.h5_q -2.73 (5, from u_cdr.d_q), u_cal.rail_flag -2.61, u_prbs.clean1 -2.50, u_prbs.lock_lost
-2.36, u_prbs.locked -2.25, u_cal.zero_o -2.22 (7), u_cal.trim_o -2.18 (6), u_cal.trim_e -2.13,
u_cal.zero_e -2.12, u_cdr.cdr_code -2.05 (6), u_cdr.freq -1.69 (18), u_cdr.dlev_acc -1.67 (15),
u_cal.acc_o -1.65, u_cdr.phase_h -1.31, u_cal.acc_e -1.05, u_seq.cnt -0.69 (23), u_prbs.win1 -0.69,
u_cdr.locked -0.63, u_seq.held -0.62, u_gearbox.data16 -0.54 (8), u_cdr.dlev_sat -0.51,
u_gearbox.err16 -0.41, u_prbs.nerr_q -0.32, u_gearbox.err_lo -0.30, u_gearbox.data_lo -0.08; 26 names.
u_gearbox.data16 is a port path: data8 -> buf_2 (0.28 ns) -> mux2_2 (0.67 ns, the enable of an
enable flop with reset) -> D, in the 1.0 ns that the block interface leaves before ck250's edge, less
0.2 ns of uncertainty and 0.3 ns of setup.

Attempt 3, worst failing registers (slow corner): u_cdr.cdr_code -1.61 (6 bits), u_cdr.phase_h -1.33
(8), u_cdr.sum_q -1.19, u_cdr.h5_q -1.05, u_cal.rail_flag -0.85, u_cal.zero_e -0.70 (7), u_seq.relocks
-0.68, u_seq.cnt -0.65 (23), u_seq.held -0.62 (10), u_cal.trim_e -0.61 (6), u_gearbox.data16 -0.57
(8), u_gearbox.err16 -0.56 (8), u_cdr.freq -0.56 (18), u_prbs.clean1 -0.49, u_gearbox.err_lo -0.48,
u_seq.cal_start -0.48, u_cdr.dlev_acc -0.46, u_gearbox.data_lo -0.42, then seven more above -0.25
(u_seq.fault_cause, u_prbs.lock_lost, u_seq.cdr_clear, u_prbs.locked, u_cal.trim_o, u_cal.zero_o,
u_prbs.errors); 25 names. The same RTL with the adder map had missed by 2.90 ns in the last sign-off
run, so the map cost 1.3 ns at the worst path.

Attempt 4, failing (slow corner): the recovery of the gearbox's resets from rs250 -1.00 and
u_gearbox.loaded -0.64, both behind four hold buffers (dlygate4sd3_1, 1.1 ns each): the fast-corner
hold repair padded rs250's net for its ck125 branch (rs125's reset pins, same-edge removal) and
`loaded`'s net for its 32 gates into the ck125 domain (no multicycle exception yet). Then
u_cdr/cdr_code -0.44 (4 bits), u_cdr/freq -0.38 (17), u_cdr/phase_h -0.30, u_prbs/lock_lost -0.07,
and the gearbox's word registers -0.05 to -0.06 (port buffer 0.24 ns, edfxtp's setup 0.52 ns).

Attempt 5, failing (slow corner): only the two padded nets of attempt 4, the gearbox's reset
recovery from rs250 -1.14 and u_gearbox.loaded -0.65. Every ck125 register meets setup; the worst
is u_prbs/lock_lost +0.19, and the gearbox's port paths meet without the port buffer.

**Cause.** In RTL: each of these registers takes a sum, a comparison and a decision in one ck125
cycle (mm_pd's vote, prbs7_check's error count and lock decision, offset_cal's word sum,
bringup_seq's counters). The flow's repair (sizing, buffering) wins about 1 ns of them.

**Fix.** Attempts 4 to 6: every ck125 register takes at most a sum and a decision
(docs/notes/rtl-sum-and-decision.md), with the vote tree's second register as the sixth and last
cycle of the loop's latency budget; ABC maps six modules apart (docs/notes/flow-abc-per-module.md);
the gearbox's words reach enable flops straight from unbuffered ports
(docs/notes/rtl-gearbox-port-capture.md); the ck125 reset synchroniser no longer hangs on a ck250
register's net (docs/notes/rtl-rs125-reset.md). Attempt 6 meets setup at both corners. Its worst
paths at the slow corner are u_seq/state -> thr_o (an output through the top's threshold select,
+0.10 ns), u_prbs/lock_lost +0.12 and the gearbox's port paths +0.14, short of the +0.3 ns aimed at.
The flow's setup repair stays bounded (worst 5 % of endpoints, 300 moves, no last gasp). Attempt 7
asked the repair for 0.3 ns of margin: it gained 0.01 ns for 9 more CPU-minutes, so the margin
stays 0.05 ns. The same three paths lead there (thr_e, thr_o, lock_lost, at +0.11 to +0.13 ns).

**Attempts 9 to 13 (the loop's loss detector and detector bias).** The new cdr_mm (loss of lock,
detector bias) and the PRBS monitor moved the slow corner's worst paths each time the placement
changed, although none of the old paths grew:

| attempt | change | worst setup, slow corner |
|---|---|---|
| 9 | loss detector, bias compared at the vote, prbs7_check's enable gated | -0.641 ns, u_cdr/dlev_sat (dLev's carry chain into the flag) |
| 10 | dlev_sat from the thresholds' signs and dLev's integer part at 127; cdr_code as phase_h's top bits (one register, not two); dLev's vote decoded before its register | -0.048 ns, u_prbs/locked |
| 11 | prbs7_check's enable tied to 1 again | -0.164 ns, u_prbs/lock_lost |
| 12 | prbs7_check's locked and lock_lost as equations with register-only qualifiers; the top's `calibrating` registered | -0.038 ns, u_cdr/kp_term (the vote's compare with the bias) |
| 13 | the bias subtracted from the first partial sum a cycle ahead, so that the vote is a sign again | -0.252 ns, u_prbs/lock_lost |
| 14 | prbs7_check judges a loss of lock an edge after the window's last word, on the four words' registered counts | +0.149 ns, the gearbox's port paths; hold +0.124 ns, 0 DRC |

Each path that failed had met by 0.1 to 0.2 ns before. The margin short of +0.3 ns leaves the slow
corner to placement noise of that size. Attempt 14 (flow bench alone, four threads, 38 CPU-minutes)
meets setup at both corners; its worst paths are the gearbox's port paths, which the logic does not
reach, and the next are the register port's read paths (+0.31 ns).
