# clkdiv: ld0 arrived too late for the even load at the slow corner

**Failure.** In the first cut of clkdiv4, ld0 was decoded as nor(a, b) after the two counter
flip-flops (series p 2.52 um each into about 20 fF), and the load register's ldb inverter in deser4
was minimum. ld0 rose 364 ps after ck0 falling at ss, leaving 136 ps before the ck0 rising edge at
which the even nibble loads. The even load register then missed every load after the reset: q3..q0
never changed again and the bench found no clock-to-q to time (deser hand-off bench, the pytest deser
test's deck, ss, schematic). At tt the same cut read the right words, with ld0 218 to 288 ps after ck0
falling.

**Cause.** A flip-flop delay and a gate in series after ck0 falling: the counter flip-flop, slow on a
rising slave node (see the design note "deser: the first flip-flop was slow on a rising slave node"),
then the NOR with its series p pair, slowest on a rising ld0. The load register also needs ld well
before its edge, since ld must pass the ldb inverter and the hold mux before the master closes.

**Fix.** ld0 is now registered: a third flip-flop on ck0 falling takes nor(bb, a), the state before
00, so ld0 follows ck0 falling by one flip-flop delay and no gate. The flip-flops got the faster slave
(see the design note "deser: the first flip-flop was slow on a rising slave node"), clkdiv4's ck0
inverters went to 3x minimum and deser4's ldb inverter to 2x. ld0 now follows ck0 falling by 185-198 /
244-257 / 147-156 ps and the bit order holds at tt / ss / ff (same bench). The load register's own
need for early ld was met separately (see the design note "deser: the load register needed ld too
early").
