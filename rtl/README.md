# comet-rx logic: RTL

Synthesisable SystemVerilog, one module a file. Clocks: `ck250` from clkdiv4; `ck125` is `ck250`
divided by one register (`clkdiv2`, declared as a generated clock in the flow). The gearbox runs on
`ck250`, everything after it on `ck125`. Resets are asynchronous and active low (`rstb`); the top
synchronises their release to each clock. Codes are MSB first; every word has bit 0 earliest unless
an `order` input says otherwise.

Tests: `python3 tb/run_logic.py` from the repository root (cocotb under Icarus Verilog, and a
Verilator `-Wall` lint of each module); `tests/test_rtlcheck.py` (pytest) for `comet/rtlcheck.py`.
The CDR's jitter tolerance at all six frequencies is `make jtol` (tb/run_jtol.py); the logic bench
runs two of them, 100 kHz and 1 MHz.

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

The word registers (data_lo, err_lo and the pair, data16_q, err16_q) have no reset, so that each
port bit reaches the D pin of an enable flop (sky130hd's edfxtp) with no gate in front: the block
interface leaves 1 ns before ck250's edge. A flag set with the first pair gates the outputs, so they
read 0 in reset and until the first pair, as before.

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
| errors | out | ERRS_W = 32 | wrong bits, saturating at 2^32 - 1; one edge behind the flags and `bits` |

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
  answer at the second ck125 edge after a word was presented, a loss of lock at the third (the
  window's count is registered before it is judged, for the flow's slow corner).

## pi_decode

| port | dir | width | meaning |
|---|---|---|---|
| ck | in | 1 | ck125 |
| rstb | in | 1 | asynchronous reset, active low: applied code 0 |
| cdr_code | in | 6 | target: cdr_mm's code, plus centre_train's offset while that is set |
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

## mm_pd

| port | dir | width | meaning |
|---|---|---|---|
| data16, err16 | in | 16 | data and error words, bit 0 earliest |
| d_prev, e_prev | in | 1 | the previous word's bit 15 (data, error) |
| vote | out | 2 | 01 code up (sample later), 11 code down, 00 none |

Combinational, so that a bench can run it alone on recorded words (design review R2, P2). It is two
parts, each its own module: mm_pd_pairs (each pair's net vote, -2..+2) and mm_pd_sum (the 16 pair
votes in a balanced adder tree; the sign of the sum is the vote). mm_pd_sum is itself in two halves:
the first two adder levels give four partial sums (`parts`), the last two add `parts_q`. mm_pd ties
`parts` to `parts_q`. cdr_mm puts its input register between mm_pd_pairs and mm_pd_sum, registers
the partial sums, then the vote, which it takes against its bias rather than zero.

**Equation.** With data a[n] = +1 for bit 1 and -1 for bit 0, and the error sample
e[n] = sign(y[n] - dLev), the sign-sign Mueller-Muller estimate of the pair (n-1, n) is

    z[n] = e[n] a[n-1] - e[n-1] a[n]

With y[n] = sum_k h(k) a[n-k] and dLev = h(0), e[n] a[n-1] averages to the sign of h(+1) and
e[n-1] a[n] to that of h(-1), so z tells the sign of h(+1) - h(-1): h(k) is the pulse response
sampled k UI after the sampling instant. The error slicer sits at +dLev only, so e[n] is valid only
where a[n] = +1: term A (e[n] a[n-1]) counts only where data[n] = 1, term B (-e[n-1] a[n]) only
where data[n-1] = 1. In bits: A votes up if err[n] == data[n-1], else down; B votes up if
err[n-1] != data[n], else down. Pair 0 takes the previous word's last bits. The word's vote is the
sign of ups - downs over its 16 pairs (a tie, or no data-one bit, votes nothing).

**Why early sampling gives "code up".** Sampling early, before the pulse's peak, the sample one UI
after it (h(+1)) lies nearer the peak than the sample one UI before it (h(-1)): h(+1) > h(-1), z > 0.
Example: data 0 1 1 0 with h(-1) < h(+1); the first 1 sees h0 - h(+1) + h(-1) (below dLev), the
second h0 + h(+1) - h(-1) (above); the four terms of the pattern sum to 2 (e_second - e_first) = +4. The code must then go up,
because a higher interpolator code samples later. The unbiased detector balances where
h(+1) = h(-1) (the first cut's review, F2); where the loop settles is set by cdr_mm's bias, which
centre_train trains. `tb/test_mm_pd.py` checks hand-made words of both signs, the word boundary, 2000
random words against this equation, and the direction on a three-tap pulse response sampled early
(h(+1) = 0.4, h(-1) = 0.1: over 80 % of words vote up, none down) and late (the mirror).

## cdr_mm

| port | dir | width | meaning |
|---|---|---|---|
| ck, rstb | in | 1 | ck125; asynchronous reset, active low |
| en | in | 1 | the loop runs; 0 holds it |
| clear | in | 1 | pulse: start values (below) |
| data16, err16 | in | 16 | words from the gearbox, bit 0 earliest |
| zero_e, zero_o | in | 7 | error slicers' zero codes (offset_cal) |
| code_init | in | 6 | start code |
| kp_sel, ki_sel | in | 3 | Kp = 2^-(3 + kp_sel) code, Ki = 2^-(8 + ki_sel) code a cycle |
| dlev_step_sel | in | 3 | dLev step, 2^-dlev_step_sel code |
| dlev_init | in | 7 | dLev's start, in threshold codes |
| pd_bias | in | 6 | detector bias, signed, 1/32 of a vote per data transition (from centre_train) |
| hold | in | 1 | no votes: the phase runs on freq, dLev and the lock detector hold (centre_train) |
| dev_zero | in | 1 | pulse: code_dev from zero (centre_train) |
| kick | in | 1 | pulse: the phase moves by kick_q4 in place of one proportional step (centre_train) |
| kick_q4 | in | 8 | signed, quarter codes |
| cdr_code | out | 6 | target to pi_decode |
| thr_e, thr_o | out | 7 | zero code less dLev, saturated at 0 |
| dlev | out | 7 | dLev, integer part |
| dlev_sat | out | 1 | a threshold saturated or dLev at its top (sticky) |
| vote | out | 2 | the last word's vote: 01 up, 11 down, 00 none |
| locked, lost | out | 1 | lock detector, loss of lock |
| code_dev | out | 8 | signed, 1/16 code: the phase less its frequency trend |

**Loop** (one update a word, ck125; FP = 16 fractional bits; v = +1, -1, 0 from the detector):

    phase[k+1] = phase[k] + freq[k] + v Kp      Kp = 2^-(3 + kp_sel) code        (1/8 .. 1/1024)
    freq[k+1]  = freq[k]  + v Ki                Ki = 2^-(8 + ki_sel) code/cycle  (2^-8 .. 2^-15)
    cdr_code   = round(phase) mod 64

phase wraps modulo 64 codes (the interpolator is a circle); freq saturates at +-(1 - 2^-16) code a
cycle and never wraps (pi_decode slews one step a cycle, the most the code can follow). +-200 ppm at
2 GBd is 0.1024 code a ck125 cycle: a tenth of freq's span, held by the integral path with the votes
balanced (Kp = 1/8 alone would hold it only with 90 % of the votes one way). Defaults (regs): Kp 1/8,
Ki 2^-11. `tb/test_cdr_mm.py` `cdr_integral_learns_200ppm` (closed loop, code -> vote, one cycle of
path delay, deterministic, bias 0) at +-0.1 code a cycle logged, in a run of `python3 tb/run_logic.py`
before centre_train was added: freq settles at +-0.0996 code a cycle, and from cycle 1000 to 2000 the
full-precision phase error stays within -0.20 .. +0.67 codes at +0.1 (the mirror at -0.1) and the
applied code within -0.3 .. +0.8 codes of the data's phase: the dither is a few proportional steps of
1/8 code.

**Bias** (design review T5, V3, X1). The vote is the sign of 32 S - b T, where S is the word's pair
sum, T its data transitions (pairs whose two bits differ; pair 0 takes the previous word's last bit)
and b = pd_bias. With L = floor(b T / 32), it is up for S > L and down for S < L, or for S = L
where b T / 32 is not whole. L and that flag come from a table for T = 0 .. 16 that an accumulator
fills one entry a cycle, so no multiplier or wide adder sits in the loop; a new pd_bias is in the
whole table within two passes of 17 cycles. The transitions are counted by quarter word at the
input register and summed beside the partial sums, and the word's L and flag are registered with
them. pd_bias is 6 bits signed, in
1/32 of a vote per transition (-1 .. +31/32): a word of a long run has few transitions, so the bias
hardly moves its vote. The loop settles where the votes balance against
the bias rather than zero; a larger bias locks earlier, and one unit moves the lock point by about
half a code. pd_bias comes from centre_train: the trained bias, or the register's (regs, CTLE). In the
earlier design the bias was a fixed register value in quarters of a word sum, and no single value
centred tt, ss and ff (docs/notes/cdr-centre-bias.md, design review X1); the lock point is now
trained.

dLev's accumulator is rtl/dlev_track.sv, a module of its own so that the flow's synthesis maps its
adder against its own depth rather than the loop's (docs/notes/flow-centre-train-timing.md).

**Hold and code_dev** (for centre_train). With `hold` set the detector's votes are dropped, so the
phase runs on freq alone; dLev's moves are dropped and the lock detector's block stops, so `locked`
and `lost` keep their values. code_dev is the phase less the frequency path's trend, in 1/16 code
(signed 8 bits): an accumulator of the proportional steps alone (every Kp step is a multiple of
2^-10 code, so it keeps 10 fractional bits), which stays within a few codes under a frequency offset
while the code itself turns. dev_zero clears it; it adds while the loop runs.

**Latency.** The word is registered at the ck125 edge that takes it from the gearbox (with mm_pd's
pair votes, mm_pd_pairs, made ahead of that register); the next edge registers the adder tree's
four partial sums and the word's bias limits, the next the vote itself; the edge after that updates
phase and cdr_code; pi_decode applies the code at the edge after that: 4 ck125 cycles from capture
to the interpolator's switches; with the word's own 16 UI, the gearbox and the deserialisers, about
6 cycles, the whole budget. Each cycle holds at most a sum and a decision for the flow's 8 ns at its
slow Liberty corner: the phase update is one three-operand sum (phase + freq + the vote's step), the
frequency one sum and its saturation (docs/notes/rtl-timing-restructure.md).

**dLev** (design review R4). Sign-sign on data-one bits: in a word, more data-one bits with error 1
(above the threshold) than with error 0 raise dLev by 2^-dlev_step_sel code (default 1/4), more with
0 lower it. It has 8 fractional bits and is held within 0 .. 127 + 255/256 codes, never wrapping.
thr_e = zero_e - dLev and thr_o = zero_o - dLev (integer part), saturated at 0: a higher dLev is a
lower threshold code, which trips at a higher input level. dlev_sat, sticky until clear, is set
while the loop runs (en = 1) if a threshold saturates or dLev's integer part reaches 127. Thresholds are
registered from the dLev of the previous word. dLev's tree registers its partial sums like the
vote's, so dLev moves one cycle after the phase for the same word. R4's test: `cdr_dlev_saturates_never_wraps`.

**Lock detector.** Over blocks of 64 words (while en = 1 and hold = 0), `locked` is set at the end of
a block in which at least 16 words voted, the phase votes balance (|ups - downs| <= 16), so do dLev's
moves (|ups - downs| <= 16), and the integral path is within 1/4 code a cycle (about 490 ppm,
docs/notes/rtl-far-ppm-false-lock.md); it is cleared at the end of a block that fails. A dead
channel (no votes), a loop still slewing (a constant vote) and a dLev still ramping from the zero
codes (when the phase votes carry no information and balance by chance) are never locked
(docs/notes/rtl-cdr-lock-during-dlev-ramp.md). A phase slipping through the UI at +-2000 ppm
balances its votes too: it is declared locked until the integral path runs past its bound, some
5,500 to 22,600 cycles later in the earlier design (docs/notes/rtl-lock-loss-mission.md).
bringup_seq does not take such a lock: it leaves ACQUIRE only on an open eye check.

The balance serves acquisition only: a loop that follows sinusoidal jitter votes one way for much of
each half period, and its blocks fail while the data are clean (docs/notes/rtl-lock-loss-under-sj.md).

**Loss of lock** (`lost`, design review T4), for a lane already locked, reads nothing of the data
pattern. At the end of each block it is set when any of these holds, and cleared when none does:

| sign | limit | what it catches |
|---|---|---|
| words that voted | fewer than 8 of 64 | no transitions reach the detector |
| integral path | beyond 1/4 code a cycle either way | a phase rotating (the +-200 ppm held and the jitter curve's steepest slope, 188 ppm, take at most 0.2) |
| dLev | under 8 codes | the eye collapsed: a dead channel |

Against the tt and ss models (logic bench, mission tests, earlier design with the fixed bias), a
dead channel was found 134 to 198 ck125 cycles after it dropped, and a step to +-2000 ppm in 5,507
to 22,595 cycles, the time the integral path needs to creep to its bound while the phase slips
through the UI and the votes nearly balance. In that state the vote-balance lock can also be
declared again; the eye check keeps it from taking the sequencer out of ACQUIRE. Scrambled data,
runs of 64 equal bits and sinusoidal jitter the loop follows (1 MHz at 0.12 UI, 20 MHz at 0.1 UI,
100 kHz at 0.3 UI) never set it over 10^5 bits. A loop that slews behind jitter it cannot follow
(1.2 UI at 100 kHz) is not found: the three signs stay in range while 1.2 to 1.4 % of the bits are
wrong (a listed miss of the logic bench; figures from the earlier design).

**clear** (priority over en): phase to code_init, freq 0, dLev to dlev_init, dlev_sat, the lock
detector and `lost` cleared. `vote` is the registered vote of the last word, for tests and R2.

## centre_train

| port | dir | width | meaning |
|---|---|---|---|
| ck, rstb | in | 1 | ck125; asynchronous reset, active low |
| en | in | 1 | state TRACK: the far end sends PRBS7 |
| prbs_locked | in | 1 | prbs7_check |
| check | in | 1 | pulse from bringup_seq in ACQUIRE: one eye check at the loop's own phase |
| data16, err16 | in | 16 | words from the gearbox, bit 0 earliest |
| zero_e, zero_o | in | 7 | error slicers' zero codes (offset_cal) |
| code_dev | in | 8 | cdr_mm, signed, 1/16 code |
| ctle_pair | in | 8 | {ctle2_code, ctle1_code} |
| reg_bias | in | 6 | regs' pd_bias, signed, 1/32 vote a transition |
| bias_ovr | in | 1 | regs: use reg_bias, no training |
| bias | out | 6 | cdr_mm's pd_bias |
| hold | out | 1 | cdr_mm takes no votes |
| dev_zero | out | 1 | pulse: cdr_mm's code_dev from zero |
| code_ofs | out | 6 | signed, added to cdr_mm's code for the interpolator |
| scan | out | 1 | error slicers at scan_e, scan_o |
| scan_e, scan_o | out | 7 | scan thresholds: the zero codes less 6, saturated at 0 |
| prbs_reseed | out | 1 | pulse to prbs7_check at the training's end |
| centred | out | 1 | training over: TRACK may declare READY |
| trained | out | 1 | a bias trained at the present CTLE pair (regs, CTLE bit 15) |
| check_done | out | 1 | pulse: the eye check's answer |
| check_ok | out | 1 | with check_done: the eye is open |

It trains cdr_mm's detector bias so that the loop's mean phase sits at the centre of the eye's
horizontal opening (design review W1 to W3, X1), and answers bringup_seq's eye check. Both measure
the eye with the error slicers as scan slicers: 6 codes above their zero codes (about 31 mV), a data
one bit under them is a hit. The bias it gives cdr_mm, registered, is the register's with bias_ovr
set, the trial bias while training, the trained bias while `trained` reads 1, and else the
register's.

**Training** (in TRACK). With bias_ovr set, `centred` rises at once and nothing is trained.
Otherwise it starts from the bias in use and waits for prbs7_check's lock, at most 2047 words; with
no lock it falls back to the register's bias with the trained flag clear, and raises `centred` (the
sequencer's TRACK time-out then decides). Once locked, each iteration:

1. The loop settles for 256 words, then `dev_zero`; code_dev is averaged over the next 128 words.
2. For each side, left (code_ofs negative) then right, a search of counts. Each count holds the loop
   for itself: `hold`, and 4 cycles later, once the votes in flight have landed, code_dev is kept
   for the count; with the scan slicers on, the code is offset by k, and after the slew (one code a
   cycle) and 12 words more for the words to come back through the interpolator, lane and gearbox,
   hits are counted over 64 words. The offset and the slicers then return, the hold ends 12 + k
   words later, once the scan's words have left the loop's pipeline, and the loop runs 32 words
   before the next count. The held phase runs on the frequency register, whose error drifts it from
   the data, so no hold outlasts one count. The first count is one code inside the side's last edge
   (at least one code; a guess of 9 codes at the start of each training) and the search steps
   outward; the edge is the first offset with 8 hits, and if the first count already hits, the
   search steps inward and the edge is the innermost offset that hits. The search stops at 31
   codes. The edge's count gives its code_dev (dev_l, dev_r).
3. The centre of the two edges less the mean phase, in 1/32 code,

       err = dev_l + dev_r + 16 (edge_r - edge_l) - sum / 64

   (sum: the 128 code_dev words), is formed over two registered steps and then taken to quarter
   codes. A positive error (the centre later than the mean phase) lowers the bias: the bias steps
   by half the error, rounded away from zero and at most 4 units, saturating at -32 and 31. A bias
   unit moves the lock point by about half a code, and a larger bias locks earlier.

A lock more than a code off the centre is moved there at once: cdr_mm's proportional step takes the
error (`kick`, `kick_q4` in quarter codes) in place of one vote, so a loop that acquired a false lock,
or the farther of two balance points of a flat pulse, lands in the centre's basin and the new bias
keeps it there. The first iteration only steps the bias: its search walks furthest with the loop held, and the held
phase drifts with the integral path's noise meanwhile. From the second on, the training stops at
|err| <= 2 quarter codes or after 6 iterations, keeping the bias of the smallest error; if the last
iteration was not the best, the loop settles 256 words more at the best bias. It then reseeds prbs7_check (the scan made errors on purpose) and raises `centred` 4 cycles
later. The bias is kept with the CTLE code pair it was trained at: `trained` (CTLE bit 15) reads 1
while the pair matches, and a new pair gives the register's bias until TRACK trains again. Leaving
TRACK clears `centred` and ends a training under way, with the hold, scan and offset released.

**Eye check** (in ACQUIRE). On bringup_seq's pulse: hold, scan slicers at offset zero, 12 words,
then hits counted over 128 words. The eye is open with fewer than 4 hits; `check_done` and
`check_ok` answer, the slicers return, and the loop is released 12 words after the scan ends. A
phase slipping through the UI can balance its votes, but meets hits with the votes held.

Tests: no bench of its own; it runs in the top's benches. `tb/test_comet_rx_link.py` asks the
trained lock point for the mean sampled phase within 20 ps of the centre of the model's 1e-12
bathtub and the visited phases (mean +- 3 rms) 60 ps inside its nearer edge (rows cdr_centre and
cdr_margin), checks the fall-back on scrambled data (register bias, bit 15 clear, FAULT 4), and
checks bias_ovr and a new CTLE pair dropping the trained bias; the toy lane of
`tb/test_comet_rx_logic.py` reaches READY with the bias trained.

## offset_cal

| port | dir | width | meaning |
|---|---|---|---|
| ck, rstb | in | 1 | ck125; reset |
| start | in | 1 | one-cycle pulse from bringup_seq: begin (or restart) a calibration |
| data16, err16 | in | 16 | words from the gearbox (even bits: even slicers, odd bits: odd) |
| settle_words | in | 4 | words skipped after each code change (regs, default 6) |
| cal | out | 1 | 1 while calibrating: ctle2's tails steered off its input pair, so the slicers see no data |
| trim_e, trim_o | out | 6 | data-slicer trims; 32 after reset |
| zero_e, zero_o | out | 7 | error-slicer zero codes; 64 after reset |
| done | out | 1 | level, set at the last step, held until the next start |
| busy | out | 1 | calibrating |
| rail_flag | out | 1 | with done: a trim ended at 0 or 63, or a zero code at 0 or 127 |

With cal = 1, a binary search MSB first on both slicers of a kind at once: the data slicers' trims
first (6 steps), then the error slicers' zero codes (7 steps). Each step skips `settle_words` words,
then counts words: one word (8 decisions a slicer) at bits 6 to 2, four words (32 decisions) at
bits 1 and 0, in both searches. Half of the decisions or more (4 of 8, 16 of 32; a tie included)
clear the bit under trial, else it is kept (a higher code makes the slicer say 1 more often). A
majority goes wrong only when the slicer is within about its noise of balance at the code under
trial, and the later steps then end at that code or the one below, so a wrong early decision leaves
the code within the noise plus one step of balance; the last two steps, which choose among the codes
next to balance, keep 32 decisions. The word under count is registered first, so a step skips one
registered word more than `settle_words` and the words counted after a code change are those of the
unregistered design. A step takes settle_words + 2 cycles at bits 6 to 2 and settle_words + 5 at
bits 1 and 0; a calibration 13 x settle_words + 38 cycles from the start edge: 116 cycles
(0.928 us) at the default 6 (the trims' 6 steps 6 x settle_words + 18). Codes change only at step
ends; zero codes stay 64 during the trim search, and the trims hold after it.
`start` sets trims to 32, zero codes to 64, cal and busy to 1, done and rail_flag to 0; it restarts
a calibration that is running. At the last step cal and busy fall and done rises. Tests:
`tb/test_offset_cal.py`; on transistors the offset bench runs it through d_cosim
(`benches/offset_cal_cosim.sv`, design review F5).

## bringup_seq

| port | dir | width | meaning |
|---|---|---|---|
| ck, rstb | in | 1 | ck125; reset |
| restart, recal | in | 1 | pulses from regs |
| settle_count | in | 16 | SETTLE lasts 32 x settle_count cycles |
| to_cal, to_acq, to_track | in | 16 | time-outs, 64 cycles a unit |
| relock_max | in | 3 | losses of lock allowed before FAULT |
| lock_hold | in | 4 | ACQUIRE: cdr_mm locked held 64 x lock_hold cycles |
| cal_done, cal_rail | in | 1 | offset_cal's done and rail_flag |
| cdr_locked, dlev_sat | in | 1 | cdr_mm |
| cdr_lost | in | 1 | cdr_mm's loss of lock |
| prbs_locked, prbs_lock_lost | in | 1 | prbs7_check |
| prbs_mon | in | 1 | regs: PRBS checking in READY |
| centred | in | 1 | centre_train: the training in TRACK is over |
| eye_done, eye_ok | in | 1 | centre_train: pulse, the eye check's answer; with it, the eye is open |
| eye_check | out | 1 | pulse to centre_train in ACQUIRE: check the eye |
| state | out | 3 | 0 RESET, 1 SETTLE, 2 CAL, 3 ACQUIRE, 4 TRACK, 5 READY, 6 FAULT |
| cal_start, cdr_clear, prbs_seed | out | 1 | one-cycle pulses, in the first cycle of CAL, ACQUIRE, TRACK |
| cdr_en | out | 1 | ACQUIRE, TRACK, READY |
| ready, fault | out | 1 | state READY, FAULT |
| fault_cause | out | 3 | see below; cleared by a recal or restart |
| relocks | out | 3 | losses of lock since RESET or recal |

A state's count is its cycles; a step with a count of N cycles leaves at the edge that ends its N-th
cycle. Every step but SETTLE ends by its event or its time-out:

| state | leaves when | to |
|---|---|---|
| RESET | one cycle (after reset or restart) | SETTLE |
| SETTLE | 32 x settle_count cycles (default 2^20, 8.4 ms, for the coupling network, R5) | CAL |
| CAL | offset_cal done (level, seen from the 5th cycle) | ACQUIRE, or FAULT 2 if rail_flag |
| CAL | 64 x to_cal cycles (default 1024) | FAULT 1 |
| ACQUIRE | cdr_mm locked for 64 x lock_hold cycles without a break (default 256), then an open eye check | TRACK |
| ACQUIRE | the eye check shut | the lock hold starts again |
| ACQUIRE | 64 x to_acq cycles (default 65536) | FAULT 3 |
| ACQUIRE | an open eye check, once READY has been reached (since RESET or recal) and prbs_mon is 0 | READY |
| TRACK | centre_train centred, and prbs7_check locked with no lock_lost for 64 cycles (1024 bits) | READY |
| TRACK | 64 x to_track cycles (default 32768) | FAULT 4 |
| ACQUIRE, TRACK, READY | dlev_sat | FAULT 5 |
| TRACK | loss of lock: cdr_mm's lost, or prbs7_check's lock_lost once centred | ACQUIRE while relocks < relock_max, else FAULT 6 |
| READY | loss of lock: cdr_mm's lost, or prbs7_check's lock_lost with prbs_mon set | ACQUIRE while relocks < relock_max, else FAULT 6 |
| CAL .. FAULT | recal request | CAL (relocks and the cause cleared) |
| any | restart request | RESET |

The eye check: once cdr_mm's lock has held 64 x lock_hold cycles, the sequencer pulses eye_check
and waits for centre_train's answer, with no second check while one is out. An open eye leaves
ACQUIRE; a shut one clears the lock hold, so the next check comes only after the hold is met again.
A phase slipping through the UI at +-2000 ppm can balance its votes and be declared locked, but its
eye checks are shut, so ACQUIRE ends in its time-out (FAULT 3) rather than a false relock.

TRACK is training: the far end sends PRBS7 the first time, and centre_train trains the loop's lock
point on it before `centred` lets the PRBS lock count. The training's scan makes PRBS errors on
purpose, so prbs7_check's lock_lost counts in TRACK only once centred; the training's end reseeds
the checker. In READY the lane carries any traffic, so a relock returns from ACQUIRE straight to
READY on an open eye check; only with prbs_mon set (the far end known to send PRBS7) does it go
through TRACK, and the training, again. A recal or restart clears that memory.

Fault causes: 0 none, 1 calibration time-out, 2 calibration out of range (offset_cal's rail_flag),
3 no CDR lock, 4 no PRBS lock, 5 dLev saturated, 6 lock lost too often. FAULT is left only by a
recal or restart request (or reset). Status from the other blocks is ignored in a state's first 4
cycles, while they answer the pulse given on entry.

Every comparison of a count with a limit (the time-outs, the lock hold, the first 4 cycles) is made
one edge ahead and registered, so a state's decision starts at registers. A write to SETTLE, TO_CAL,
TO_ACQ, TO_TRACK or to lock_hold therefore reaches the comparisons two ck125 cycles after its edge.

## regs

APB-style port on ck125: a write takes effect at the edge of its access phase (psel, penable,
pwrite = 1); pready is always 1; prdata is the addressed register while psel = 1, else 0
(combinational from paddr). Unused bits read 0; writes to read-only registers and bits are ignored.

| addr | name | bits (reset) |
|---|---|---|
| 0 | CTRL | 0 ovr_pi_en, 1 ovr_trim_en, 2 ovr_thr_en, 3 ovr_cal_en, 4 ovr_cal (cal's value when overridden), 5 prbs_order, 6 prbs_mon (all 0); 8 recal, 9 restart: write 1 for a one-cycle request, read 0 |
| 1 | CTLE | 3:0 ctle1_code (12), 7:4 ctle2_code (12): `CTLE1_INIT`, `CTLE2_INIT` in regs.sv, the same at every corner (docs/notes/ctle-default-codes-h0.md); 13:8 pd_bias (-8: -1/4), cdr_mm's detector bias when none is trained, signed, in 1/32 of a vote per data transition (`PD_BIAS_INIT`); 14 bias_ovr (0): the loop always uses pd_bias and TRACK skips the training; 15 trained (read only): centre_train holds a bias trained at the present code pair. Reads 0x38CC after reset |
| 2 | PI | 5:0 override code (0), 13:8 code_init, cdr_mm's start code (0) |
| 3 | TRIM | 5:0 trim_e override (32), 13:8 trim_o override (32) |
| 4 | THR | 6:0 thr_e override (64), 14:8 thr_o override (64) |
| 5 | SETTLE | SETTLE lasts 32 x this many ck125 cycles (0x8000: 2^20) |
| 6 | TO_CAL | CAL time-out, 64 cycles a unit (16) |
| 7 | TO_ACQ | ACQUIRE time-out, 64 cycles a unit (1024) |
| 8 | TO_TRACK | TRACK time-out, 64 cycles a unit (512: 32768 cycles, room for the training) |
| 9 | LOOP | 2:0 kp_sel (0: Kp 1/8), 6:4 ki_sel (3: Ki 2^-11), 10:8 dlev_step_sel (2: 1/4 code), 15:12 settle_words of offset_cal (6) |
| 10 | SEQ | 6:0 dlev_init (0: the zero codes), 10:8 relock_max (3), 15:12 lock_hold (4: 256 cycles) |
| 11 | STATUS (ro) | 2:0 state, 3 ready, 4 fault, 7:5 fault_cause, 8 cdr locked, 9 prbs locked, 10 prbs lock_lost, 11 dlev_sat, 12 rail_flag, 15:13 relocks |
| 12 | OBS (ro) | 5:0 applied interpolator code, 7:6 last vote (01 up, 11 down), 14:8 dLev (codes), 15 pi_decode settled |
| 13 | BITS_HI (ro) | prbs7_check's bit count, bits 31:16 (units of 65536 bits) |
| 14 | BITS_LO (ro) | bit count, bits 15:0 (not latched with BITS_HI: read HI, LO, HI again and retry if HI moved) |
| 15 | ERRORS (ro) | error count saturated to 16 bits: 0xFFFF means 65535 or more |

Overrides: the interpolator's through pi_decode's slew (one step a cycle, second review case 2); trims,
thresholds and cal at once. A short bring-up for simulation: write SETTLE = 1 (32 cycles) within the
first 32 cycles after reset, or write it and then CTRL.restart.

## comet_rx_logic

Ports as the lead's table. Inside: rstb's release is synchronised to ck250 (two flops; resets the
gearbox and its clkdiv2, so ck125 is low in reset) and then to ck125 (two flops, cleared by rstb
itself; they see no ck125 edge before the gearbox leaves reset; everything else).
Codes out, overrides first: trim = TRIM register or offset_cal's; thr = THR register, else offset_cal's
zero codes while calibrating (state CAL or offset_cal busy, registered: a cycle late at both ends),
else centre_train's scan codes while it scans, else cdr_mm's thresholds; cal = CTRL's ovr_cal or
offset_cal's; the interpolator code is pi_decode's, slewed, towards the override or towards
cdr_mm's code, or while centre_train's offset is set towards cdr_code + code_ofs (modulo 64). The
sum and its select are registered, a cycle late: the loop's own path to pi_decode keeps no adder,
and the offset is set only while the loop is held. centre_train runs with
en = (state TRACK), takes the sequencer's eye check, gives cdr_mm its bias, hold and dev_zero, and
gives regs the trained flag.
prbs7_check takes every word (en = 1) with the order bit from CTRL. The sequencer reads its flags in
TRACK, and in READY only with CTRL.prbs_mon set; on mission traffic its flags and counts describe
whatever the far end sends. It is seeded on entry to TRACK, by centre_train at the training's end,
and on setting prbs_mon, so its counts start from the lock it then declares (two clean words later).
The sequencer sees prbs_mon three cycles after the write, once the reseed has cleared a lock_lost
left from mission traffic.

Lint: Verilator copies the top's ports into its top scope, so its `w` port (fixed by the interface)
makes every function argument named `w` below it a VARHIDDEN warning (prbs7_check's and offset_cal's
word arguments). `tb/run_logic.py` waives that one name for this top only; renaming those arguments
would let the waiver go.

`tb/test_comet_rx_logic.py`: every output port free of X and Z at every ck250 edge from the
assertion of reset until 100 ck125 cycles after its release, then defaults, register access, overrides, a bring-up with
offset_cal against crude slicers ending in FAULT 3 on a dead channel, and a whole bring-up to READY
on a toy lane (triangular pulse, not the project's link model), with the bias trained (CTLE bit 15).

`tb/test_comet_rx_mission.py` (at the tt and ss models): READY on PRBS7, then 10^5 bits of
scrambled data (also at +200 and -200 ppm), of data with runs of up to 64 equal bits, and of
scrambled data with sinusoidal jitter, each holding READY with no loss reported and no relock; a
2 us channel drop relocking straight back to READY; a dead channel ending in FAULT 3; steps to
+-2000 ppm found as a loss, then no false relock (every eye check shut, READY never again, FAULT 3
at the ACQUIRE time-out); and the PRBS monitor flagging a burst of errors. The mission tests state
their counts: a dead channel is found within 1,024 ck125 cycles and a +-2000 ppm step within 32,768.
