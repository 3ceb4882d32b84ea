#!/bin/sh
# Builds the offset bench's co-simulation module, in the run's folder (the deck's working folder):
# Icarus compiles benches/offset_cal_cosim.sv (it carries the timescale, so it comes first) with
# rtl/offset_cal.sv of the tree under test, into offset_cal_cosim.vvp, which the deck's d_cosim
# (simulation = "ivlng") loads. Only when that worked does it write offset_cosim_built.cir, which the
# deck sources: a missing file ends ngspice with an error, so a module that cannot be built fails the
# run (and never leaves d_cosim waiting on a file that is not there).
# Usage (from benches/offset.sp): sh ROOT/benches/offset_cosim_build.sh ROOT
set -e
root=$1
rm -f offset_cal_cosim.vvp offset_cosim_built.cir
if ! iverilog -g2012 -o offset_cal_cosim.vvp "$root/benches/offset_cal_cosim.sv" "$root/rtl/offset_cal.sv"; then
  echo "ERROR: offset: iverilog could not build offset_cal_cosim.vvp from $root/rtl/offset_cal.sv"
  exit 1
fi
printf '* offset_cal_cosim.vvp built\n.control\nset offset_cosim_built\n.endc\n' > offset_cosim_built.cir
