#!/usr/bin/env python3
"""flow: comet_rx_logic through OpenROAD-flow-scripts (sky130hd) to 6_final, then its figures.

Run from the project's root: python3 flow/bench.py. Works in $SIGNOFF_DIR when set, else in
build/flow/; the flow's WORK_HOME is orfs/ under it (make is incremental: a finished run is reused).

Figures (one "name = value" a line):
  setup_slack_ns, hold_slack_ns  worst over the slow (ss 100 C 1.60 V) and fast (ff -40 C 1.95 V)
                                 Liberty corners, from an OpenSTA session per corner (one corner
                                 loaded) on 6_final.odb with the flow's extracted 6_final.spef and
                                 flow/constraint.sdc read with the tree built (-reference_pin budgets)
  drc_violations                 the detailed router's count after its last iteration
  area_um2, core_area_um2        die and core area of 6_final
  cells                          standard cells of 6_final without taps, fill and decaps
  synth_cells                    Yosys's cell count (SYNTH_ARGS = -noabc)
  power_mw, energy_pj_per_bit    typical Liberty (tt 25 C 1.80 V), routed parasitics; activity: the
                                 clocks at 250 and 125 MHz, data8/err8 toggling 0.5 a ck250 cycle
                                 (PRBS words) and so the gearbox's word registers, the register port
                                 and rstb quiet, the rest propagated; energy per bit at 2 Gb/s =
                                 power / 2e9
  flow_wall_s, flow_cpu_s        the flow's make, this run (0 work when reused)

A failed or unread step exits non-zero and prints no figure for what it could not read.
The flow's `make lvs` fails on this install; it is neither run nor counted.
"""
import json
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIB = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {"slow": LIB / "sky130_fd_sc_hd__ss_100C_1v60.lib",
           "fast": LIB / "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
TYPICAL = LIB / "sky130_fd_sc_hd__tt_025C_1v80.lib"
# Flow threads: at most two, and no more than the cores the sign-off tool gave the bench
# (OMP_NUM_THREADS, one). The router's CPU time grows with its threads for the same routed block
# and the same figures: 23.5 CPU-minutes on two, 33 on three, 36 on four (CI), 47 on six. On two
# threads the flow takes about 14 minutes of wall time (docs/notes/flow-logic-cost.md).
CORES = max(1, min(2, len(os.sched_getaffinity(0)), int(os.environ.get("OMP_NUM_THREADS") or 2)))
BITRATE = 2e9

# Absolute: make runs in FLOW_HOME, where a relative WORK_HOME would land.
WORK = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
ORFS = WORK / "orfs"
SUB = "sky130hd/comet_rx_logic/base"
RESULTS, LOGS, REPORTS = (ORFS / d / SUB for d in ("results", "logs", "reports"))


def fail(msg):
    print(f"flow bench: {msg}", file=sys.stderr)
    sys.exit(1)


def run_flow():
    """make finish in WORK_HOME; returns wall and CPU seconds of the make."""
    ORFS.mkdir(parents=True, exist_ok=True)
    cmd = ["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
           f"WORK_HOME={ORFS}", f"NUM_CORES={CORES}", "finish"]
    t0 = time.time()
    c0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(WORK / "flow.log", "w") as log:
        rc = subprocess.call(cmd, stdout=log, stderr=subprocess.STDOUT)
    c1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.time() - t0
    cpu = (c1.ru_utime - c0.ru_utime) + (c1.ru_stime - c0.ru_stime)
    if rc != 0:
        fail(f"make finish exited {rc}; see {WORK / 'flow.log'}")
    for f in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (RESULTS / f).is_file():
            fail(f"the flow left no {f}")
    return wall, cpu


def openroad(name, tcl):
    """One openroad session on one thread; returns its output."""
    script = WORK / f"{name}.tcl"
    script.write_text(tcl)
    p = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                       capture_output=True, text=True, cwd=WORK)
    (WORK / f"{name}.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0 or "[ERROR" in p.stdout + p.stderr:
        fail(f"openroad {name} failed; see {WORK / (name + '.log')}")
    return p.stdout


def load(lib):
    return f"""read_liberty {lib}
read_db {RESULTS / '6_final.odb'}
set ::clock_tree_built 1
read_sdc {FLOW / 'constraint.sdc'}
read_spef {RESULTS / '6_final.spef'}
"""


def corner_timing(corner, lib):
    out = openroad(f"sta_{corner}", load(lib) + f"""
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded > {WORK}/setup_{corner}.rpt
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded > {WORK}/hold_{corner}.rpt
report_check_types -max_slew -max_capacitance -violators > {WORK}/drv_{corner}.rpt
check_setup -verbose > {WORK}/check_setup_{corner}.rpt
# Failing register D pins grouped by register name (bits and Yosys's cell suffix dropped): worst slack
# and count of failing bits, worst first, so that the RTL can be cut where setup fails.
set worst [dict create]
set count [dict create]
foreach pin [get_pins -of_objects [all_registers] -filter "direction==input"] {{
  if {{[get_property $pin lib_pin_name] ni {{D}}}} continue
  set slack [get_property $pin slack_max]
  if {{$slack eq "" || $slack == "INF" || $slack >= 0}} continue
  regsub {{(\\[[0-9]+\\])?(\\$.*)?/D$}} [get_full_name $pin] {{}} reg
  dict incr count $reg
  if {{![dict exists $worst $reg] || $slack < [dict get $worst $reg]}} {{ dict set worst $reg $slack }}
}}
set out [open {WORK}/setup_regs_{corner}.rpt w]
puts $out "# register (D pins failing setup at the {corner} corner): worst slack ns, failing bits"
foreach {{reg slack}} [lsort -real -stride 2 -index 1 $worst] {{
  puts $out [format "%-40s %8.3f %4d" $reg $slack [dict get $count $reg]]
}}
close $out
puts "RESULT setup [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "RESULT hold [sta::format_time [sta::worst_slack_cmd min] 4]"
""")
    got = dict(re.findall(r"^RESULT (\w+) (\S+)$", out, re.M))
    try:
        return float(got["setup"]), float(got["hold"])
    except (KeyError, ValueError):
        fail(f"no slack read at the {corner} corner")


def power_and_area():
    quiet = "psel penable pwrite paddr[*] pwdata[*] rstb"
    words = "u_gearbox.data_lo* u_gearbox.err_lo* u_gearbox.data16_q* u_gearbox.err16_q*"
    out = openroad("power_tt", load(TYPICAL) + f"""
set_power_activity -input -activity 0.5
set_power_activity -input_ports [get_ports {{{quiet}}}] -activity 0.0
# OpenSTA carries no activity through the gearbox's enable flops (edfxtp), which hold the words: their
# outputs get the words' own 0.5, as a plain flop passes it on.
set_power_activity -pins [get_pins -of_objects [get_cells {{{words}}}] -filter "direction==output"] \
  -activity 0.5
report_power > {WORK}/power_tt.rpt
set block [ord::get_db_block]
set die [$block getDieArea]
set core [$block getCoreArea]
set dbu [$block getDbUnitsPerMicron]
puts "RESULT die_um2 [expr {{double([$die dx]) * [$die dy] / $dbu / $dbu}}]"
puts "RESULT core_um2 [expr {{double([$core dx]) * [$core dy] / $dbu / $dbu}}]"
set n 0
foreach inst [$block getInsts] {{
  set m [[$inst getMaster] getName]
  if {{[regexp {{__(tapvpwrvgnd|fill|decap|diode)}} $m]}} continue
  incr n
}}
puts "RESULT cells $n"
""")
    got = dict(re.findall(r"^RESULT (\w+) (\S+)$", out, re.M))
    m = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", (WORK / "power_tt.rpt").read_text(), re.M)
    if m:
        got["power_w"] = m.group(4)
    try:
        return (float(got["power_w"]), float(got["die_um2"]), float(got["core_um2"]),
                int(got["cells"]))
    except (KeyError, ValueError):
        fail("no power, area or cell count read")


def drc_count():
    """The detailed router's violations after its last iteration (5_2_route log and metrics)."""
    log = LOGS / "5_2_route.log"
    if not log.is_file():
        fail("no detailed-routing log")
    counts = re.findall(r"Number of violations = (\d+)", log.read_text())
    metrics = LOGS / "5_2_route.json"
    if metrics.is_file():
        m = json.loads(metrics.read_text())
        keys = [k for k in m if k.endswith("route__drc_errors")]
        if keys:
            return int(m[keys[-1]])
    if counts:
        return int(counts[-1])
    fail("no violation count in the detailed router's log")


def synth_cells():
    stat = REPORTS / "synth_stat.txt"
    text = stat.read_text() if stat.is_file() else ""
    # with modules kept (SYNTH_KEEP_MODULES) each has its own count; the design's is the hierarchy's
    text = text.split("=== design hierarchy ===")[-1]
    m = re.search(r"^\s*(\d+)\s+\S+\s+cells$", text, re.M)
    if not m:
        fail("no cell count in synth_stat.txt")
    return int(m.group(1))


def main():
    os.chdir(ROOT)
    WORK.mkdir(parents=True, exist_ok=True)
    wall, cpu = run_flow()
    print(f"flow_wall_s = {wall:.0f}")
    print(f"flow_cpu_s = {cpu:.0f}")
    print(f"synth_cells = {synth_cells()}")
    print(f"drc_violations = {drc_count()}")
    setup, hold = [], []
    for corner, lib in CORNERS.items():
        s, h = corner_timing(corner, lib)
        print(f"setup_slack_{corner}_ns = {s:.3f}")
        print(f"hold_slack_{corner}_ns = {h:.3f}")
        setup.append(s)
        hold.append(h)
    print(f"setup_slack_ns = {min(setup):.3f}")
    print(f"hold_slack_ns = {min(hold):.3f}")
    power_w, die, core, cells = power_and_area()
    print(f"area_um2 = {die:.0f}")
    print(f"core_area_um2 = {core:.0f}")
    print(f"cells = {cells}")
    print(f"power_mw = {power_w * 1e3:.3f}")
    print(f"energy_pj_per_bit = {power_w / BITRATE * 1e12:.4f}")


if __name__ == "__main__":
    main()
