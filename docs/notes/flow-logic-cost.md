# flow and logic benches: run cost

Both benches were measured as the sign-off runs them, on two cores (`taskset -c 5,6`), with CPU time
as user + system of the whole command (`/usr/bin/time`). The flow then runs on two threads. Other
work ran on the machine's other cores throughout.

## flow

**Cost.** The flow bench (run flow0, the two cores otherwise idle) took 1,409 CPU-s (23.5 CPU-minutes)
and 819 s of wall time, with setup +0.149 ns, hold +0.124 ns and 0 DRC, the figures of the last CI
run. Detailed routing was 78 % of it:

| step | CPU-s |
|---|---|
| synthesis (Yosys, ABC per module) | 19 |
| floorplan, power grid | 13 |
| placement (global 57, resizing 14, detailed 14) | 92 |
| clock tree, setup repair, hold repair at the fast corner | 50 |
| global routing and its repair | 60 |
| detailed routing: pin access | 239 |
| detailed routing: routing to 0 violations (5 iterations) | 530 |
| detailed routing: antenna repair, then pin access again (226) and routing again (77) | 305 |
| fill, extraction, reports, GDS | 30 |
| the bench's OpenSTA sessions | 25 |

**Antenna pass.** After routing, the router's own check found 4 nets over their antenna ratios,
none with a diode. The step then inserts diodes and calls the router again, which computed the pin
access of all 271 unique instances from the start. A larger margin in the global-route step's
antenna repair did not prevent it: with diodes only and a 20 % margin (run flow1, 27 diodes) the
router still found 3 nets, and with a 50 % margin (run flow2, 107 diodes) 5, all over the side-area
ratio of met1 or met2 (414 to 662 against 400 in flow2). The global routes underestimate the met1
and met2 that the detailed router lays near the pins, so no margin there finds these nets in advance.

**Fix.** The diodes stay, and the second routing keeps the first one's pin access: a hook on the
step (flow/drt_antenna.tcl) adds `-no_pin_access` to every call of the router after the first. In
run flow3 the second routing went from 40 violations to 0 in the same four iterations as in flow0,
and the routed block came out the same (6_final.def and 6_final.spef equal to flow0's). The step took
853 CPU-s against 1,103, and the bench 1,123 CPU-s and 663 s of wall time.

**Threads.** The CPU time of the same flow grows with its threads: 23.5 CPU-minutes on two (flow0),
33 on three and 47 on six in earlier runs (flow-run-time.md, flow-setup-attempts.md), and about 36 on
four in CI. The figures do not depend on it: CI on four threads and flow0 on two read the same
+0.149 ns setup. The bench now runs the flow on at most two threads. On CI's eight cores that should
save about 10 CPU-minutes, if the ratio of CI's cost to flow0's holds, for about 4 minutes more of
wall time. Under `taskset -c 5,6` the bench ran on two threads before and after, so no run here
shows this part.

| run | change | CPU-s | wall s | setup / hold ns | DRC |
|---|---|---|---|---|---|
| flow0 | none (two threads) | 1,409 | 819 | +0.149 / +0.124 | 0 |
| flow1 | diodes only at global routing, 20 % margin (not kept) | 1,193 (loaded) | 938 | +0.149 / +0.120 | 0 |
| flow2 | diodes only, 50 % margin (not kept, stopped in its second routing) | - | - | - | - |
| flow3 | no pin access in the router's antenna pass | 1,123 | 663 | +0.149 / +0.124 | 0 |
| flow4 | as flow3, the hook set in flow/config.mk | 1,086 | 636 | +0.149 / +0.124 | 0 |

flow1 ran beside the logic bench on the same two cores; its CPU time is not comparable with flow0's.
flow0, flow3 and flow4 had the two cores to themselves. flow4's routed block is flow0's (equal DEF
and SPEF), and the bench went from 23.5 to 18.1 CPU-minutes.

## logic

**Cost.** The logic bench (run logic0, beside a flow run on the same two cores) took 635 CPU-s and
749 s of wall time: 131 tests, 0 failures, 5 listed misses. Nearly all of it is simulation:

| part | s (wall, from the test results) |
|---|---|
| bringup_seq, of which the default SETTLE count (2^20 ck125 cycles) 189 | 193 |
| comet_rx_link at tt, ss, ff | 92, 76, 63 |
| comet_rx_mission at tt, ss | 72, 112 |
| comet_rx_jtol at tt (100 kHz, 1 MHz) | 70 |
| the other module suites | 6 |
| lint and synthesis of 12 tops (measured apart, CPU-s) | 1.4 and 7.6 |

**Causes.**
- cocotb rewrites the asserts of every Python module imported after its hook, unless told
  otherwise. In a simulation that imports the link model it rewrote numba's and scipy's modules as
  they loaded, about 10 CPU-s each start, and `PYTHONDONTWRITEBYTECODE` kept none of it for the
  next. One test alone (comet_rx_link_tt.bringup_reaches_ready) took 13.4 CPU-s with it and 3.9
  without.
- cocotb's clock is a Python task unless inertial writes are trusted, so every clock edge woke the
  testbench. In bringup_seq's 2^20-cycle SETTLE test that was 46 of its 148 CPU-s.
- The logic top was built by Icarus seven times, once for each of its suites.

**Fixes** (tb/run_logic.py, tb/model_link.py).
- Assertion rewriting for the project's own modules (tb/ and comet/) only, so the tests' messages
  stay as they were.
- One build a top and parameter set; each suite runs from it in its own folder.
- ck250 of the model-driven suites is cocotb's C clock. The bringup_seq suite trusts inertial writes,
  which gives its clock the same; every write of that suite is made at a falling edge or before the
  clock starts, where both kinds of write land alike.
- The feeder looks its signal handles and triggers up once.

| run | code | load on the two cores | CPU-s | wall s | tests / failures / misses |
|---|---|---|---|---|---|
| logic0 | before | a flow run beside it | 635 | 749 | 131 / 0 / 5 |
| logic1 | after | flow runs beside it | 498 | 636 | 131 / 0 / 5 |
| logic3 | before | none | 631 | 631 | 131 / 0 / 5 |
| logic2 | after | none | 475 | 474 | 131 / 0 / 5 |

On idle cores the bench went from 631 to 475 CPU-s (10.5 to 7.9 CPU-minutes). Every run printed
the same lines (the same passes, and the same five misses with the same messages), and in every run
each of the 107 cocotb test cases ended at the same simulated time with the same figures in its log.

What remains is mostly simulation proper. The 2^20-cycle SETTLE test still takes about 100 CPU-s,
nearly all of it in Icarus, with no Python woken during SETTLE. In the model-driven suites about 40 %
of the Python time is the link model's step (comet/model.py, about 110 µs a word, numpy on arrays of
eight) and a quarter is reading the ten signals the feeder samples each word.
