# comet-rx review table

Each finding of the plan's design review (R1 to R10), of the second review of the plan (S1, S2), of the
review of the first cut (F1 to F6) and of the review of the plan for training, layout and flow (P1 to
P5), with the test or run that shows its fix, or the pending key that says it is not built yet.
"Lane" and "model" are the two benches of `python3 -m comet.lane` (sign-off benches `lane` and
`model`), which run at tt, ss and ff on the transistor blocks (schematic): `model` measures the
corner's link-model parameters and runs the RTL logic against the model; `lane` does the same, then
the whole transistor lane with the logic's codes. Their figures are in the datasheet.

| finding | fix in the design | shown by | state |
|---|---|---|---|
| R1 deserialiser hand-offs race, bit order flips | deser4 shifts on ck falling and loads on ck rising with ld0/ld180; clkdiv4's ck250 rises 1.5 ns after the even load (docs/interfaces.md, deser4 and clkdiv4) | lane prints `handoff_*_setup_ps` / `_hold_ps` for slicer to shift, shift to load, the load enable, and load to the ck250 capture, and `bit_order_ok` from a known 32-bit pattern ahead of the PRBS, at every corner; `tests/test_deser.py` checks the order and the >= 150 ps windows at tt | run; figures in the README |
| R2 the model's code does not carry over | the model's parameters are measured at each corner on the Tx's time origin, loaded as in the lane: the slicer's decision instant, the pulse response at the slicer input, the decision instant of all 64 interpolator codes (anchored to the whole lane's quadrant codes); the lane runs with the code the RTL CDR reached against that model | lane prints `cdr_phase_ck0_ps` / `cdr_phase_ck180_ps` (the model's phase of the READY code) beside `phase_lane_ps` (measured at the slicers' decision instants in the lane run), and `r2_code_error`: the lane's own words through `rtl/mm_pd.sv`, the vote balance in codes of the model's vote-against-code curve (project row r2_vote_codes, at most 2) | run (r2_vote_codes missed at tt, on the pending list); the logic in the loop of the transistor deck itself, the first plan, was replaced by this test (P2: a warm-started CDR in a 224-bit lane could not fail) and is not built |
| R3 calibration shorted a live shared node | sa_latch's cal opens series gates and shorts its own gates to its own common-mode reference | `benches/slicer_cm.sp` (`cal_leak_mv`, the project's row cal_data_isolation: +-50 mV of PRBS on the pins during cal leaves at most 0.017 mV at the gates); the `offset` bench drives PRBS at the slicer inputs while its trim search runs (residual 9.9 mV worst over 5 seeds at three corners, at most 12) | run |
| R4 error-slicer threshold cannot reach dLev | CTLE register defaults 12/12 (the same at every corner); dac_thr7's span held over corners (F1); cdr_mm saturates the threshold at 0 with a sticky flag, never wraps. 13/13 held h0 in 110 to 200 mV but over-equalised the pulse (docs/notes/ctle-default-codes-h0.md) | thr bench prints `h0_mv` (project row h0_window) and `headroom_codes` (thr_headroom, at least 8); model bench prints `dlev_headroom_codes` at READY (dlev_headroom, at least 8); `tb/test_cdr_mm.py` `cdr_dlev_saturates_never_wraps` | run: the headroom rows are met (10.4 codes at ss, 25 at READY); h0 is 210 mV at ss, over the 200 mV window: pending `comet_rx:spec:h0_window` |
| R5 AC coupling upsets the start | the bench Tx holds 0 V differential through the operating point and a run-in; bringup_seq's SETTLE (2^20 ck125 cycles by default) before CAL | lane prints `cap_initial_diff_mv` at every corner; `tb/test_bringup_seq.py` `sequencer_settle_counts_register` | run |
| R6 one CTLE cell broke the pad budget | ctle1 and ctle2 are separate cells; ctle1's pair is small | `benches/pad.sp` prints each contributor to the pad capacitance (`c_ggnmos_ff`, `c_pmos_ff`, `c_term_ff`, `c_ctle1_ff`, `c_wire_ff`) beside `cpad_ff` | run (schematic); extracted: pending `layout_frontend` |
| R7 the timing sum was 0.58 UI | fractional Kp (1/8 code) and an integral path of 16 fractional bits in cdr_mm; 50 +- 1 % duty cycle | `benches/pi.sp` prints the duty cycle (`duty_pct`); the model bench prints the CDR's dither at 0 ppm after READY (`dither_codes`, `dither_max_codes`) and the phase spread at +-200 ppm (`phase_sd_plus200_ps`, `phase_sd_minus200_ps`); `tb/test_cdr_mm.py` `cdr_integral_learns_200ppm` | run |
| R8 the PRBS7 checker locked onto junk | prbs7_check seeds only on command and never from zeros, locks after 32 clean bits, flags loss of lock | `tb/test_prbs7_check.py`: all-zero start, late seed, loss of lock, single errors counted exactly, both bit orders | run (logic bench) |
| R9 the half-eye budget spent its margin twice | CTLE offset included in the budget (20 mV, 3 sigma, F3) | `benches/ctle_offset.sp`: 64 mismatched copies at the register-default codes, `offset_3sigma_mv`, project row ctle_offset (at most 20 mV, tt, ss, ff, 2 seeds); the model's error-rate figure applies 12 + 20 mV in the worse direction | run |
| R10 the HBM figure would not follow the clamp sizes | the esd bench adds each junction's series resistance from its geometry | none yet | not built: pending `esd` |
| S1 slicers trimmed at a common mode that need not match the one they work at | sa_latch takes its cal reference from the midpoint of its own input pins through 2 x 52 kohm res_high_po and a 1 pF MIM, so it follows ctle2's output common mode at every corner | `benches/slicer_cm.sp` prints `cal_cm_error_mv` at input common modes of 1.10 and 1.45 V, judged by the project's own row cal_cm_tracking (at most 25 mV; 17.5 / 16.7 / 18.9 mV at tt / ss / ff); the `offset` bench measures the residual with cal = 0 at ctle2's output common mode of the corner | run |
| S2 overriding the interpolator code makes the logic's clock jump | pi_decode moves the applied code at most one step per ck125 cycle, the shorter way round, also on entering and leaving an override; regs' override goes through it | `tb/test_pi_decode.py`: a 32-code jump, 33 and 31 codes, entering and leaving an override; `tb/test_comet_rx_link.py`: an override jump in READY against the tt model | run (logic bench) |
| F1 the error-slicer threshold's span and step moved fourfold with common mode | dac_thr7's output common mode is 0.65 vdd (ratiometric), which holds the threshold pair's gain about as well as a follower would; span set inside +-260 to +-350 mV input-referred at ctle2's output common mode (docs/notes/dac-thr-common-mode.md) | thr bench prints `span_mv`, `step_mv`, `step_max_mv`, `k_threshold` at tt, ss, ff (project row thr_span, 260 to 350 mV) | run |
| F2 the lane sampled at the bench's phase, not the CDR's | the lane's interpolator code is the one the RTL CDR applied at READY against the corner's model | lane prints `cdr_minus_best_ps` (the CDR's phase less the best-eye phase), `eye_model_at_best_mv` and `eye_model_at_cdr_mv`, and the eye at the CDR's code (`eye_height_mv`) | run |
| F3 the CTLE's offset had no home | the half-eye budget takes 20 mV (3 sigma); the model's error rate applies it | ctle_offset bench and row (at most 20 mV at every corner, register-default codes); model `ber_decades` with 12 + 20 mV of offset | run; at the crossings ss cold and ff with passives high it read 21.2 / 21.3 mV at the old codes 8/8 and 16.1 / 16.7 mV at the defaults 12/12 (docs/crossed-corners.md) |
| F4 the lane knew 17 of 64 codes | the model's clock table holds all 64 codes for ck0 and ck180, pi and clkbuf with the lane's clock loads, anchored to the whole lane's quadrant codes (comet/linkparams.py) | model bench prints `clock_max_step_ps`, `clock_min_step_ps` and `clock_anchor_error_ps`; the +-200 ppm runs turn the code through every code | run |
| F5 the trims on transistors were not the logic's | rtl/offset_cal.sv drives the trim bits in the offset deck through d_cosim (Icarus) | offset bench prints the RTL's codes (`trim_a`, `trim_b`) and the residual at tt, ss, ff with 5 seeds (row offset_residual); planted fault offset_cal_majority (majority inverted) must fail that row | run |
| F6 the rail clamp leaks 68 nA at ss, 125 C | not in this work (the front end's issue) | none yet | not built: pending `esd` |
| P1 with +-260 mV, dLev saturates at ss | F1 first: span and the CTLE's register defaults chosen so that h0 + 4 sigma of the error slicer's offset fits with at least 8 codes to spare | thr bench `headroom_codes` (thr_headroom); model bench `dlev_headroom_codes` at READY (dlev_headroom) | run |
| P2 a warm-started CDR in a 224-bit lane could not fail | the fixed-code lane's own words go through the RTL phase detector alone | lane `r2_code_error` (project row r2_vote_codes, at most 2 codes) | run |
| P3 rows judged on numbers from outside the run | the model bench measures its parameters in the run and applies the rows' limits (12 mV, 20 mV), the CTLE's 20 mV is a row measured at every corner; the logic bench's committed parameter sets carry a digest of their netlists, channel and CTLE codes | `tests/test_paramsets.py` fails on a stale set; ctle_offset row | run |
| P4 CI cost grows past its budget unseen | the closing note gives CI's wall and CPU time; runs that judge no row (crossed corners) are make targets outside CI | the closing note of each issue | see the closing note |
| P5 the training issue was ordered backwards | the threshold repair (F1) came first; the committed parameter sets were made after it | git history of this revision | done |
