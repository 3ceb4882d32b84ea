# comet-rx datasheet (the lane trained by its logic; front end extracted, other blocks schematic)

2 GBd NRZ receiver lane, SKY130, 1.8 V ±5 %, -40 to 125 °C, pad to a 16-bit word at 125 MHz.
Corners: tt (1.80 V, 27 °C), ss (1.71 V, 125 °C, R and C high), ff (1.89 V, -40 °C, R and C low).

**Source of every figure.** Unless a row says otherwise, the figures are from the sign-off run
`signoff run signoff/comet_rx.toml` inside `.ci/run` on a clean clone (CI run of 2026-12-21 of commit
2e41588, on six of this machine's cores; its verdict is in the README). *Model* is the bit-by-bit link model (`comet/model.py`) built from the
corner's own simulations; *schematic* is the transistor blocks' hand-written netlists; *extracted*
marks a figure in which the front end (pad clamps, rail clamp, termination and the pads' wiring) is
its drawn layout's extracted netlist (`layout/frontend.py`, Magic through the sign-off, capacitance
only). Since the front end is drawn, every bench that holds it (pad, lane, model, thr) simulates it
extracted, with ctle1 to clkdiv4 on their schematics; the sign-off tool calls such a row "on the
schematic" because not every block in the run is drawn. The esd bench takes the clamps' schematics
with series resistances from the drawn geometry. "Lane" and "model" are the two benches of
`python3 -m comet.lane`; the other benches are the plain decks in `benches/` and the command benches
`comet.thr` and `tb/run_logic.py`.

The CI run of 89f60ae (eight cores, clean clone) made the benches cheaper and shortened offset_cal's
search (one word a step at its high bits). Its figures are the same as those below to the digits
given, except these:

| figure | tt | ss | ff | source |
|---|---|---|---|---|
| residual data-slicer offset, worst of two, 5 seeds | 2.76 mV | 5.13 mV | 3.22 mV | offset bench, schematic (docs/notes/offset-cal-short-steps.md) |
| error rate at +-200 ppm, -log10 | 38.3 | 124.3 | 31.3 | model bench, model |
| settled phase less the best-eye phase | -60.1 ps | +28.7 ps | -36.8 ps | model bench, model |
| dLev headroom at READY | 30 codes | 22 codes | 37 codes | model bench, model |
| interpolator largest / smallest step | 18.42 / 9.99 ps | 19.77 / 6.53 ps | 18.18 / 11.17 ps | pi bench, schematic (docs/notes/pi-bench-cost.md) |
| clamp leakage at 125 C, both pads and the rail clamp (rail clamp alone) | 8.6 (6.2) nA | 7.1 (5.2) nA | 12.0 (8.2) nA | esd bench, schematic |
| flow: worst setup / hold slack | +0.147 / +0.114 ns | | | flow bench, routed (offset_cal's new step length) |
| logic tests | 133 run, 0 failed, 5 listed misses | | | logic bench |

The leakage figures in the tables below are lower than this run's, although the clamps, their
benches and the kit did not change between the two runs; which run those figures came from was not
traced.

The CI run of 7e2850a (two cores of the second machine, clean clone) holds the offset deck's error
slicers on dac_thr7's output impedance at their mid code (benches/thr_held.spice). Its figures are
those of the run of bd70d37 below except these (the trims are the same but one, ss sample 3 b, 30
against 31):

| figure | tt | ss | ff | source |
|---|---|---|---|---|
| residual data-slicer offset, worst of two, 5 seeds | 4.27 mV | 3.67 mV | 4.39 mV | offset bench, schematic |
| untrimmed data-slicer offset, largest of 5 seeds | 31.8 mV | 33.1 mV | 32.8 mV | offset bench, schematic |

The CI run of bd70d37 (eight cores of the second machine, clean clone) follows three changes: every
bench drives and loads its blocks as the lane does (ctle1 through rx_term's legs from a 50 ohm far
end, every slicer clock from a copy of clkbuf's output end, the slicers as cells on ctle2, the
deserialisers' and divider's pins as their inverters, wire and the logic's pins on ck250 and the word
nets), ctle2's idle pair is cascoded off in cal, and the parameter sets were made again with every
code held four periods in the clock table. Its figures differ from those above and below in these
rows, and add the clock rows at the end:

| figure | tt | ss | ff | source |
|---|---|---|---|---|
| residual data-slicer offset, worst of two, 5 seeds | 4.21 mV | 3.80 mV | 4.33 mV | offset bench, schematic |
| untrimmed data-slicer offset, largest of 5 seeds | 31.8 mV | 34.4 mV | 32.8 mV | offset bench, schematic |
| eye height at the data-slicer input | 262 mVppd | 293 mVppd | 217 mVppd | lane bench, front end extracted |
| model against transistors on eye height | 6.0 % | 7.0 % | 6.6 % | lane bench |
| energy per bit / supply power | 7.42 pJ / 14.8 mW | 6.38 pJ / 12.8 mW | 8.79 pJ / 17.6 mW | lane bench |
| worst hand-off window at the block pins | 266 ps | 191 ps | 313 ps | lane bench (ld_enable setup) |
| ck250 capture of the words, setup / hold (ck250 and the words loaded) | 829 / 2611 ps | 789 / 2690 ps | 854 / 2563 ps | lane bench |
| error rate at +-200 ppm, -log10 | 23.8 | 54.0 | 23.3 | model bench, model |
| settled phase less the best-eye phase | +19.2 ps | +24.8 ps | -121.0 ps | model bench, model |
| dLev headroom at READY | 30 codes | 24 codes | 38 codes | model bench, model |
| the lane's own votes, codes of the model's curve | 3.00 | 1.03 | 1.46 | lane bench |
| main cursor h0 at 12/12 | 165.6 mV | 200.9 mV | 140.6 mV | thr bench |
| threshold span; headroom | +-321 mV; 19.6 codes | +-331 mV; 13.4 codes | +-309 mV; 22.9 codes | thr bench |
| CTLE boost at 1 GHz, code 15 (ctle2 with cascodes, the slicers on it) | | 19.20 dB | | ctle bench |
| CTLE output offset, 3 sigma of 64 copies, two seeds | 11.3, 10.8 mV | 10.9, 10.6 mV | 11.3, 10.7 mV | ctle_offset bench |
| ctle2 in cal: common-mode shift at the slicer pins | 1.31 mV | 2.39 mV | 1.43 mV | slicer_cm bench |
| ctle2 in cal: data left at the slicer pins | 0.0014 mV | 0.0024 mV | 0.0010 mV | slicer_cm bench |
| interpolator largest / smallest step | 18.42 / 9.99 ps | 19.77 / 6.53 ps | 17.94 / 11.22 ps | pi bench, schematic |
| ck0 / ck180 duty cycle, worst code | 50.25 / 50.38 % | 50.61 / 50.69 % | 49.62 / 49.64 % | pi bench |
| ck0 / ck180 duty cycle, five mismatch seeds | | 49.65 to 50.66 / 50.71 to 51.33 % | | pi bench (ck180 over 51 % at seed 4, pending) |
| odd decision instants after the even ones, worst code | 497.5 ps | 497.5 ps (492.4 to 497.2 over five seeds) | 498.5 ps | pi bench |
| the same in the model's clock table, over the 64 codes | 504.2 to 505.2 ps | 505.7 to 507.0 ps | 502.1 to 504.0 ps | comet.paramgen of b13403f |
| clock path's random jitter at ck0: stages' `.noise` summed / seeded transient | | 0.74 / 0.81 ps rms | | clk_jitter bench (0.54 / 0.60 at tt, 0.43 / 0.40 at ff, signoff sim) |
| logic tests | 133 run, 0 failed, 7 listed misses | | | logic bench |

ctle2's idle pair in cal at the six crossed corners leaves at most 0.018 mV of data at the slicer pins
(slicer_cm bench at each crossing, schematic, docs/notes/crossed-cal-leak-ss-cold.md). `make crossed`
of 349ecb5 read at most 0.0014 mV there and missed only cdr_centre. The run of 2026-12-22 16:26 UTC on
the tree of 0794e31 (docs/crossed-corners.md) reads at most 0.0014 mV and misses nothing.

## Training: the logic against the corner's model (model bench; model built from schematic runs)

The RTL itself (`rtl/comet_rx_logic.sv` under Icarus and cocotb) brought up against the model to READY
at 0 ppm, then run 1000 ck125 words more to let the loop settle; over the next 2000 words the code it
used most and the thresholds then are the corner's codes. CTLE codes are the register defaults 12/12 at
every corner (a part does not know its corner).

The detector bias is trained by the logic for that code pair, against the centre of the model's 1e-12
bathtub (`rtl/centre_train.sv`, docs/notes/cdr-centre-bias.md). In TRACK on PRBS7 it holds the loop's
votes one count at a time, raises both error slicers 6 codes (about 31 mV) above their zero codes and
offsets the interpolator code outward until 8 data ones in 64 words fall under them, which marks each
edge of the eye. It then steps cdr_mm's bias (1/32 of a vote a data transition) by half the distance
from the loop's mean phase to the midpoint of the two edges, for at most 6 iterations, and moves a
lock more than a code off straight to the estimated centre. Without a PRBS7 lock in 2047 words it
falls back to the register's bias (-8) with CTLE bit 15 clear, bit 14 overrides the training, and a
trained bias is kept only for the code pair it was found at.

Each run records the sha256 digests of rtl/ and of its parameter set beside its codes (codes.json in
the bench's folder). Figures of the CI run of 2e41588, before the lock point was trained, except the rows
marked 0794e31 (the CI run of that revision):

| figure | tt | ss | ff | limit / budget | source |
|---|---|---|---|---|---|
| interpolator code at READY / settled (share of the window) | 1 / 2 (59 %) | 62 / 63 (68 %) | 5 / 5 (77 %) | | model |
| settled codes: trims (even, odd); thresholds (even, odd) | 30, 31; 30, 30 | 31, 31; 21, 21 | 30, 31; 37, 37 | | model |
| error slicers' zero codes (even = odd), dLev in codes / mV | 64; 33 / 173 mV | 63; 42 / 223 mV | 63; 25 / 119 mV | | model |
| dLev's headroom: threshold codes left at READY | 31 | **21** | 38 | >= 8 (project row dlev_headroom, R4, P1) | model |
| ck125 cycles from reset to READY (SETTLE shortened to 32 by register) | 695 | 759 | 695 | | model |
| main cursor h0 at the best phase | 182 mV | 217 mV | 130 mV | 110 to 200 mV (R4): **over at ss** | model (pulse from the extracted front end and schematic CTLEs) |
| settled mean phase less the centre of the model's 1e-12 bathtub (0794e31) | -14.4 ps | -11.7 ps | +5.3 ps | +-20 ps (project row cdr_centre, W1, X1): met | model |
| visited phases (mean +- 3 rms) inside the nearer 1e-12 edge (0794e31) | 76.0 ps | 72.0 ps | 100.8 ps | >= 60 ps (project row cdr_margin, X1): met | model |
| error rate at +-200 ppm, -log10, the lower of the two (0794e31) | 158.9 | 126.6 | 157.4 | >= 12 (model_ber) | model |
| the same at READY (the READY code's clock table) | -73.6 ps | +14.9 ps | -38.5 ps | | model |
| worst-case eye at the best phase / at the settled code | 252 / 231 mV | 268 / 269 mV | 198 / 182 mV | | model |
| codes visited in the window (dither), largest step from the settled code | 5, 2 | 3, 1 | 3, 1 | (R7) | model |
| error rate at +200 / -200 ppm, -log10, 2 x 10^5 bits each | 42.5 / 46.3 | 124.3 / 113.8 | 29.5 / 32.0 | >= 12 (model_ber) | model |
| slips and data errors in those runs | 0 / 0 | 0 / 0 | 0 / 0 | | model |
| phase spread at +200 ppm (rms) | 11.3 ps | 10.7 ps | 9.3 ps | | model |
| clock table, 64 codes: largest / smallest step; anchor to the whole lane | 19.5 / 9.2 ps; 9.4 ps | 20.3 / 7.9 ps; 11.0 ps | 19.2 / 9.9 ps; 7.2 ps | <= 30 / >= 0 ps at ss (project rows clock_table_max_step, clock_table_monotonic; F4) | schematic |

The error-rate figure takes the phases the CDR visited, 0.02 UI rms random jitter, 2 mV rms noise and,
as offsets, the limits the rows bound: 12 mV for the trimmed slicer and 20 mV for the CTLE, in the
worse direction. The model's bathtub at ss and the training trace at tt (`make trainplots`, model):

![bathtub ss](plots/bathtub_ss.png) ![training trace tt](plots/training_trace_tt.png)

## Lane with the logic's codes (lane bench, transistor lane: front end extracted, other blocks schematic)

The lane bench trains at 0 ppm against the corner's committed parameter set (comet/params, made by the
same decks from the same netlists; its digest is checked), where the model bench measures the set
again, so the two benches' settled codes can differ slightly: in the CI run of this revision they
agree but for tt's thresholds (30 in the lane bench, 31 in the model bench). The lane runs at the
settled code and thresholds. The lane bench's decks join the extracted front end's equal parallel
fingers into one instance each (exact without mismatch; docs/notes/lane-bench-fingers-merged.md).

| figure | tt | ss | ff | limit / budget |
|---|---|---|---|---|
| codes the lane ran with (settled): interpolator; trims; thresholds | 2; 30, 31; 30, 30 | 63; 31, 31; 21, 21 | 5; 30, 31; 37, 37 |  |
| interpolator code at READY in the same training | 1 | 62 | 5 |  |
| PRBS7 errors / bits compared by the RTL checker | 0 / 192 | 0 / 192 | 0 / 192 | 0 errors, >= 127 bits |
| bit order from the known pattern | right | right | right | (R1) |
| eye height at the data-slicer input, at the settled code (front end extracted) | 260 mVppd | 300 mVppd | 210 mVppd | >= 80 at ss, extracted |
| the model's eye at the same phases, bits and codes | 255 mVppd | 295 mVppd | 205 mVppd |  |
| model against transistors | 1.7 % | 1.8 % | 2.5 % | <= 20 % (eye_agreement) |
| the lane's own words through the RTL phase detector: vote balance in codes of the model's curve (12 words) | 1.92 | **2.20** | 0.38 | <= 2 (project row r2_vote_codes, P2) |
| worst hand-off window at the block pins (setup or hold) | 266 ps | 189 ps | 312 ps | >= 150 ps (budget, R1) |
| the CDR's ck0 decision phase, mod 1 UI: lane (measured at the slicers) / model's clock table | 370 / 366 ps | 437 / 427 ps | 329 / 326 ps | (R2) |
| coupling caps' initial differential voltage | 0 mV | 0 mV | 0 mV | < 1 mV (R5) |
| supply power, references included | 14.7 mW | 12.7 mW | 17.5 mW | 30 mW (stretch) |
| energy per bit | 7.4 pJ | 6.3 pJ | 8.7 pJ | <= 15 pJ at tt (stretch) |
| the logic's energy per bit, apart (flow bench: typical Liberty, routed parasitics) | 1.12 pJ | | | |
| lane and logic together | 8.5 pJ | | | <= 15 pJ at tt (stretch) |

The hand-off windows are between the clock edge at the receiving block's pin and the nearest change of
its data pin; the receiving flip-flop's own setup and hold are not subtracted. The logic's energy is
the flow bench's (2.30 mW at 125 MHz with its stated activity, typical Liberty, routed parasitics: 1.15
pJ a bit at 2 Gb/s), stated apart from the lane's, which holds no logic. The earlier 3.37 mW came from
other RTL and a larger netlist (docs/notes/flow-power-enable-flops.md).

Eye at the data-slicer input, tt (`make lane` of the revision before the junctions, wire loads and
the new ctle2 and clkbuf: code 11, 264.5 mVppd, 0 PRBS errors in 192 bits; the dashed line is the CDR's
ck0 decision phase). It was not drawn again for this revision (lane bench at tt: 260 mVppd, code 2):
![eye tt](plots/eye_tt.png)

## Blocks (front end extracted; the rest schematic)

| block | figure | tt | ss | ff | limit / budget | run |
|---|---|---|---|---|---|---|
| front end | on-die capacitance at each pad, bond pad excluded, extracted (worse pad) | 101.0 fF | 106.8 fF | 94.9 fF | <= 120 fF extracted | pad bench (both configurations) |
| | of it: ggNMOS drain, PMOS drain (schematic copies), termination, ctle1 input, wiring (extracted less the clamps and termination) | 21.7, 29.8, 5.2, 13.6, 30.7 fF | 23.8, 32.2, 6.2, 13.9, 30.7 fF | 19.4, 27.4, 4.2, 13.1, 30.7 fF | (R6); wiring budget 25 fF before layout (pending frontend_wiring) | pad bench |
| | worst differential return loss, 10 MHz to 1 GHz, bond pads included, extracted | 29.8 dB | 21.6 dB | 20.3 dB | >= 12 dB extracted | pad bench |
| | HBM peak at the pad, worst of 1 and 2 kV, both polarities, vdd floating or held at 0 V | 101.9 V | 104.6 V | 99.4 V | reported, no rating | esd bench |
| | of it at 2 kV: positive, vdd floating / held; negative | 35.9 / 33.7; 101.9 V | 36.7 / 34.4; 104.6 V | 35.0 / 32.9; 99.4 V | | esd bench |
| | peak across ctle1's input gate (to its source / to vss) | 101.5 / 101.8 V | 104.3 / 104.5 V | 98.9 / 99.3 V | | esd bench |
| | series resistance of the conducting junction, from the drawn geometry: PMOS drain diode / ggNMOS drain diode | 26.4 / 126.4 ohm | | | upper bound (low-injection well terms) | esd bench |
| | leakage at 125 C: both pads' clamps and the rail clamp (rail clamp alone) | 7.3 nA (4.9) | 5.8 nA (3.9) | 10.5 nA (6.8) | reported; rail clamp < 10 nA (F6) | esd bench at 125 C |
| | drawn area (bounding box); one esd_clamp; the rail clamp's PMOS (four rows) | 20415 um2; 157 um2; about 11600 um2 | | | reported (reference article: about 684 um2 a pad for local clamps) | signoff/frontend.toml; the GDS's cells |
| ctle1 + ctle2 | boost at 1 GHz over DC, code 15 | | 19.2 dB | | >= 12 dB at ss | ctle bench |
| | output offset under mismatch, 3 sigma of 64 copies, codes 12/12, two seeds | 14.3, 15.1 mV | 13.6, 14.6 mV | 14.6, 15.2 mV | <= 20 mV (project row ctle_offset, F3) | ctle_offset bench |
| | supply current, both stages and references | | 3.44 mA | | 1.2 + 2.5 mA (budget, tt) | ctle bench |
| pi + clkbuf | largest / smallest phase step over 64 codes, wrap included (the lane's loads, I/Q through 50 ohm) | 18.5 / 10.0 ps | 19.7 / 6.5 ps | 17.8 / 11.3 ps | <= 30 / >= 0 ps at ss | pi bench |
| | the same under mismatch, five seeds (largest of the largest, smallest of the smallest) | | 20.6 / 6.2 ps | | <= 30 / >= 0 ps (project rows pi_mismatch_*) | pi bench |
| | worst duty cycle of ck0 over the 64 codes | 50.26 % | 50.61 % | 49.61 % | 50 ± 1 % (project row ck_duty_cycle, R7) | pi bench |
| | clkbuf's delay spread over the 64 codes (pi output crossing to ck0) | 2.25 ps | 3.35 ps | 1.69 ps | <= 5 ps (project row clkbuf_delay_spread, T3) | pi bench |
| | supply current, pi + clkbuf | 2.77 mA | 2.64 mA | 2.99 mA | 3 mA (budget, tt) | pi bench |
| ctle2 + sa_latch + dac_trim6 | residual offset at the slicer pins after the logic's trims found in the operating state (offset_cal through d_cosim), worst of two, 5 seeds | 3.2 mV | 4.1 mV | 4.5 mV | <= 12 mV; <= 6 mV (project row offset_design, T2) | offset bench |
| | untrimmed offset, 5 seeds, largest | 30.9 mV | 30.6 mV | 31.6 mV | reported | offset bench |
| ctle2 in cal | common mode at the slicer pins, cal = 1 against cal = 0 | 1.33 mV | 0.78 mV | 2.27 mV | <= 25 mV (project row cal_cm_tracking, S1, T2) | slicer_cm bench |
| | data left at the slicer pins at the decision instants in cal, ctle1 at full swing | 0.20 mV | 0.27 mV | 0.09 mV | <= 1 mV (project row cal_data_isolation, R3, V4) | slicer_cm bench |
| sa_latch + dac_thr7 | threshold span, input-referred at ctle2's output common mode | ±309 mV | ±324 mV | ±305 mV | ±260 to ±350 mV (project row thr_span, F1) | thr bench |
| | step, average / largest | 4.87 / 4.91 mV | 5.10 / 5.16 mV | 4.80 mV (average) | about 4 mV (F1) | thr bench |
| | threshold pair's gain k (secant to dac_thr7's full scale) | 1.02 | 1.13 | 0.96 | | thr bench |
| | error slicer's untrimmed offset, sigma of 16 copies | 13.1 mV | 14.0 mV | 13.2 mV | | thr bench |
| | headroom (span - h0 - 4 sigma) / largest step, codes 12/12 | 15.3 | **8.3** | 24.9 | >= 8 (project row thr_headroom, P1) | thr bench (ff: single-bench run of the same deck, schematic) |

The offset bench runs at trtol 1: at the default the time grid decided slicer outcomes within several
mV of their threshold, so the residual read 5.4 to 9.7 mV for one trim code depending on when it was
measured (docs/notes/offset-bench-time-grid.md). At trtol 1 repeated bisections agree within 0.3 mV,
and ff seed 4 reads 10.17 mV against 10.44 mV with a 5 ps largest step.

Channel (bench part, no devices): 14.0 dB differential loss at 1 GHz, 9.7 ns delay; the transient pulse
response matches the FFT of the `.ac` S21 within 0.05 % of the peak (`tests/test_channel.py`).
![channel loss](plots/channel_loss.png)

## Logic (logic bench: cocotb under Icarus, Verilator lint, Yosys synthesis)

Modules: gearbox_2to1, prbs7_check, offset_cal, mm_pd (with mm_pd_pairs and mm_pd_sum), cdr_mm (with
dlev_track), centre_train, pi_decode, bringup_seq, regs and the top comet_rx_logic. The bench runs unit
tests of each, the reset test (every output port free of X and Z at every ck250 edge from reset until
100 ck125 cycles after release), the top against the link model at the committed tt, ss and ff
parameter sets (bring-up with the lock point trained, the fallback without PRBS7, the register
override, calibration, CDR lock from 8 start codes, ±200 ppm over 2 x 10^5 bits, a dead channel, a
stuck slicer, ±2000 ppm, an override jump in READY, a recalibration request), the mission tests at the
tt and ss sets, jitter tolerance at tt at 100 kHz and 1 MHz, and lint and synthesis of every module as
a top.

The logic bench on the tree of 0794e31 (outside CI) ran 151 tests. 145 passed, none failed, and 6 are
listed misses (`tb/misses`). Three are the calibration test's read-back of the error slicers' zero
codes at tt, ss and ff. Two are SJ the loop cannot follow (1.2 UI at 100 kHz) going unreported at tt
and ss. The last is jitter tolerance at 100 kHz, while 1 MHz now meets its floor. Every ck125 register
takes at most a sum and a decision, so the CDR loop takes six ck125 cycles from the captured word to
the interpolator code, the architecture's whole budget (rtl/README.md).

The trained bring-up in the same run (test bringup_reaches_ready, the model's 1e-12 bathtub from
comet.model.centre on the committed sets):

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| centre of the 1e-12 bathtub (its edges); width | 9911.5 ps (9789.4 to 10033.7); 0.489 UI | 9942.9 ps (9836.0 to 10049.9); 0.428 UI | 9890.0 ps (9762.7 to 10017.4); 0.510 UI | |
| settled mean phase less the centre | +1.2 ps | -13.7 ps | +3.7 ps | ±20 ps (cdr_centre) |
| margin from the visited phases (mean ± 3 rms) to the nearer 1e-12 edge | 97.8 ps | 66.6 ps | 98.5 ps | >= 60 ps (cdr_margin) |
| trained bias, 1/32 vote a transition | -11 | -1 | -20 | |
| ck125 cycles from reset to READY | 9005 | 4746 | 6852 | |

With scrambled data in place of PRBS7 the training fell back. The loop was centred at cycle 2866 in
TRACK with the bias at -8 and bit 15 clear, and TRACK's time-out ended in FAULT 4. With bit 14 set the
lane reached READY untrained at a bias of -3 in 818 to 882 cycles, and after a training a new CTLE
pair gave the register's -8.

Quick probe runs of the logic against the committed sets (cocotb, seed 11, not a bench) add the rest.
At +200 / -200 ppm the settled phase less the centre reads -13.6 / +19.9 ps at tt, +15.0 / +4.5 ps at
ss and +5.2 / -1.6 ps at ff. With the training skipped, a bias of 0 settles 104.7 / 72.9 / 84.1 ps
early at tt / ss / ff, and the fallback bias -8 settles -14.7 / +17.5 / -54.3 ps from the centre.
After the eight restarts of the eight-start test at ss the lock settles 28 to 45 ps after the centre
(pending centre_after_restart_ss).

Mission traffic (logic bench, tt and ss models; READY reached on PRBS7, then the far end's data
changes). The cases ran in the logic bench on the tree of 0794e31, outside CI, and every one passed
but the listed miss, whose error counts are those of the CI run of 2e41588. A relock in ACQUIRE now
needs an open eye check as well as cdr_mm's lock. The loop's votes are held, both error slicers sit 6
codes above their zero codes, and 4 data ones under them in 128 words call the eye shut
(docs/notes/rtl-far-ppm-false-lock.md).

| case | tt | ss | expected |
|---|---|---|---|
| 10^5 bits scrambled; runs of up to 64 equal bits | READY held, 0 errors | READY held, 0 errors | no loss, no relock |
| 10^5 bits scrambled at +200 ppm | READY held, 0 errors, no loss | READY held, 0 errors, no loss | no loss, no relock |
| 10^5 bits scrambled at -200 ppm | READY held, 0 errors, no loss | READY held, 0 errors, no loss | no loss, no relock |
| 10^5 bits scrambled with SJ: 1 MHz 0.12 UI, 20 MHz 0.1 UI, 100 kHz 0.3 UI | READY held, 0 errors | READY held, 0 errors | no loss, no relock |
| SJ 1.2 UI at 100 kHz (beyond what the loop follows) | 2,229 errors, no loss reported | 2,082 errors, no loss reported | a loss (listed miss) |
| channel dead for 2 us, then back | found in 162 cycles; ACQUIRE, READY; 0 errors after | found in 145 cycles; the same | one relock, no TRACK |
| channel dead for good | found in 162 cycles; FAULT 3 | found in 145 cycles; FAULT 3 | within 1,024 cycles |
| step to +2000 / -2000 ppm in READY | found in 4,834 / 12,642 cycles; READY dropped and never asserted again (every eye check shut); FAULT 3 | found in 7,313 / 3,601 cycles; the same | found within 32,768 cycles; READY not again; FAULT 3 |
| PRBS monitor on, burst of errors | lock_lost; ACQUIRE, TRACK, READY | the same | one relock |

Jitter tolerance at tt is measured by `make jtol` on the tree of 0794e31 (seed 11, outside CI). The
RTL CDR runs against the tt model with its lock point trained and sinusoidal jitter on the Tx edges,
and the tolerance is the amplitude where the estimated error rate reaches 1e-12 with READY held and
no data error. It reads 0.438 / 0.219 / 0.172 / 0.164 / 0.172 / 0.180 UI at 0.1 / 0.25 / 1 / 2.5 / 10
/ 20 MHz, against floors of 0.489 / 0.255 / 0.139 / 0.116 / 0.104 / 0.102 UI. The floors derive from
the 0.489 UI width of the tt model's 1e-12 bathtub. From 1 MHz up the floors and the architecture's
curve are met. 100 and 250 kHz are under them (pending jtol_floors), because the loop is slew-limited
there (Kp = 1/8 code a vote, Ki = 2^-11). In those runs the CDR's mean phase sat 16.6 ps before the
centre, on the side where the lagging phase leaves the eye. The plot is of that run. With the detector
bias -1/2, before the training, the logic bench of the CI run of 2e41588 read 0.19 UI at 100 kHz and
0.109 UI at 1 MHz.

![jitter tolerance](plots/jitter_tolerance.png)

## Crossed corners

`make crossed` runs each block's shortest bench and the model bench at six crossings of the
specification's ranges that the sign-off corners do not cross (outside CI, schematic). Its run of
2026-12-22 16:26 UTC on the tree of 0794e31 is in `docs/crossed-corners.md`, and it has no misses.

The CDR's settled phase less the centre of the model's 1e-12 bathtub reads +16.8 / +18.7 / -2.9 /
+1.8 / -1.6 / -1.6 ps at ss -40 °C, ff 125 °C 1.71 V, tt with passives high, tt with passives low, ss
with passives low and ff with passives high (at most ±20). The margin from the visited phases to the
nearer 1e-12 edge reads 68.2 / 69.2 / 79.8 / 95.3 / 87.9 / 85.8 ps at the same crossings (at least 60),
and the model's error rate holds at 54.0 decades or more. The interpolator's largest step is 18.2 ps
at ss, -40 °C and 20.0 ps at ff, 125 °C, 1.71 V (at most 30; 31.0 ps at ss, -40 °C before clkbuf's
limiter). The residual offset after trim, nominal devices, is at most 1.3 mV at every crossing (at
most 12).

The run of 349ecb5, with the detector bias -1/2 and against the earlier best-eye phase, missed
cdr_centre at four crossings (+57.6, -53.5, +37.2 and -51.5 ps against 20 ps).

## The drawn front end

`layout/frontend.py` (gdstk) draws the two esd_clamps (ggNMOS and high-Vt gate-off PMOS, each in its
guard ring, drains under a met3 pad plate), the rail clamp (high-Vt PMOS, 320 x 25 um at L 0.25, with
its two-inverter trigger, res_high_po and MIM) and rx_term (four-head legs, divider under its MIM);
76 x 268 um. Its own configuration `signoff/frontend.toml` passes: DRC in the kit's KLayout deck and
Magic's full rules, LVS (netgen), capacitance-only extraction, and its row pad_capacitance (107.0 fF
at ss, extracted; CI run of f805318). Every diffusion and tap lies under nsdm or psdm, a kit rule
that neither deck checks; `tests/test_frontend_layout.py` does
(docs/notes/layout-ring-tap-implant.md). Bond pads sit beside the left edge at a 62 um pitch (the
benches keep 100 fF a bond pad); the pad nets end at ctle1's input pins on the right edge. The metal
in the ESD paths is sized for 1.33 A (2 kV HBM) at 0.2 A per um2 of cross-section (a design figure;
the kit gives no ESD current rule). The HBM figures above take each conducting junction's series
resistance from this drawing with the kit's low-injection sheet values, an upper bound (no
conductivity modulation or snapback in the kit's models): far above the reference article's 4 V bar
for thin-oxide inputs, and no rating is claimed (pending esd_hbm_series_bound).

![front end layout](plots/frontend_layout.png)

## Robustness (outside CI; `python3 -m comet.robust`, `make robust`)

Designers' questions at review, judged by no row. The interpolator at ss (the pi bench as the sign-off
runs it, schematic, its I/Q sources changed): with Q off quadrature by ±5° and Q's amplitude ±10 %
from I's, the largest step over the 64 codes is 23.5 to 24.8 ps (nominal 21.8) and the smallest 9.7
to 11.3 ps: monotonic and under 30 ps in all four corners of that box; the duty cycle stays 49.3 %.

