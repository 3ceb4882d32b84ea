# flow: run time over CI's budget, and delay cells as port buffers

**Failure.** The flow's routed run took 43 min of wall time and 74 CPU-minutes on 2 cores, over the
25 min and 40 CPU-minutes it has beside the lane bench in CI (CI stops at 45 min). Detailed routing
alone took 22 min from 3,029 violations, and the global-route step 9 min.

**Causes.**
- Pin access ran twice: once in the global-route step (ORFS calls pin_access ahead of global_route)
  and again from the start in the detailed router, whose block had changed since (the step's repair
  moves). Each took 4 to 6 min for under 300 unique instances (run1: 235 unique instances, 1,901
  pins; 4 min 1 s and 3 min 14 s on 2 threads).
- The hold over-repair (docs/notes/flow-hold-mixed-corners.md) and the long RTL paths fed the repair
  steps: the clock-tree step took 4 min 13 s, mostly repair.
- The port buffers: buffer_ports, left to choose, took sky130_fd_sc_hd__clkdlybuf4s15_1 for all 123
  port buffers, a delay cell of 0.53 ns at ss 100 C 1.60 V, and the platform's footprint rule for
  repair (MATCH_CELL_FOOTPRINT) kept it: data8 -> u_gearbox.data16 failed setup by 0.78 ns in run1 with
  one mux between port and register.

**Fixes.**
- Hold repaired once at the fast corner alone (4 hold buffers in run1, not 52); CTS step 56 s.
- The global-route step's pin_access is replaced by a no-op in flow/grt_repair.tcl: the global
  router works on the pins' shapes, and the detailed router computes the access points it needs.
- BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2 in flow/config.mk.

| run (build/flow2) | RTL | change | wall | CPU | DRC |
|---|---|---|---|---|---|
| build/flow/orfs (before) | loop paths uncut | - | 43 min | 74 min | 0 |
| run1 | mm_pd and cdr_mm cut | hold at the fast corner alone | 28.2 min | 50.2 min | 0 |
| run2 | and offset_cal, prbs7_check (4,884 cells) | buf_2 port buffers; no pin access in global routing | 28.4 min | 49.3 min | 0 |
