# Timing repair for comet_rx_logic, used after the clock tree (post_cts.tcl) and, in place of the
# stock helper, after global routing (grt_repair.tcl). Both sessions load both corners.
#
# Setup: the worst 5 % of violating endpoints, at most 300 moves, no last gasp, at SETUP_SLACK_MARGIN.
# (The cdr_mm loop path was several ck125 periods long in RTL, docs/notes/flow-cdr-loop-path.md, and
# unbounded, the stock repair ran for over ten minutes a step without gain.)
# Hold is not repaired in these sessions: see hold_fast.tcl, run once after the clock tree with the
# fast corner alone.
proc comet_repair_setup {} {
  log_cmd repair_timing -setup -setup_margin $::env(SETUP_SLACK_MARGIN) -repair_tns 5 \
    -skip_last_gasp -max_iterations 300 -match_cell_footprint -verbose
}