| case | largest step | smallest step |
|---|---|---|
| nominal | 21.8 ps | 11.3 ps |
| Q +5°, ×1.1 | 24.3 ps | 11.3 ps |
| Q +5°, ×0.9 | 24.8 ps | 9.7 ps |
| Q -5°, ×1.1 | 23.5 ps | 9.8 ps |
| Q -5°, ×0.9 | 24.3 ps | 11.2 ps |

A 5 % supply step during TRACK at ss, in the link model (model; an earlier run, with the RTL before
the lock point was trained): the parameters measured again at 1.6245 V (extracted front end,
schematic blocks: the clock path 24 to 32 ps slower over the 64 codes, 29 ps at the READY code; the
data path's best-eye phase, that run's reference, 18 ps later; h0 207 against 208 mV), and the RTL
brought up against the ss set committed then, then stepped at once to the low set and back, 4000
words (64 000 bits) a window: the state stays READY, no data or PRBS error, no slip, no loss of the
checker's lock; the CDR moved from codes 6 to 8 before the step to 4 to 7 after it. A step with zero
rise time is the hard case; a supply's real step takes nanoseconds.

## Views for integrators

`docs/touchstone/` (generated by `python3 -m comet.touchstone`, `make touchstone`; outside CI): the
receiver's input at the die as a two-port (padp, padn; 50 ohm a port, 10 MHz to 10 GHz) at tt, ss and ff
from the extracted front end with ctle1 and ctle2 (schematic) at the register-default codes, and the
bench board (bond pads, coupling caps, stripline) as a four-port (|Sdd21| -14.01 dB at 1 GHz). Their
differential return loss with the 100 fF bond pads added, worst from 10 MHz to 1 GHz: 29.9 / 21.6 /
20.3 dB at tt / ss / ff (the pad bench: 29.8 / 21.6 / 20.3 dB); at 5 GHz 16.2 / 14.6 / 15.6 dB.

