# ctle: offset 3 sigma 21 mV in the cold at ss and at ff with passives high at codes 8/8 (crossed corners; met at the defaults 12/12)

**Failure.** At ss, 1.71 V, -40 C, passives high, the ctle_offset bench (ctle1 -> ctle2 at codes 8/8,
64 copies, kit mismatch at seed 1) gives offset_3sigma_mv = 21.20 (7.07 mV rms, largest copy 21.1 mV)
against the 20 mV that the half-eye budget takes (design review F3; proposed row ctle_offset), and ff,
1.89 V, -40 C, passives high gives 21.27 mV (comet.crossed, crossings ss_cold and ff_rchigh, schematic;
run of 2026-12-20, see docs/crossed-corners.md). At the sign-off corners the
same deck gives 17.9 to 19.6 mV over two seeds each (signoff sim, copy of the configuration with the
row ctle_offset, tt / ss / ff, samples 1 and 2): met, with 2 % margin at worst.

**Cause.** The offset follows the data path's DC gain, which rises in the cold: the ctle bench's DC gain
at code 0 is 3.8 dB at ss_cold and 3.4 dB at ff_rchigh (both cold, passives high) against 2.4 dB at
tt and -0.5 dB at ff, 125 C, 1.71 V (where the offset is
4.8 mV rms, 14.4 mV 3 sigma). The input pairs' threshold mismatch, the largest part (docs/notes/
ctle-offset-budget.md), goes through that gain untrimmed.

**Fix.** Not mended: owner of blocks/ctle1.spice and blocks/ctle2.spice (gain held over temperature by
the bias, as the architecture's h0 window also asks, or a trim of ctle2's loads). The 64-copy figure is
good to about 9 % (one standard error), so the sign-off corners' 19.6 mV may also read over 20 mV on
another draw (signoff --seed).

At codes 13/13 (the register defaults that docs/notes/ctle-default-codes-h0.md proposes) the same deck
gives 12.6 to 14.4 mV at tt / ss / ff over two seeds each (signoff sim, a copy of the deck written with
--code1 13 --code2 13; not run at the crossed corners).

**Later: met at the new register defaults.** With the CTLE register defaults at 12/12 (more boost,
less DC gain than 8/8; docs/notes/ctle-default-codes-h0.md) the same deck gives 16.06 mV at ss,
-40 C and 16.73 mV at ff with passives high (comet.crossed, crossings ss_cold and ff_rchigh, seed 1,
at commit adf7696; docs/crossed-corners.md): under the 20 mV. No block was changed for it.
