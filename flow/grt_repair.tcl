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

# Antennas: the step repairs them on the global routes, and the detailed router's own check found 2
# more, so its step ran a second pin access and routing (5.5 of its 22 minutes). A 20 % margin on the
# ratios here leaves fewer to the router (none in one run, 3 in the next, docs/notes/flow-run-time.md);
# what it finds, it still repairs.
rename repair_antennas comet_repair_antennas
proc repair_antennas { args } { comet_repair_antennas {*}$args -ratio_margin 20 }