![return loss](plots/return_loss.png)

## The logic through the flow (flow bench of the sign-off)

`flow/`: OpenROAD-flow-scripts on sky130hd for comet_rx_logic (read_slang, `SYNTH_ARGS = -noabc`, no
adder map, ABC run on six modules apart, `OR_SEED` 7, slow and fast Liberty in one run); ck250 at 4 ns,
ck125 a generated clock on a buffer after the divider, data8/err8 on ck250 rising (input delay 1.0 to
3.0 ns), the register port and the code outputs on ck125 (flow/constraint.sdc states each budget, with
a 5 % derate). Setup is repaired with both corners loaded, hold once after the clock tree with the fast
Liberty alone (docs/notes/flow-hold-mixed-corners.md). The flow's own `make lvs` fails as installed
and is neither run nor counted. Figures of the flow bench (OpenSTA on 6_final with the flow's SPEF,
one corner loaded at a time), setup, hold and power from the CI run of 0794e31, the rest from the
CI run of 2e41588:

| figure | value | limit |
|---|---|---|
| worst setup slack (slow: ss 100 °C 1.60 V / fast: ff -40 °C 1.95 V) | **-0.525** / +0.612 ns | >= 0: **missed at the slow corner** (pending comet_rx:spec:flow_setup_slack) |
| worst hold slack (slow / fast) | +0.342 / +0.143 ns | >= 0 |
| detailed router's violations | 0 | 0 |
| die / core area; cells routed (synthesised) | 133 229 / 130 145 um2; 5 820 (5 436) | |
| power at tt (typical Liberty), ck250 250 MHz and ck125 125 MHz, data toggling 0.5 a ck250 cycle | 2.53 mW | |
| the logic's energy per bit at 2 Gb/s | 1.27 pJ | (the lane's: 7.4 pJ at tt; together 8.7 pJ, stretch limit 15) |
| run time in that CI run (four threads, beside the corner benches) | 18.2 min wall, 44.4 CPU-minutes | |

