# clkbuf: duty cycle 51.3 % at ff with weak cross-coupling

**Failure.** With cross-coupling only after stage 3, and weak (N 1 / P 2 um against stage 3's
N 3 / P 6), ck0's duty cycle was 49.5 % at ss, 50.8 % at tt and 51.3 % at ff (benches/pi.sp, worst
code, schematic). Design review R7 asks 50 +- 1 %.

**Cause.** Both chains are alike and fed antiphase, so ck0's rising edge comes from a rising-input
delay and its falling edge from a falling-input delay through the same four inverters. The two
differ by the chain's pull-up to pull-down imbalance, which moves with the corner (P/N strength at
-40 C against 125 C): 1.8 % of spread, too wide to centre into +-1 % with the P/N ratio alone.

**Fix.** Stronger back-to-back inverters after stage 3 (N 2 / P 4) and a second pair at the clocks
themselves (N 2 / P 4, a third of the driver). A falling ck0 is then pushed by ck180's rising edge as
well, so both edges of each phase come mostly from rising-edge delays and the imbalance cancels. The
clock buffer alone with ideal sines (scratch deck, threshold 0.9 V) gave 49.5 to 49.9 % at ff and 48.9
to 49.5 % at ss with it. Full bench (benches/pi.sp, schematic), worst code: 49.3 / 49.4 / 49.4 % at
ss / tt / ff, the worst being code 0, 6 to 8 ns into the run while the buffer's bias still settles;
49.5 to 50.0 % from code 1 on.
