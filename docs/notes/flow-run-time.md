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

## Detailed routing and its antenna pass

**Failure.** With the RTL closer to timing, the flow still took 47.6 CPU-minutes (build/h1/run1, 3
cores), 37.7 of them in the detailed-routing step: pin access 6 CPU-minutes, routing from 3,125
violations (1,684 of them met1 shorts, 541 met1 spacing) 21.5, then, for 2 antenna violations the
router's check found after the global-route step had repaired its own 7, a repair, a second pin access
(6.6) and a second routing (2.7).

**Causes.**
- The platform's global-routing script holds back 20 % of each layer's tracks, and cells were placed
  at a density of 0.60: the global routes packed met1 and met2 where the cells' pins are.
- The global-route step repairs antennas on its own estimate with no margin, so the detailed routes
  can exceed the ratios by a little and start a second pin access and routing for a handful of nets.

**Fixes.**
- flow/fastroute.tcl holds back 40 % of the tracks; PLACE_DENSITY is 0.50.
- flow/grt_repair.tcl repairs antennas in the global-route step with a 20 % margin on the ratios. The
  router's own check and repair stay as they were, for what it still finds.

| run (build/h1) | RTL | change | wall | CPU | DRC |
|---|---|---|---|---|---|
| run1 | as build/flow2/run2 | no adder map | 29.0 min | 47.6 min | 0 |
| run3 | a sum and a decision a cycle, ABC on six modules | density 0.50, 40 % of the tracks held back, antenna margin 20 % | 31.4 min (shared) | 31.5 min | 0 |
| run4 | and the vote's step registered | and no port buffers on data8, err8 | 31.8 min (shared) | 35.9 min | 0 |
| run5 | and rs125 cleared by rstb | and `loaded` in the multicycle exception | 21.0 min (shared) | 32.7 min | 0 |

In run3 detailed routing started from 2,561 violations and took 21.3 CPU-minutes in all, with no
antenna pass (the router found none). In run5 the router's check still found 3 antenna violations
after the margin, and its second pin access and routing cost 7.5 of the step's CPU-minutes again
(why the margin missed them there is not known); the first routing took 13.1. The RTL changed
between run1 and run3 too (5,985 routed cells against 6,268), so not all of the gain is the flow's;
the run that had run3's RTL with the old placement and routing was stopped unfinished. The wall times
from run3 on were run beside other flows and the logic bench on the same 3 cores, so they are no
measure of the flow's own; no run was made on 8 cores.