With centre_train and cdr_mm's bias per data transition (this revision), the flow bench on this
revision's tree before its commit (outside CI) misses setup at the slow Liberty corner (ss 100 °C 1.60
V) by 0.53 ns. The worst paths end at cdr_mm's code_dev accumulator and its phase, integral and
proportional registers. The fast corner holds setup at +0.61 ns, hold is +0.13 ns and DRC is clean
(0 violations). ABC maps every cone of a kept module to the depth of its deepest one, so the
training's deeper cones in cdr_mm slowed all its adders. Eight recorded runs read -1.41, -1.20, -0.77,
-1.11, -0.08, -0.05, -0.53 and -2.63 ns, and the logic as committed is the seventh's (pending
comet_rx:spec:flow_setup_slack; docs/notes/flow-centre-train-timing.md).

Before the training, with the loss detector, the detector bias -1/2 and the PRBS monitor, the slow
corner's worst paths moved with each placement; six more recorded runs (attempts 9 to 14 in
docs/notes/flow-setup-attempts.md) cut dlev_sat, cdr_code, dLev's vote, the bias compare and
prbs7_check's lock decisions to registers, and the worst paths were then the gearbox's port
paths (+0.15 ns). Before that, setup at the slow corner took eight recorded runs: -34.0, -4.33
and -2.76 ns with the platform's adder map, -1.61 ns without it, then -1.00 and -1.14 ns while every
ck125 register was cut to a sum and a decision (docs/notes/rtl-sum-and-decision.md), and +0.104 ns once
the hold buffers that the fast-corner repair had put on the gearbox's reset and `loaded` nets were gone
(docs/notes/rtl-rs125-reset.md), and +0.111 ns with bringup_seq comparing only its state's own limits
(docs/notes/rtl-bringup-compare-sim-cost.md). In the run before that one, the worst paths were
bringup_seq's state to the threshold outputs (+0.10 ns), prbs7_check's lock_lost (+0.12 ns) and the
gearbox's port paths (+0.14 ns), short of the +0.3 ns aimed at. The CDR loop now uses all six ck125 cycles of its latency budget.

