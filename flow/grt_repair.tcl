# PRE_GLOBAL_ROUTE_TCL hook, run ahead of the global-route step's pin access and routing.
#
# Repair: the step's incremental repair calls repair_timing_helper; here it runs the project's setup
# repair instead (repair.tcl). Hold was repaired after the clock tree, at the fast corner alone
# (hold_fast.tcl): in this session, with both corners, ck125's latency at the fast corner is the slow
# one's, and a hold repair here would pad paths that are clear (docs/notes/flow-hold-mixed-corners.md).
#
# Pin access: the step's own pin_access took 4 of its 6 minutes (run1: 235 unique instances, 1,901
# pins, 8 CPU-minutes on 2 threads), and the detailed router computes it again from the start. The
# global router then runs on the pins' shapes, as it did before ORFS added the call
# (docs/notes/flow-run-time.md).
source $::env(COMET_FLOW)/repair.tcl
proc repair_timing_helper { args } { comet_repair_setup }
proc pin_access { args } { puts "grt_repair: pin access left to the detailed router" }
