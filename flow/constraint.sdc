# comet_rx_logic: constraints for the flow (sky130hd) and for the bench's timing of the routed block.
#
# Clocks: ck250 from clkdiv4 (4 ns); ck125 = ck250 / 2 from clkdiv2's register, declared on the clock
# buffer after it (ck125_gate, inserted by flow/ck125_gate.tcl). Port budgets count from the mean clock
# arrival at the registers (at_mean_arrival: '-clock CLK' before the tree, a -reference_pin after it).
# Times in ns, loads in pF (the Liberty units of sky130_fd_sc_hd).

current_design comet_rx_logic
source /opt/signoff/sdc.tcl

set built [expr {[info exists ::clock_tree_built] && $::clock_tree_built}]

# ---- clocks -----------------------------------------------------------------------------------------
# ck250: clkdiv4's 250 MHz word clock, 50 % duty (block interfaces, clkdiv4).
create_clock -name ck250 -period 4.0 -waveform {0 2.0} [get_ports ck250]

# ck125: divide by 2 of ck250, on the buffer after the divider register. Before the buffer exists (the
# one read of the Yosys netlist ahead of the hook) the register's own output stands in.
set ck125_pin [get_pins -quiet ck125_gate/X]
if {![llength $ck125_pin]} {
  set ck125_pin [get_pins -of_objects [get_nets ck125] -filter "direction==output"]
}
create_generated_clock -name ck125 -source [get_ports ck250] -divide_by 2 $ck125_pin

# The port ck125 forwards the clock to the register port's master (rtl/README: the register port's
# clock); its own generated clock makes the forwarded edge explicit. Only once the tree is built: on
# the same net as ck125 before it, the tree builder stops (CTS-0114, docs/notes/flow-ck125-gate.md).
if {$built} {
  create_generated_clock -name ck125_out -source $ck125_pin -divide_by 1 [get_ports ck125]
  set_propagated_clock [all_clocks]
}

# 200 ps setup: the lane's clock path jitter into clkdiv4 (RJ 14 sigma 140 ps at 1e-12) and CDR steps;
# 50 ps hold.
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# 5 % on cells and nets, early and late (on-chip variation around each Liberty corner).
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---- drivers and loads --------------------------------------------------------------------------------
# Inputs from the deserialisers, clkdiv4 and the register port's master: a buf_2 each (clocks too).
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
# Outputs: the code inputs of the DACs, CTLE and interpolator switches and their wiring, about 10 fF.
set_load 0.01 [all_outputs]

# ---- deserialiser words: data8, err8 on ck250 rising ------------------------------------------------------
# Block interfaces (clkdiv4): the even deser4 loads at a ck0 edge, the odd one 0.5 ns later (ld180 at
# the next ck180 edge); ck250 rises 1.5 ns after the even load. At ck250's edge the words are stable
# from 1.0 ns before (odd load) to 2.5 ns after (the next even load, 4 ns after the last).
#  -max 3.0: words arrive 1.0 ns before the edge (4.0 - 1.0);
#  -min 1.0: they change 2.5 ns after it; 1.5 ns of it are left for the logic's ck250 tree and
#            deser4's clock-to-q spread, which these budgets from the registers' mean clock do not see.
set words [get_ports {data8[*] err8[*]}]
set_input_delay {*}[at_mean_arrival ck250] -max 3.0 $words
set_input_delay {*}[at_mean_arrival ck250] -min 1.0 $words

# ---- register port (APB style) on ck125 -----------------------------------------------------------------
# The master is clocked by ck125 (the port ck125). Its outputs arrive within 2.0 ns of the 8 ns cycle and
# hold 0.2 ns; prdata and pready are due 2.0 ns before its next edge (its setup and the wire), and may
# change at once after an edge. prdata is combinational from paddr and psel: 4 ns for the read mux.
set apb_in [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set_input_delay {*}[at_mean_arrival ck125] -max 2.0 $apb_in
set_input_delay {*}[at_mean_arrival ck125] -min 0.2 $apb_in
set apb_out [get_ports {prdata[*] pready}]
set_output_delay {*}[at_mean_arrival ck125] -max 2.0 $apb_out
set_output_delay {*}[at_mean_arrival ck125] -min 0.0 $apb_out

# ---- codes and status to the analog blocks, on ck125 -------------------------------------------------------
# Registered codes, static between steps: half the ck125 cycle (4 ns) is kept for the wires to the
# DACs, CTLE and interpolator and for their switches; they may change right after the edge.
set codes [get_ports {ctle1_code[*] ctle2_code[*] isgn qsgn w[*] pi_code[*] trim_e[*] trim_o[*]
                      thr_e[*] thr_o[*] cal ready fault state[*] fault_cause[*]}]
set_output_delay {*}[at_mean_arrival ck125] -max 4.0 $codes
set_output_delay {*}[at_mean_arrival ck125] -min 0.0 $codes

# ---- rstb: asynchronous ----------------------------------------------------------------------------------
# Asserted at any time; its release is synchronised to ck250 by two flops (rs250) before it resets
# anything else. Its own budget: 4 ns (one ck250 period) from the port to the synchroniser, no hold.
# (The input delay only names its clock; the max delay below sets the budget.)
set_input_delay {*}[at_mean_arrival ck250] 0.0 [get_ports rstb]
set_max_delay 4.0 -ignore_clock_latency -from [get_ports rstb]
set_false_path -hold -from [get_ports rstb]

# ---- gearbox to ck125 ---------------------------------------------------------------------------------------
# data16/err16 change only at ck250 edges where ck125 falls (gearbox_2to1: enabled when ph = 1), so the
# ck250 edge that coincides with a ck125 rising edge launches nothing into them. Hold is judged against
# the next real change, one ck250 period after the ck125 capture: move the launch edge one ck250 period.
# Setup stays as timed (launch 4 ns before the capture).
# The gearbox's `loaded` flag, which gates them, is set only at such an edge too.
set_multicycle_path -hold 1 -start \
  -from [get_cells {u_gearbox.data16_q* u_gearbox.err16_q* u_gearbox.loaded*}] -to [get_clocks ck125]
