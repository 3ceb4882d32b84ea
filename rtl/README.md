# comet-rx logic: RTL

Synthesisable SystemVerilog, one module a file. Clocks: `ck250` from clkdiv4; `ck125` is `ck250`
divided by one register (`clkdiv2`, declared as a generated clock in the flow). The gearbox runs on
`ck250`, everything after it on `ck125`. Resets are asynchronous and active low (`rstb`); the top
synchronises their release to each clock. Codes are MSB first; every word has bit 0 earliest unless
an `order` input says otherwise.

Tests: `python3 tb/run_logic.py` from the repository root (cocotb under Icarus Verilog, and a
Verilator `-Wall` lint of each module); `tests/test_rtlcheck.py` (pytest) for `comet/rtlcheck.py`.

## clkdiv2

| port | dir | width | meaning |
|---|---|---|---|
| ck | in | 1 | ck250 |
| rstb | in | 1 | asynchronous reset, active low; holds ckdiv low |
| ckdiv | out | 1 | ck125; first rising edge at the first ck rising edge after reset |

One toggling register. Its output is a clock net only: no logic reads it as data.

## gearbox_2to1

| port | dir | width | meaning |
|---|---|---|---|
| ck250 | in | 1 | captures the deserialisers' words |
| rstb | in | 1 | asynchronous reset, active low |
| data8, err8 | in | 8 | e.q0, o.q0, e.q1, o.q1, e.q2, o.q2, e.q3, o.q3: bit 0 earliest |
| ck125 | out | 1 | ck250 / 2 (from its clkdiv2) |
| data16, err16 | out | 16 | two successive words: the earlier in bits 7:0, the later in 15:8 |

The word captured at a ck250 edge where ck125 rises is the first of a pair (after reset, the first
word). The 16-bit outputs change only at ck250 edges where ck125 falls, so the ck125 domain takes them
one ck250 period (4 ns) after they change and they hold one ck250 period after that capture. The later
word of a pair reaches the ck125 domain one ck250 period after its own capture. A private phase
register, reset with clkdiv2, tells the ck250 logic which word of a pair it holds.

## prbs7_check

| port | dir | width | meaning |
|---|---|---|---|
| ck | in | 1 | ck125 |
| rstb | in | 1 | asynchronous reset, active low |
| din | in | 16 | data word (from the gearbox) |
| en | in | 1 | din is a word of the stream; with 0 the word is skipped and the generator holds |
| order | in | 1 | 0: din[0] earliest; 1: din[15] earliest (static, a register bit) |
| seed | in | 1 | command (the sequencer pulses it on entry to TRACK): clear counts and flags, seed again |
| locked | out | 1 | 32 clean bits since the seed, or since the last errors once counting |
| lock_lost | out | 1 | 8 or more wrong bits in 64 while locked; held until the next seed |
| hunting | out | 1 | seeded by command, lock not yet declared |
| bits | out | BITS_W = 32 | bits compared, saturating at 2^32 - 1 (2.1 s at 2 Gb/s) |
| errors | out | ERRS_W = 32 | wrong bits, saturating at 2^32 - 1 |

PRBS7, x^7 + x^6 + 1: b[n] = b[n-6] xor b[n-7]. Once seeded the checker runs its own generator and
compares, so each wrong bit counts once.

- Seeding (design review R8). Nothing happens before the first `seed`. After it, a word seeds the
  generator only if it is itself a piece of PRBS7 (its nine internal taps agree) and its last 7 bits
  are not all zero: an all-zero start never seeds, and the checker waits. A word with `seed` seeds at
  once if it qualifies.
- Lock: two clean words (32 bits) after the seed declare `locked`. A wrong bit before that drops the
  seed (junk or an unsettled CDR) and the hunt goes on, from that same word if it qualifies.
- Counting: from the declaration of lock until the next `seed`, every compared bit and every wrong
  bit, the 32 bits that proved lock included and everything after a loss of lock. A clean stream
  seeded at its first word counts 16 x (words - 1) bits.
- Loss of lock: 8 or more wrong bits in four successive words (64 bits, the window sliding a word at a
  time) clear `locked` and set `lock_lost`. The generator runs on and keeps counting: after a burst,
  32 clean bits declare `locked` again (`lock_lost` stays set); after a slip, errors go on and the
  sequencer reseeds.
- Latency: inputs are registered first (din crosses from the ck250 domain); the flags and counts
  answer at the second ck125 edge after a word was presented.

## pi_decode

| port | dir | width | meaning |
|---|---|---|---|
| ck | in | 1 | ck125 |
| rstb | in | 1 | asynchronous reset, active low: applied code 0 |
| cdr_code | in | 6 | target from cdr_mm |
| ovr_en | in | 1 | use the register override as the target |
| ovr_code | in | 6 | override code |
| code | out | 6 | the applied code |
| settled | out | 1 | the applied code has reached the target it was stepped towards |
| isgn, qsgn | out | 1 | invert the I, Q contribution |
| w | out | 16 | w[j] = 1: unit j on the I pair (thermometer from w0) |

Decode, as the interpolator table of the block interfaces: code = 16 x quadrant + k;
quadrants 0 to 3 give (isgn, qsgn) = (0,0), (1,0), (1,1), (0,1) and nI = 16 - k, k, 16 - k, k units on
I (w[j] = 1 for j < nI). One unit moves per code step, 63 -> 0 included; a sign flips only at a step
where its pair's weight is zero on one side of it (nI = 0 at codes 16 and 48, nQ = 0 at 0 and 32).

**Slew rule (second design review, case 2).** The target is `ovr_code` when `ovr_en` = 1, else
`cdr_code`. The applied code moves at most one step per ck125 cycle towards the target, the shorter
way round the 64-code circle; a tie (32 steps) goes up. The rule holds on entering and on leaving an
override too. A 32-code jump applied at once would flip isgn in mid-cycle and leave a runt clock pulse
that upsets clkdiv4, ck250 and ck125; one step a cycle moves one unit at a time.

All outputs are registers, taking the new code at the ck125 edge after the target was presented, so no
decode glitch reaches the interpolator's switches. At a quadrant step the table moves a unit and flips
a sign at the same edge (15 -> 16: w0 off and isgn on); while the flops' outputs skew, that one unit
may count with the wrong sign, about one code's step away from the new state, for the skew's duration.
The flow is to keep these 18 flops together with matched output wiring.
