# flow: power figure lost the words' activity at the gearbox's enable flops

**Failure.** After the gearbox's word registers became enable flops (sky130_fd_sc_hd__edfxtp_1,
docs/notes/rtl-gearbox-port-capture.md), the flow bench's power fell from 3.47 mW (attempt 3) to
1.24 mW (attempt 6), and its combinational part from 2.23 mW to 0.03 mW.

**Cause.** The bench sets the words' activity on data8 and err8 and lets OpenSTA propagate the rest.
OpenSTA passes a plain flop's D activity on to its Q, but carries none through edfxtp, whose next
state depends on its enable; everything behind the gearbox was left at no activity.

**Fix.** flow/bench.py sets the outputs of the gearbox's word registers to the words' 0.5, as a plain
flop passes it on. On attempt 6's routed block at tt 25 C 1.80 V this gives 2.27 mW (1.14 pJ/bit).
The figure is a model of PRBS traffic for the datasheet, not a row.
