# pi bench: a 4 ps time grid cost two to three times what its figures need

**Seen.** The pi bench (benches/pi.sp, schematic) took 234 CPU-s at ss and 198 at ff (signoff sim,
one thread, on a machine shared at a load of 8 to 11 on 8 cores). A sign-off run holds eight of
them (tt, ss, ff and the five mismatch samples of pi_mismatch_* at ss), about 30 CPU-minutes.

**Cause.** `tran 4p 260n` has no largest step of its own, so ngspice takes the print step, 4 ps, as
its largest step. The run accepted 65,010 points, one every 4 ps, and the grid, not the circuit, set
the cost. The 260 ns (64 codes of four periods after a 4 ns lead-in) is what the figures need.

**Fix.** `tran 4p 260n 0 10p`: steps of up to 10 ps, shorter through the edges where the truncation
error asks for it. The step figures come from linear crossings of ck0 at vdd/2 and of the I source
at zero, which a 10 ps grid still resolves. Same deck and corner header otherwise, compared step by
step over the 64 steps (wrap included):

| ss | 4 ps | 10 ps |
|---|---|---|
| CPU-s, both run side by side | 208 | 83 |
| max_step_ps (code) | 21.83 (48) | 21.81 (48) |
| min_step_ps | 11.34 | 11.36 |
| duty_pct | 49.30 | 49.29 |
| ck_delay_ps | 270.2 | 270.5 |
| pi_amp_mv | 163.4 | 163.3 |
| supply_ma | 2.220 | 2.222 |
| largest change of any step | | 0.047 ps (rms 0.023) |

| ff | 4 ps | 10 ps |
|---|---|---|
| CPU-s, signoff sim | 198 | 124 (94 in a quieter run) |
| max_step_ps (code) | 19.18 (32) | 19.20 (32) |
| min_step_ps | 11.98 | 12.00 |
| duty_pct | 49.46 | 49.48 |
| ck_delay_ps | 159.5 | 159.7 |
| largest change of any step | | 0.056 ps (rms 0.026) |

| ss, mismatch sample 1 | 4 ps | 10 ps |
|---|---|---|
| CPU-s | 346 | about 100 |
| max_step_ps, min_step_ps | 23.49, 10.64 | 23.52, 10.60 |
| largest change of any step | | 0.051 ps (rms 0.021) |

The absolute delay moves by 0.3 to 0.4 ps, alike at every code, so it cancels in the steps. An 8 ps
grid moved the steps by at most 0.04 ps for 100 CPU-s at ss. A 16 ps grid (cut deck, seven codes held
10 to 16 periods) let the phase of a held code wander by 0.1 to 0.2 ps from period to period, and was
not taken further. The signoff sim run at ss with two samples took 305 CPU-s for its three runs.

**Periods a code, measured and left at four.** The same deck with 2, 3, 4 and 8 periods a code (8 ps
grid, ss, the phase always from the code's last period, the lead-in set so that code 0 is measured
7 to 8 ns into the run as before) gives these changes over the 64 steps:

| against | largest step change | rms | max_step_ps | min_step_ps |
|---|---|---|---|---|
| 3 periods against 4 | 0.55 ps | 0.13 ps | +0.03 | +0.10 |
| 2 periods against 4 | 1.21 ps | 0.34 ps | +0.01 | +0.37 |
| 4 periods against 8 | 1.06 ps | 0.26 ps | +0.07 | +0.14 |
| 3 periods against 8 | 1.16 ps | 0.33 ps | +0.10 | +0.24 |

At ff, 3 periods against 4 moved the steps by up to 0.36 ps (rms 0.08), max_step_ps by +0.08 and
min_step_ps by -0.10. The phase is not settled after four periods where a quadrant starts and a sign
flips (codes 0 to 3, 15 to 19, 31 to 35, 47 to 51). In the cut deck a held code's phase settles in two
parts, about 1 ps within the first 2 to 3 ns and a few tenths of a picosecond over tens of
nanoseconds. Which node holds the slow part was not probed. The clock buffer's AC-coupled first stage
is the likely one. Fewer periods put more of it into the steps, so four periods were kept. Three
periods would save another 25 % of the run.

**Seen, not changed: code 0 sits in the start-up.** Code 0 is measured 7 to 8 ns into the run, while
the clock buffer's bias is still settling from the operating point (code 0's phase falls by 0.6 to
0.8 ps from one period to the next there). With eight periods a code, code 0 is measured 4 ns later.
duty_pct then reads 49.59 % against 49.30 %, ck_delay_ps 1.4 ps less and the wrap step 63 -> 0 1.1 ps
less (ss). The worst duty cycle that the bench prints is therefore code 0's start-up, not a settled
code. A longer lead-in would take most of it out at about 0.3 CPU-s a nanosecond, but the slow part
above needs tens of nanoseconds. It was not made here because it moves duty_pct and ck_delay_ps.
