# comet_rx_logic through OpenROAD-flow-scripts on sky130hd.
# Used as DESIGN_CONFIG by flow/bench.py (make -C $FLOW_HOME DESIGN_CONFIG=.../flow/config.mk);
# WORK_HOME is the bench's run folder, so nothing is written into the repository.

COMET_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
COMET_ROOT := $(patsubst %/,%,$(dir $(COMET_FLOW)))
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = comet_rx_logic
export DESIGN_NICKNAME = comet_rx_logic
export PLATFORM        = sky130hd

# RTL, read by Yosys's built-in read_slang (ORFS's SystemVerilog path, SYNTH_HDL_FRONTEND = slang).
export VERILOG_FILES = $(sort $(wildcard $(COMET_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
# -noabc: Yosys's generic `synth` skips its own `abc -fast` pass; the flow's ABC mapping to the
# Liberty cells still runs. Yosys's count: 5,743 cells, 48,700 um2 with it; 3,980 cells, 38,000 um2
# without (the same RTL and flow): 44 % more cells.
export SYNTH_ARGS = -noabc
# ABC maps each of these modules on its own. Mapped whole, the design's deepest cone set the delay that
# ABC kept every other cone within, and it filled the slack with ripple chains: at the slow corner
# before placement the worst ck125 paths went from -0.8 ns to +0.1 ns. Instances in them are named
# with '/' (u_cdr/freq), the rest with '.' (u_gearbox.data16_q). The names are slang's, module$instance.
export SYNTH_KEEP_MODULES = cdr_mm$$comet_rx_logic.u_cdr bringup_seq$$comet_rx_logic.u_seq \
  prbs7_check$$comet_rx_logic.u_prbs offset_cal$$comet_rx_logic.u_cal pi_decode$$comet_rx_logic.u_pi \
  regs$$comet_rx_logic.u_regs centre_train$$comet_rx_logic.u_centre \
  dlev_track$$comet_rx_logic.u_cdr.u_dlev
# No adder map: the platform's map turns every adder into fa_1/ha_1 chains that ABC cannot restructure
# (1.3 ns on the routed worst path at the slow corner, docs/notes/flow-setup-attempts.md).
export ADDER_MAP_FILE :=
# ABC's delay target: ck250's period, the shortest clock. ORFS passes it to abc -D, but the speed
# script does not read it (a netlist made with 2000 was the same; docs/notes/flow-abc-per-module.md).
export ABC_CLOCK_PERIOD_IN_PS = 4000

export SDC_FILE  = $(COMET_FLOW)/constraint.sdc
# SDC_FILE is unset in later steps: the post-CTS hook reads the constraints under this name.
export COMET_SDC = $(COMET_FLOW)/constraint.sdc

# ck125 leaves its divider register through a named clock buffer (ck125_gate), inserted before the
# floorplan, so that its generated clock sits on a gate and not on the register's own output
# (CTS stops on a generated clock defined at a divider's output).
export PRE_SYNTH_TCL = $(COMET_FLOW)/ck125_gate.tcl

# Timing repair at both library corners: setup in the flow's sessions, which load both; hold once,
# after the clock tree, in a session with the fast corner alone (post_cts.tcl, hold_fast.tcl): with
# both loaded, the divided clock ck125 carries the slow corner's latency to its divider at the fast
# corner too (docs/notes/flow-hold-mixed-corners.md).
# ss 100 C 1.60 V is slower than the lane's slow corner (1.71 V, 125 C: no Liberty at that point),
# ff -40 C 1.95 V faster than its fast corner (1.89 V, -40 C).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# 100 ps over-repair of hold, 250 ps of setup: room for the gap between the repair's placement
# parasitics (hold is not repaired after global routing) and the routed, extracted timing of the bench.
# With centre_train in, 50 ps left dLev's adder 80 ps short after routing, 250 ps 51 ps short; dLev's
# accumulator is now a kept module of its own (docs/notes/flow-centre-train-timing.md).
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.25

# Port budgets follow the clock tree: no repair inside CTS; the hook marks the tree built, reads the
# constraints again (at_mean_arrival gives -reference_pin now), repairs and legalises.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(COMET_FLOW)/post_cts.tcl

# Repair effort: the cdr_mm loop path was about five ck125 periods long at the slow corner
# (docs/notes/flow-cdr-loop-path.md) and no move closed it. After the tree and after global routing
# the setup repair is flow/repair.tcl (worst 5 % of endpoints, at most 300 moves);
# the floorplan's setup-only pass works on the worst 5 % without the last gasp. This bounds the run
# time only: the bench times the routed block itself.
export COMET_FLOW
export PRE_GLOBAL_ROUTE_TCL = $(COMET_FLOW)/grt_repair.tcl
# The router's antenna passes reuse its pin access (flow/drt_antenna.tcl).
export PRE_DETAIL_ROUTE_TCL = $(COMET_FLOW)/drt_antenna.tcl
export TNS_END_PERCENT = 5
export SKIP_LAST_GASP  = 1

# Port buffers: buf_2 (the SDC's driver and about 10 fF of load each side). Left to choose,
# buffer_ports took clkdlybuf4s15_1, a delay cell of 0.53 ns at the slow corner, and the repair's
# footprint rule (MATCH_CELL_FOOTPRINT, the platform's) kept it: -0.78 ns on data8 -> data16 in run1
# (docs/notes/flow-run-time.md).
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2
# data8 and err8 are not buffered at all (flow/place_ports.tcl).
export PRE_GLOBAL_PLACE_TCL = $(COMET_FLOW)/place_ports.tcl

# Small block, ports on all sides; 40 % utilisation leaves room for hold buffers and routing. The
# placement density is below the platform's 0.60 and the global router keeps more tracks free
# (fastroute.tcl), to start detailed routing with fewer violations.
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.50
export FASTROUTE_TCL    = $(COMET_FLOW)/fastroute.tcl

# Fixed seed for the detailed router (global placement is deterministic).
export OR_SEED = 7

# `make lvs` fails on this ORFS install: the bench neither runs nor counts it.
