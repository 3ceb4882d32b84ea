# POST_CTS_TCL hook (SKIP_CTS_REPAIR_TIMING = 1): port budgets follow the built tree.
# The constraints are read again with the tree marked built, so at_mean_arrival gives each port budget
# a -reference_pin at the registers' mean clock arrival; then setup repair and legalisation in this
# session (both corners), and hold repair in a child session with only the fast Liberty
# (hold_fast.tcl), whose result becomes the step's 4_1_cts.odb. SDC_FILE is unset here: the path
# comes as COMET_SDC.
#
# Hold is not repaired here: with both corners loaded, ck125 (divided from ck250 inside the block)
# carries the slow corner's latency up to its divider at the fast corner too, 1.6 ns late, and the
# repair padded port paths that the one-corner timing finds 1.4 ns clear
# (docs/notes/flow-hold-mixed-corners.md).
set ::clock_tree_built 1
read_sdc $::env(COMET_SDC)
estimate_parasitics -placement
source $::env(COMET_FLOW)/repair.tcl
comet_repair_setup
detailed_placement
check_placement -verbose

# Hold at the fast corner alone. The child reads this block, repairs hold, legalises and writes the
# step's result; this session writes the constraints and ends before ORFS would write its own block.
set setup_db $::env(RESULTS_DIR)/4_1_cts_setup.odb
write_db $setup_db
set ::env(COMET_HOLD_IN)  $setup_db
set ::env(COMET_HOLD_OUT) $::env(RESULTS_DIR)/4_1_cts.odb
set hold_log $::env(LOG_DIR)/4_1_cts_hold_fast.log
if {[catch {exec $::env(OPENROAD_EXE) -no_init -no_splash -threads $::env(NUM_CORES) \
              -exit $::env(COMET_FLOW)/hold_fast.tcl > $hold_log 2>@1} err]} {
  error "post_cts: hold repair at the fast corner failed ($err); see $hold_log"
}
puts [exec grep -E {^hold_fast:|RSZ-00(32|33|46)} $hold_log]
if {[catch {exec grep -q {\[ERROR} $hold_log}] == 0} {
  error "post_cts: hold repair at the fast corner reported an error; see $hold_log"
}
file delete $setup_db
orfs_write_sdc $::env(RESULTS_DIR)/4_cts.sdc
exit 0
