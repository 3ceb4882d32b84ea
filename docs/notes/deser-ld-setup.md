# deser: the load register needed ld too early

**Failure.** With ld0 registered (see the design note "clkdiv: ld0 arrived too late for the even load
at the slow corner"), the windows at the pins were all above 150 ps (ld0 to the ck0 rising load edge:
249 ps at ss), but the load register itself needed ld to rise 220 ps before ck rising at ss and 140 ps
at tt (scratch flip-flop requirement bench: one deser4, ld stepped against ck rising in 20 ps steps,
schematic). That left about 30 ps of real setup slack at ss.

**Cause.** The load flip-flops ran on ckb and ckd, one and two inverters after the ck pin, so their
masters closed about 40 to 90 ps after the pin edge. Before that, a rising ld has to pass the ldb
inverter, win against the hold path of the mux until ldb falls, and cross the mux and master
transmission gates.

**Fix.** The load register now runs on ckf, ck delayed by six inverters (238 / 311 / 190 ps after the
pin at tt / ss / ff, scratch clock-delay deck). This moves the load edge towards the middle of the
windows it samples: at ss, s3..s0 and ld last change about 0.55 to 0.6 ns before ckf rises and next
change about 0.35 to 0.43 ns after it, and the capture by ck250 still has 0.86 ns of setup. The ld
setup requirement is now 20 / 80 / 0 ps and the ld hold requirement 100 / 240 / 80 ps at tt / ss / ff
(requirement bench), against pin windows of 302 / 243 / 344 ps and 685 / 744 / 647 ps (deser hand-off
bench). A first step of four inverters gave 140 ps at ss.
