# flow: ABC relaxed every cone to the deepest one

**Failure.** With the platform's adder map gone (flow/config.mk, `ADDER_MAP_FILE` empty) the routed
block still missed setup at ss 100 C 1.60 V by 1.61 ns, and a comparator rewritten in RTL as a
log-depth tree came back from synthesis as a ripple chain of nine maj3 cells (7.4 ns at the slow
corner). Restructuring one path made others worse: after cutting cdr_mm's loop, the worst ck125 paths
moved to bringup_seq, prbs7_check and dLev, all within 0.3 ns of each other.

**Cause.** ORFS flattens the design and runs ABC once on it (abc_speed: `&nf` on the tt Liberty).
`&nf` maps for the least delay of the deepest cone and then recovers area on every other cone up to
that same delay. It knows neither the clocks nor the slow corner, so a cone that the flow needs at
half the depth is rebuilt as the cheapest chain that still fits under the deepest one. At tt the
worst cones all sat at 4.4 to 4.5 ns, the mark of this recovery. `ABC_CLOCK_PERIOD_IN_PS` has no
effect here, because the speed script has no `{D}` in it (the netlist with 2000 ps was identical).

**Fix.** `SYNTH_KEEP_MODULES` lists cdr_mm, bringup_seq, prbs7_check, offset_cal, pi_decode and
regs, so ABC maps each of them on its own and each cone is bounded by its own module's deepest one.
Instances in these modules are named with '/' (u_cdr/freq) in the netlist. gearbox_2to1 stays flat,
so the constraints' u_gearbox.data16_q pattern is unchanged.

OpenSTA at the slow corner on ORFS's synthesised netlist, before placement, with ideal clocks and no
wires, for the same RTL (the vote register in, offset_cal's input register in; build/h1/sta, not a
bench):

| synthesis | worst ck125 register | slack |
|---|---|---|
| flat | u_cdr.cdr_code | -0.77 ns |
| six modules kept | u_cdr/cdr_code | +0.11 ns |

Yosys's count rose from 5,184 cells (48,700 um2) to 5,458 (51,600 um2). With kept modules the
report has a count for each module, and flow/bench.py reads the design's total under "design
hierarchy". The routed figures are the flow bench's (docs/notes/flow-setup-attempts.md).
