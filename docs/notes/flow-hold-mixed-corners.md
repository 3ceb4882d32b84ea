# flow: hold repaired against the slow corner's clock latency

**Failure.** The routed block of the flow's last run (sky130hd, setup and hold repaired with both
Liberty corners in one session, CORNERS = slow fast) carried 52 hold buffers (dlygate4sd3_1, about
1.2 ns each at ss 100 C 1.60 V), several in series on the register-port inputs: paddr[2] passed two
of them before it reached the register file's decoder, and u_regs.ovr_cal_en's setup was -4.36 ns at
the slow corner. The post-CTS hold repair had found 18 violating endpoints; the bench's one-corner
timing of the same block later showed 1.37 ns of hold slack on paddr[2] -> u_regs.dlev_step_sel[1]
at the fast corner. (The instance names run to hold3848: OpenROAD's counter is shared with the other
cells the flow inserts, so the name is not a count.)

**Cause.** ck125 is ck250 divided inside the block (clkdiv2's register, then ck125_gate). With both
corners loaded, OpenSTA gives the generated clock the slow corner's source latency up to its divider
at the fast corner too. On the clock-tree step's block (placement parasitics) at ff -40 C 1.95 V:

| session | ck125 source latency (rise, late) | hold paddr[2] -> prdata[12] | hold paddr[2] -> u_regs.dlev_step_sel[1] |
|---|---|---|---|
| both corners, fast corner reported | 2.56 ns | 0.12 ns | 1.37 ns |
| fast Liberty alone | 0.97 ns | 1.71 ns | 1.37 ns |

The register port's read path (paddr and psel through the read mux to prdata, output budget -min 0
at ck125's mean arrival) looked 1.6 ns tighter than it is, so the repair padded paddr and psel, and
the pads then sat on every register-file path those inputs feed. The sign-off tool's notes on closing name this trap.

**Fix.** Hold is repaired once, after the clock tree, in an OpenROAD session with the fast Liberty
alone (flow/hold_fast.tcl, run by flow/post_cts.tcl as a child on the block the setup repair left;
its block becomes the step's 4_1_cts.odb). Setup is still repaired in the flow's two-corner
sessions, where the slow corner's own latencies are right. The repair after global routing is
setup only: in its two-corner session, a hold repair would pad the same paths again. The bench
checks hold at both corners, one corner a session, on the routed block with its SPEF.
