# RTL: hold repair on the ck125 reset synchroniser slowed the gearbox's resets

**Failure.** In attempts 4 and 5 of the flow (docs/notes/flow-setup-attempts.md) the recovery of the
gearbox's registers (u_gearbox.ph, u_gearbox.loaded, clkdiv2) from rs250[1] failed setup at
ss 100 C 1.60 V by 1.00 and 1.14 ns, behind four hold buffers (dlygate4sd3_1, 1.1 ns each there).

**Cause.** rs125, the ck125 synchroniser of the reset's release, was cleared by rs250[1]. That made
a ck250 -> ck125 path into rs125's reset pins whose removal check falls at the same edge, with ck125
about 1 ns behind ck250 at the fast corner. The fast-corner hold repair padded rs250[1]'s net ahead of
the branch, so the gearbox's reset pins on the same net took the delay too. In attempt 3 the same
padding had landed on rs125's branch alone.

**Fix.** rs125 is cleared by the port rstb itself (rtl/comet_rx_logic.sv). ck125 has no edge until
clkdiv2 leaves reset with rstb250, so rs125 releases at the same ck125 edges as before, and its reset
pins are now on the port's path (its own 4 ns budget, no hold check), not on a ck250 register's.
