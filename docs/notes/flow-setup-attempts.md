# flow: setup at the slow corner, attempts (successor of flow-cdr-loop-path.md)

**Failure.** The routed logic misses setup at the slow Liberty corner (ss 100 C 1.60 V) on the
8 ns ck125; the fast corner (ff -40 C 1.95 V) meets it. Each attempt below is a finished run of the
bench `flow` (python3 flow/bench.py: OpenSTA with one corner loaded on 6_final and its SPEF, the
constraints read with the tree built); the failing registers come from its setup_regs_slow.rpt
(register D pins grouped by name: worst slack, failing bits).

| attempt | RTL | flow | setup slow / fast | hold slow / fast | DRC |
|---|---|---|---|---|---|
| 0: build/flow/orfs | mm_pd's vote as 32 chained increments, cdr_mm's loop update in one cycle | hold repaired with both corners loaded, setup 5 % / 300 moves | -34.0 / -5.8 ns | +0.224 / +0.085 ns | 0 |
| 1: build/flow2/run1 | mm_pd's vote an adder tree, registered; cdr_mm's dLev decision registered | hold at the fast corner alone | -4.330 / +0.320 ns | +0.296 / +0.109 ns | 0 |
| 2: build/flow2/run2 | as 1, and mm_pd_pairs / mm_pd_sum, cdr_mm, offset_cal, prbs7_check reworked (worktree of 13:11 UTC) | as 1; port buffers buf_2 | -2.764 / +0.407 ns | +0.345 / +0.132 ns | 0 |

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

**Cause.** In RTL: each of these registers takes a sum, a comparison and a decision in one ck125
cycle (mm_pd's vote, prbs7_check's error count and lock decision, offset_cal's word sum,
bringup_seq's counters). The flow's repair (sizing, buffering) wins about 1 ns of them.

**Fix (open; rtl/ is not the flow's).** Register the sums ahead of the decisions in the modules
named above (in mm_pd's adder tree, split sum_q's and h5_q's levels once more); take data8 and err8
into plain registers (no enable) each ck250 cycle and run the gearbox from those. The flow reads
rtl/*.sv at each synthesis. The flow's setup repair stays bounded (worst 5 % of endpoints, 300
moves, no last gasp): the bounded run is already over its time budget, and the misses are logic
depth that sizing does not remove (the repair won 0.7 to 1 ns of them).
