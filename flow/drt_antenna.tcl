# PRE_DETAIL_ROUTE_TCL hook: the detailed-routing step's antenna passes keep the router's pin access.
#
# When the router's own check finds antenna violations after routing, the step inserts diodes and
# routes again, and each new routing computed the pin access of every instance from the start
# (3.8 CPU-minutes on two threads, for 4 diodes). From the second routing on the router runs without
# its pin access pass: it then reached 0 violations in the same iterations, and the routed block came
# out the same (equal DEF and SPEF, docs/notes/flow-logic-cost.md).
rename detailed_route comet_detailed_route
set ::comet_routings 0
proc detailed_route { args } {
  incr ::comet_routings
  if { $::comet_routings > 1 } {
    lappend args -no_pin_access
  }
  return [comet_detailed_route {*}$args]
}