The routed block of that run (`flow/plot_routed.py` on its 6_final.gds):

![routed logic](plots/flow_routed.png)

## Second lane: crosstalk (`make crosstalk`, outside CI)

Two whole transistor lanes on one die sharing the rail clamp and one vdd and one vss pin (1 nH and
0.1 ohm each, no added decoupling); the aggressor receives its own PRBS7 at full swing, 63 bits apart
from the victim's stream; the victim's front end is the extracted one less the rail clamp, the
aggressor's the whole extracted front end; ctle1 to clkdiv4 schematic (`python3 -m comet.crosstalk`,
runs of 2026-12-20, 12:55 to 14:08 UTC, training on the RTL before the restructuring; docs/crosstalk.md):

| figure | tt | ss |
|---|---|---|
| victim eye at the data-slicer input, aggressor idle / sending | 264.6 / 264.4 mV | 304.1 / 304.4 mV |
| victim eye loss | 0.26 mV | -0.28 mV (within the deck's own noise) |
| victim PRBS7 errors, idle and sending | 0 of 192 | 0 of 192 |
| supply droop at the shared clamp below its mean, idle / sending | 44.2 / 47.1 mV | 30.8 / 31.8 mV |
| supply peak to peak, idle / sending | 89.5 / 95.6 mV | 58.7 / 61.1 mV |

The supply's ripple is mostly the slicers' clock load at 2 GHz, there with the aggressor idle; the
aggressor's data add about 3 mV of droop. ff, a fractional-UI offset between the lanes, mismatch and
added decoupling were not run.

## Not measured yet

The release check (`signoff run signoff/comet_rx.toml --release`) ran once, before the flow met setup;
its spec check failed the rows open then, as a release must, and its faults had not ended when that
run was stopped (pending release_check). It was not run on this revision. CI on two cores was timed
on 765d74a, not on this revision (README). ff and mismatch in the crosstalk runs were not run;
ctle1 to clkdiv4 are not drawn, so every row the sign-off judges is "on the schematic" but
pad_capacitance in signoff/frontend.toml. `signoff/pending` lists each with its reason.
