# Hold repair for comet_rx_logic in a session of its own with only the fast Liberty loaded
# (ff -40 C 1.95 V), run by post_cts.tcl as a child openroad on the block it has just written.
#
# Why a session of its own: with both corners in one session (CORNERS = slow fast), OpenSTA gives the
# divided clock ck125 the slow corner's latency up to its divider (ck250 tree, clkdiv2's register,
# ck125_gate) at the fast corner too, so the ck125 side of every ck250 <-> ck125 and port path is
# timed about 1 ns late there, and the flow repaired hold misses that the one-corner sign-off does not
# see (docs/notes/flow-hold-mixed-corners.md). Here the fast corner's latencies are its own.
#
# In:  COMET_HOLD_IN (odb), COMET_HOLD_OUT (odb), COMET_SDC, HOLD_SLACK_MARGIN, and ORFS's step
#      environment (PLATFORM_DIR, DONT_USE_CELLS, FAST_LIB_FILES ...), inherited from the parent.
# Setup is not judged here (one corner); the hold repair keeps the fast corner's setup, and the
# setup repair after global routing and the bench's slow-corner session judge the rest.

foreach lib $::env(FAST_LIB_FILES) { read_liberty $lib }
read_db $::env(COMET_HOLD_IN)
source $::env(PLATFORM_DIR)/setRC.tcl
set_dont_use $::env(DONT_USE_CELLS)

set ::clock_tree_built 1
read_sdc $::env(COMET_SDC)
estimate_parasitics -placement

puts "hold_fast: worst hold slack before [sta::format_time [sta::worst_slack_cmd min] 4] ns (fast corner alone)"
repair_timing -hold -hold_margin $::env(HOLD_SLACK_MARGIN) -match_cell_footprint -verbose
set pad [expr {[info exists ::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT)] ? $::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT) : 0}]
set_placement_padding -global -left $pad -right $pad
detailed_placement
check_placement -verbose
estimate_parasitics -placement
puts "hold_fast: worst hold slack after [sta::format_time [sta::worst_slack_cmd min] 4] ns (fast corner alone)"
write_db $::env(COMET_HOLD_OUT)
