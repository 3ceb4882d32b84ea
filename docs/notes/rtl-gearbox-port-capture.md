# RTL: gearbox word registers too slow at the port

**Failure.** In the routed block at ss 100 C 1.60 V (flow bench, attempt 3), data8 -> u_gearbox.data16
failed setup by 0.57 ns and data8 -> u_gearbox.data_lo by 0.42 ns, on every bit of both words.

**Cause.** The block interface leaves 1.0 ns between the words' arrival and ck250's edge; less 0.2 ns
of uncertainty, the 0.32 ns port buffer (buf_2), the derate on the clock and the flop's 0.3 ns setup,
about 0.1 ns is left for anything else. The word registers had an asynchronous reset and an enable,
and sky130hd has no enable flop with a reset, so each bit went port -> buffer -> mux2 (0.63 ns) or
an AOI pair -> dfrtp.

**Fix.** The word registers (data_lo, err_lo, data16_q, err16_q) have no reset, so Yosys maps them to
the enable flop sky130_fd_sc_hd__edfxtp_1 and the port reaches its D with no gate in front. Its setup
at the slow corner is 0.52 ns, 0.2 ns more than dfrtp's, against the 0.63 ns mux it removes. A reset
flag (`loaded`, set with the first pair) gates data16 and err16, so they read 0 in reset and until
the first pair, as before. The gate sits on the ck250 -> ck125 paths, which have 4 ns and ck125's
later clock, and `loaded` shares the words' multicycle hold exception in flow/constraint.sdc (it
changes only where ck125 falls). No latency changed.

With the port buffer still in place (attempt 4) the port paths failed by 0.06 ns, so data8 and err8
are no longer buffered at the port (flow/place_ports.tcl).

A plain register at the port and the pairing behind it was the other way, but it delays the later
word of each pair by one ck250 period, half a ck125 cycle of loop latency, which the vote's own
register had already used (docs/notes/rtl-sum-and-decision.md).
