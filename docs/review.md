# comet-rx review table

Each finding of the plan's design review (R1 to R10), of the second review of the plan (S1, S2), of the
review of the first cut (F1 to F6), of the review of the plan for training, layout and flow (P1 to
P5), of the review of the trained lane (T1 to T13), of its changed plan (V1 to V6), of the lane as built (W1 to W10) and of the plan after it (X1 to X5), with the test or run that shows its fix, or the pending key that says it is not built yet. The W and X findings not listed here are not built yet.
"Lane" and "model" are the two benches of `python3 -m comet.lane` (sign-off benches `lane` and
`model`), which run at tt, ss and ff on the transistor blocks (the front end extracted from its
layout, the other blocks schematic): `model` measures the
corner's link-model parameters and runs the RTL logic against the model; `lane` does the same, then
the whole transistor lane with the logic's codes. Their figures are in the datasheet.

| finding | fix in the design | shown by | state |
|---|---|---|---|
| R1 deserialiser hand-offs race, bit order flips | deser4 shifts on ck falling and loads on ck rising with ld0/ld180; clkdiv4's ck250 rises 1.5 ns after the even load (docs/interfaces.md, deser4 and clkdiv4) | lane prints `handoff_*_setup_ps` / `_hold_ps` for slicer to shift, shift to load, the load enable, and load to the ck250 capture, and `bit_order_ok` from a known 32-bit pattern ahead of the PRBS, at every corner; `tests/test_deser.py` checks the order and the >= 150 ps windows at tt | run; figures in the README |
| R2 the model's code does not carry over | the model's parameters are measured at each corner on the Tx's time origin, loaded as in the lane (the model bench measures them in each run; the lane bench trains against the corner's committed set, made by the same decks, while its digest over the netlists, the drawing, the measuring code and the CTLE codes is current): the slicer's decision instant, the pulse response at the slicer input, the decision instant of all 64 interpolator codes (anchored to the whole lane's quadrant codes); the lane runs with the code the RTL CDR reached against that model | lane prints `cdr_phase_ck0_ps` / `cdr_phase_ck180_ps` (the model's phase of the READY code) beside `phase_lane_ps` (measured at the slicers' decision instants in the lane run), and `r2_code_error`: the lane's own words through `rtl/mm_pd.sv`, the vote balance in codes of the model's vote-against-code curve (project row r2_vote_codes, at most 2) | run (r2_vote_codes missed at tt, on the pending list); the logic in the loop of the transistor deck itself, the first plan, was replaced by this test (P2: a warm-started CDR in a 224-bit lane could not fail) and is not built |
| R3 calibration shorted a live shared node | the slicers are no longer shorted: ctle2 steers its tails into a dummy path while cal = 1, so no data reaches the slicers' shared node and its common mode holds (T2) | `benches/slicer_cm.sp` (rows cal_cm_tracking: common mode at the slicer pins in cal against operation, at most 25 mV; cal_data_isolation: data left at the pins at the decision instants with PRBS at ctle1's largest swing, at most 1 mV); the offset bench runs its trim search with PRBS at ctle1 | run |
| R4 error-slicer threshold cannot reach dLev | CTLE register defaults 12/12 (the same at every corner); dac_thr7's span held over corners (F1); cdr_mm saturates the threshold at 0 with a sticky flag, never wraps. 13/13 held h0 in 110 to 200 mV but over-equalised the pulse (docs/notes/ctle-default-codes-h0.md) | thr bench prints `h0_mv` (project row h0_window) and `headroom_codes` (thr_headroom, at least 8); model bench prints `dlev_headroom_codes` at READY (dlev_headroom, at least 8); `tb/test_cdr_mm.py` `cdr_dlev_saturates_never_wraps` | run: the headroom rows are met (10.4 codes at ss, 25 at READY); h0 is 210 mV at ss, over the 200 mV window: pending `comet_rx:spec:h0_window` |
| R5 AC coupling upsets the start | the bench Tx holds 0 V differential through the operating point and a run-in; bringup_seq's SETTLE (2^20 ck125 cycles by default) before CAL | lane prints `cap_initial_diff_mv` at every corner; `tb/test_bringup_seq.py` `sequencer_settle_counts_register` | run |
| R6 one CTLE cell broke the pad budget | ctle1 and ctle2 are separate cells; ctle1's pair is small; the front end is drawn (layout/frontend.py) and every bench simulates its extracted netlist | `benches/pad.sp` prints each contributor to the pad capacitance (`c_ggnmos_ff`, `c_pmos_ff`, `c_term_ff`, `c_ctle1_ff`, `c_wire_ff`) beside `cpad_ff`, on the extracted front end: at most 106.8 fF at ss (row pad_capacitance in signoff/comet_rx.toml and in signoff/frontend.toml, at most 120), wiring 30.7 fF a pad | run, extracted; the wiring is over the architecture's pre-layout 25 fF (pending `frontend_wiring`), the row is met |
| R7 the timing sum was 0.58 UI | fractional Kp (1/8 code) and an integral path of 16 fractional bits in cdr_mm; 50 +- 1 % duty cycle | `benches/pi.sp` prints the duty cycle (`duty_pct`); the model bench prints the CDR's dither at 0 ppm after READY (`dither_codes`, `dither_max_codes`) and the phase spread at +-200 ppm (`phase_sd_plus200_ps`, `phase_sd_minus200_ps`); `tb/test_cdr_mm.py` `cdr_integral_learns_200ppm` | run |
| R8 the PRBS7 checker locked onto junk | prbs7_check seeds only on command and never from zeros, locks after 32 clean bits, flags loss of lock | `tb/test_prbs7_check.py`: all-zero start, late seed, loss of lock, single errors counted exactly, both bit orders | run (logic bench) |
| R9 the half-eye budget spent its margin twice | CTLE offset included in the budget (20 mV, 3 sigma, F3) | `benches/ctle_offset.sp`: 64 mismatched copies at the register-default codes, `offset_3sigma_mv`, project row ctle_offset (at most 20 mV, tt, ss, ff, 2 seeds); the model's error-rate figure applies 12 + 20 mV in the worse direction | run |
| R10 the HBM figure would not follow the clamp sizes | the esd bench (`benches/esd.sp`, generated by `benches/gen_esd.py` from layout/frontend.py's drawn geometry) puts each conducting junction's series resistance from the drawing (contacts, diffusion, the well or substrate path to the guard ring, the ring) between the pad and its clamp, and prints it beside the peaks | `tests/test_esd.py`: a variant with the clamp junction halved (half the area, twice the series resistance) reads a higher 2 kV peak at tt, both polarities; the esd bench prints `hbm_peak_v`, each case, and ctle1's gate peaks at tt, ss, ff | run; the peaks are far above the reference article's 4 V bar under the bench's upper-bound well terms (pending `esd_hbm_series_bound`); no rating is claimed |
| S1 slicers trimmed at a common mode that need not match the one they work at | the slicers are trimmed in operation, on ctle2's output, with ctle2's tails steered so that its output common mode is the operating one (T2) | `benches/slicer_cm.sp` prints `cm_shift_mv` (row cal_cm_tracking, at most 25 mV) | run |
| S2 overriding the interpolator code makes the logic's clock jump | pi_decode moves the applied code at most one step per ck125 cycle, the shorter way round, also on entering and leaving an override; regs' override goes through it | `tb/test_pi_decode.py`: a 32-code jump, 33 and 31 codes, entering and leaving an override; `tb/test_comet_rx_link.py`: an override jump in READY against the tt model | run (logic bench) |
| F1 the error-slicer threshold's span and step moved fourfold with common mode | dac_thr7's output common mode is 0.65 vdd (ratiometric), which holds the threshold pair's gain about as well as a follower would; span set inside +-260 to +-350 mV input-referred at ctle2's output common mode (docs/notes/dac-thr-common-mode.md) | thr bench prints `span_mv`, `step_mv`, `step_max_mv`, `k_threshold` at tt, ss, ff (project row thr_span, 260 to 350 mV) | run |
| F2 the lane sampled at the bench's phase, not the CDR's | the lane's interpolator code and thresholds are the ones the RTL CDR settled on against the corner's model (T5) | lane prints `cdr_settled_minus_centre_ps` (the settled loop's mean phase less the centre of the model's 1e-12 bathtub), `eye_model_at_centre_mv` and `eye_model_at_cdr_mv`, and the eye at the CDR's code (`eye_height_mv`) | run |
| F3 the CTLE's offset had no home | the half-eye budget takes 20 mV (3 sigma); the model's error rate applies it | ctle_offset bench and row (at most 20 mV at every corner, register-default codes); model `ber_decades` with 12 + 20 mV of offset | run; at the crossings ss cold and ff with passives high it read 21.2 / 21.3 mV at the old codes 8/8 and 16.1 / 16.7 mV at the defaults 12/12 (docs/crossed-corners.md) |
| F4 the lane knew 17 of 64 codes | the model's clock table holds all 64 codes for ck0 and ck180, pi and clkbuf with the lane's clock loads, anchored to the whole lane's quadrant codes (comet/linkparams.py) | model bench prints `clock_max_step_ps`, `clock_min_step_ps` and `clock_anchor_error_ps`; the +-200 ppm runs turn the code through every code | run |
| F5 the trims on transistors were not the logic's | rtl/offset_cal.sv drives the trim bits in the offset deck through d_cosim (Icarus) | offset bench prints the RTL's codes (`trim_a`, `trim_b`) and the residual at tt, ss, ff with 5 seeds (row offset_residual); planted fault offset_cal_majority (majority inverted) must fail that row | run |
| F6 the rail clamp leaks 68 nA at ss, 125 C | the rail clamp is a pfet_01v8_hvt (8000 um, L 0.25) behind two inverters: a longer-L nfet_01v8 had the same on/off ratio at 125 C (docs/notes/frontend-rail-clamp-leakage.md, twelve attempts); the pads' gate-off PMOS is high-Vt too (docs/notes/esd-pad-clamp-pmos-leakage.md) | the esd bench at 125 C (row clamp_leakage, at every corner: ff at 125 C is the fast-hot crossing) prints `leak_rail_na`, each pad's `leak_esd_pad*_na` and the sum `leak_na` | run: rail clamp 4.9 / 3.9 / 6.8 nA at tt / ss / ff, 125 C (under 10); the whole front end 7.3 / 5.8 / 10.5 nA; the 1 A spike in the first nanosecond is higher than the old clamp's (pending `esd_rail_clamp_first_ns`) |
| P1 with +-260 mV, dLev saturates at ss | F1 first: span and the CTLE's register defaults chosen so that h0 + 4 sigma of the error slicer's offset fits with at least 8 codes to spare | thr bench `headroom_codes` (thr_headroom); model bench `dlev_headroom_codes` at READY (dlev_headroom) | run |
| P2 a warm-started CDR in a 224-bit lane could not fail | the fixed-code lane's own words go through the RTL phase detector alone | lane `r2_code_error` (project row r2_vote_codes, at most 2 codes) | run |
| P3 rows judged on numbers from outside the run | the model bench measures its parameters in the run and applies the rows' limits (12 mV, 20 mV), the CTLE's 20 mV is a row measured at every corner; the logic bench's committed parameter sets carry a digest of their netlists, channel and CTLE codes | `tests/test_paramsets.py` fails on a stale set; ctle_offset row | run |
| P4 CI cost grows past its budget unseen | each bench's share of CI's CPU time stands beside it in signoff/comet_rx.toml; runs that judge no row (crossed corners, robustness, crosstalk, the whole jitter-tolerance curve) are make targets outside CI | CI timed on clean clones, on six and on two cores (README, Commands) | see README |
| P5 the training issue was ordered backwards | the threshold repair (F1) came first; the committed parameter sets were made after it | git history of this revision | done |
| T1 the lane is simulated without junctions, wire loads or the I/Q source impedance | every MOS device in blocks/ carries ad/as/pd/ps by one rule (end and shared strips, comet/sizing.py); the levels carry estimated wire loads (the wire level, 0.18 fF/um); the I/Q reach the pi through 50 ohm in the lane and the pi bench; the pi, offset, slicer_cm, thr, ctle, pad and model decks load and drive their blocks as the lane does | `tests/test_junctions.py` (every MOS line, the rule's values); every row in the CI run of this revision | run |
| T2 the trims are found with the CTLE's offset outside the loop | the slicers are trimmed in their operating state: ctle2's tails steered into a dummy path while cal = 1 (its outputs keep their common mode and impedance), sa_latch without a cal state; dac_trim6 at 0.65 vdd with a step of about 2 mV | offset bench (ctle1, ctle2 and four slicers on one node with the lane's clock edges; rows offset_residual and offset_design, 5 samples at tt, ss, ff); slicer_cm bench (rows cal_cm_tracking, cal_data_isolation in the new state) | run |
| T3 the interpolator's amplitude moves its phase in the cold | clkbuf takes the pi's output through a coupling capacitor and two limiting stages ahead of its inverters | pi bench with the lane's loads (rows clkbuf_delay_spread, ck_duty_cycle at tt, ss, ff; pi_mismatch_* at ss); `make crossed` at ss -40 C and ff 125 C (docs/crossed-corners.md); model bench rows clock_table_max_step and clock_table_monotonic at ss, with the planted fault pi_unit_q_swapped | run |
| T4 READY dropped as soon as the link carried mission data | cdr_mm's `lost` reads the loop, not the pattern (fewer than 8 of 64 words voting, the integral path beyond 1/4 code a cycle, dLev under 8 codes); prbs7_check checks in TRACK, and in READY only with CTRL.prbs_mon set | logic bench, `tb/test_comet_rx_mission.py` at the tt and ss models: 10^5 bits of scrambled data, of data with runs of 64 equal bits, and with sinusoidal jitter at 1 MHz (0.12 UI), 20 MHz (0.1 UI) and 100 kHz (0.3 UI) hold READY with no loss and no relock; a dead channel is found in 145 to 162 ck125 cycles (logic bench on the tree of 0794e31, outside CI); `mission_plus_200ppm_holds_ready` and `mission_minus_200ppm_holds_ready` hold READY on scrambled data at +-200 ppm; `mission_step_plus_2000ppm_no_false_relock` and `mission_step_minus_2000ppm_no_false_relock` see READY dropped and never asserted again (every relock's eye check shut, FAULT 3); the PRBS monitor flags a burst | met; jitter the loop cannot follow goes unreported (listed miss, logic_misses) |
| T5 the lane was checked at the code of READY, not where the loop settles | training runs 1000 words past READY and takes the code used most over the next 2000 words, with the thresholds then; the lane runs there | model and lane benches print the READY and settled codes and the settled phase (CI run of 589267a: settled code 11 / 10 / 14, settled phase less best-eye phase -7.9 / +5.5 / -6.9 ps; datasheet) | met; the settled phase is now judged against the centre of the model's 1e-12 bathtub with the trained bias (W1, X1) |
| T6 the error-rate figure is not shown to converge | not built | | pending review_trained_lane |
| T7 the flow's setup misses were mostly the platform's adder map | `ADDER_MAP_FILE` empty; ABC on six modules apart; every ck125 register a sum and a decision, the vote tree's second register being the loop's sixth and last budgeted cycle; the gearbox's words straight to enable flops; the ck125 reset synchroniser cleared by rstb | flow bench: setup +0.111 ns at the slow corner, hold +0.115 ns, 0 DRC violations (CI run of eb751af; row flow_setup_slack); docs/notes/flow-setup-attempts.md | met then; with the trained lock point's logic setup is -0.53 ns at the slow Liberty corner (flow bench on the tree of 0794e31 before its commit; pending comet_rx:spec:flow_setup_slack) |
| T8 the CTLE codes are not adapted by the logic | not built | | pending review_trained_lane |
| T9 the reset test passed an output that is X through reset | every output port of comet_rx_logic checked for X and Z at every ck250 edge from the assertion of reset until 100 ck125 cycles after release | logic bench `comet_rx_logic.top_reset_defaults_and_registers`; planted fault pi_decode_no_reset (pi_decode's sign and unit registers without reset) fails it in every CI run | met |
| T10 a stale parameter set can pass its digest | not built | | pending review_trained_lane |
| T11 CI over its budget, and too slow for two cores | the benches made cheaper with the same figures: pi and thr's offset deck at a 10 ps largest step, esd ending at 40 ns, ctle_offset's figures outside its big plot, the offset deck at trtol 1 ending after the trims, the lane decks' equal fingers joined and 0 ppm training alone, the DAC deck solving the data path once, the flow's density, routing and four threads, bringup_seq's comparisons, jitter tolerance at two frequencies in CI | CI timed on clean clones on eight and on two cores (README, "Run cost") | met on the first machine: 119.1 CPU-minutes and 21.9 minutes on eight cores (clean clone of 89f60ae); on the second, 217.2 CPU-minutes and 110.7 minutes on two cores with other work beside them (clean clone of efe4ccf), and 189.3 CPU-minutes and 98.2 minutes on two cores with nothing beside them (clean clone of 7e2850a) |
| T12 the second lane's package is not modelled | not built | | pending review_trained_lane |
| T13 training_repeat blamed the environment | each training run builds from copies of rtl/ and its parameter set in its own folder and records their sha256 digests beside its codes | four runs of one tree in four folders gave the same codes, phases and digests (docs/notes/training-repeat.md); the earlier differences came from different RTL and parameter files | met |
| V1 after READY any loss on mission traffic still ended in FAULT | once READY has been reached, a relock goes from ACQUIRE straight back to READY on cdr_mm's lock unless prbs_mon is set | logic bench: a 2 us channel drop on scrambled data relocks straight to READY (one relock, no TRACK, no data error after) at the tt and ss models; `tb/test_bringup_seq.py` sequencer_lock_lost_relocks_then_faults | met |
| V2 a vote scaled by the word's sum costs dither and latency | sign-sign kept; jitter tolerance measured again with READY holding | `make jtol` at tt on the tree of 0794e31 (seed 11, lock point trained): 0.438 / 0.219 / 0.172 / 0.164 / 0.172 / 0.180 UI at 0.1 / 0.25 / 1 / 2.5 / 10 / 20 MHz | partly met: 100 and 250 kHz under their floors (jtol_floors) |
| V3 one detector bias cannot centre the lock point at every CTLE code pair | a detector bias beside the CTLE codes (CTLE[12:8], quarters of a word sum), trained for 12/12 at -1/2 | settled phase less best-eye phase at the models: -8.3 / +4.6 / -8.3 ps at tt / ss / ff in the training scan (docs/notes/cdr-centre-bias.md); project row cdr_centre (+-20 ps) on the model bench, met in the CI run of 589267a (-7.9 / +5.5 / -6.9 ps) | superseded by X1: the bias is trained by the logic for the CTLE code pair it runs at (CTLE bit 15 says so); other code pairs train their own value, and the CTLE codes themselves are not adapted (T8 not built) |
| V4 neither proposed way of zeroing the differential for the trim works as stated | each ctle2 tail feeds its own side's dummy through its own switch, so each side's output current is its tail's whatever the dummies' mismatch; the tails and loads were made four times larger in area, so their mismatch learnt in cal is small | offset bench with ctle2 and its mismatch in the loop (offset_design, 6 mV) | run |
| V5 leaner decks alone cannot bring CI to 150 CPU-minutes | the benches made cheaper (T11, X2), offset_cal deciding on fewer words while far from balance | CI timed on clean clones (README, "Run cost") | met on the first machine: 119.1 CPU-minutes on eight cores (clean clone of 89f60ae); on the second machine 189.3 CPU-minutes on two cores (clean clone of 7e2850a; X2) |
| V6 a constant-envelope interpolator is impossible with these cells | the envelope still dips; the limiting stage ahead of clkbuf keeps the dip from becoming phase | pi bench `ck_delay_spread_ps` (row clkbuf_delay_spread, at most 5 ps) | run |
| W8 the planted CTLE fault was no longer caught | ctle1_cs_open retired (X4); the circuit fault is now ctle2_load_long, ctle2's two loads typed l = 195 instead of 19.5, a slip in a value that the row catches with the CTLE unchanged | sign-off faults check: ctle2_load_long fails ctle_boost at 9.01 dB against 12 at ss on the ctle2 with cascodes (the clean chain reads 19.20 dB, b9de420), shown on a copy with `signoff sim` of the ctle bench (7.89 dB against 19.18 on the ctle2 before, when the fault was adopted); docs/notes/fault-ctle1-cs-open-uncaught.md | run (faults check of every CI run) |
| W1 the row's best-eye phase was defined twice, and at ss it was flat | one reference: `comet.model.centre`, the midpoint of the edges where the model's error rate (RJ 0.02 UI, 2 mV, 12 + 20 mV offset, as model_ber) crosses 1e-12, on a 1 ps grid; comet/lane.py's and comet/model.py's best-phase searches are removed, the parameter sets made again without them; the row, the training's figures, the jitter bench and the datasheet read it | `tests/test_model.py` `test_centre_of_a_triangle_pulse_is_known_in_closed_form` (edges within 0.003 ps of the closed form, symmetric and skewed triangles); model bench figures `centre_ps`, `edge_left_ps`, `edge_right_ps` (9911.5 / 9942.9 / 9890.0 ps at tt / ss / ff, committed sets) | met |
| W2 "no single bias centres all corners" did not hold on the committed sets | the bias scanned again against W1's centre: bias 0 settles 104.7 / 72.9 / 84.1 ps early, the fallback -8 at -14.7 / +17.5 / -54.3 ps at tt / ss / ff (quick runs, docs/notes/cdr-centre-bias.md); X1's finding holds, so the bias is trained | the same runs, and the model bench's row cdr_centre on the trained loop | met (by X1's fix) |
| X1 no single detector bias centres the loop on the 1e-12 centre | rtl/centre_train.sv trains the bias in TRACK on PRBS7 (edge scans with the error slicers at 31 mV, the loop's votes held), keeps it for the CTLE code pair it was found at (CTLE bit 15), falls back to the register's bias without PRBS7, and CTLE bit 14 overrides it; cdr_mm's bias is per data transition | `tb/test_comet_rx_link.py` at tt, ss and ff: `bringup_reaches_ready` (trained, within 20 ps of the centre and 60 ps inside the nearer edge), `centre_fallback_without_prbs7`, `centre_register_override`; model bench rows cdr_centre (+-20 ps) and cdr_margin (>= 60 ps) at tt, ss, ff and in `make crossed` | met at tt / ss / ff in the logic bench on the tree of 0794e31 (+1.2 / -13.7 / +3.7 ps, margins 97.8 / 66.6 / 98.5 ps) and at the six crossings (`make crossed` on that tree, +18.7 ps at worst, margins 68.2 ps or more); after restarts at ss the lock settles 28 to 45 ps late (pending centre_after_restart_ss); the CI figures are in the README |
| W3 the jitter-tolerance misses were the early phase, not the loop's gains | the phase centred by X1's training; the floor's derivation in tb/test_comet_rx_jtol.py starts from the 0.489 UI bathtub at tt | `make jtol` at six frequencies and the logic bench's 100 kHz and 1 MHz points (README, jitter tolerance) | see pending jtol_floors for the points under their floors |
| X2 the CI budget did not add up | each bench's share and its measured cost stand beside it in signoff/comet_rx.toml; offset_cal decides on one word a step at its high bits (docs/notes/offset-cal-short-steps.md); leaner decks for the offset, pi, thr, lane and model benches; one Icarus build a top in the logic bench; the flow's repair effort; the offset deck's error-slicer thresholds on dac_thr7's output impedance; the two sign-off runs one after the other, and a bench runs no more ngspice runs or flow threads at once than its cores (docs/notes/ci-cost-parallel-load.md) | CI on clean clones, timed on eight and on two cores (README, "Run cost") | first machine, eight cores: 119.1 CPU-minutes, 21.9 minutes (clean clone of 89f60ae); second machine, eight cores: 318.6 CPU-minutes, 48.9 minutes (clean clone of bd70d37, each run's CPU-seconds about doubled by eight runs at once); second machine, two cores with nothing beside them: 189.3 CPU-minutes, 98.2 minutes (clean clone of 7e2850a); met on two cores, with the offset, model and thr benches over their shares (pending offset_share, model_share, thr_share) |
| X4 no single slip in the CTLE's degeneration can fail ctle_boost | no degeneration slip is planted: ctle1_cs_open is retired with its figures (12.21 dB with ctle1's Cs open, 15.6 dB with ctle2's, 14.0 dB with a switch on the wrong polarity) and ctle2_load_long takes its place; the layout fault frontend_term_via1 (no via1 under the pads' routes onto rx_term's legs) completes the four kinds | faults checks of signoff/comet_rx.toml (ctle2_load_long, pi_unit_q_swapped, cdr_pd_sign, pi_decode_no_reset, offset_cal_majority_logic) and signoff/frontend.toml (frontend_term_via1 fails LVS) | run (every CI run) |
| W4 benches drove blocks from ideal sources and loaded them with ideal parts | ctle1 fed by a 50 ohm far end through rx_term's legs at the lane's common mode; every slicer clock from a copy of clkbuf's output end (stage 2 onwards, device for device, benches/lane_clocks.spice), so each corner gives its own edges and output resistance; the deserialisers' and divider's clock pins as their inverters; ctle2 loaded by the four slicers as cells in the ctle, pad, thr, offset and slicer_cm decks and the model's pulse deck (docs/notes/bench-decks-lane-loads.md, docs/notes/offset-slicer-cm-lane-drive.md) | tests/test_bench_decks.py over every bench deck and the decks that the lane, model and thr benches write, with 19 cases that each break one part of the rule | met (the test passes on every deck in CI; the benches' cost over their shares: pending offset_share, thr_share, model_share) |
| W5 the clock path's jitter was not stated, and clkbuf's stage B never settles | the clk_jitter bench: each stage's `.noise` held at its crossing over its slope from the transient, summed, and a seeded trrandom transient (docs/notes/clock-path-jitter.md); stage B left as it is, its memory stated: after a code step the first edges come 2.2 ps early on average (3.4 ps at most) at ss, within 1.1 ps from 1 ns on, and consecutive ck0 edge errors correlate by 0.12 (pi and clk_jitter benches at ss, schematic) | rows clock_jitter_noise and clock_jitter_transient (at most 5 ps at ss): 0.74 and 0.81 ps (signoff sim, ss, schematic; 0.54 / 0.60 at tt, 0.43 / 0.40 at ff) | met (CI run of bd70d37: 0.74 / 0.81 ps at ss) |
| W6 the duty-cycle row read ck0 only | the pi bench reads ck180's duty cycle and the spacing of the two clocks at every code | rows ck180_duty_cycle, ck_mismatch_duty_cycle and ck180_mismatch_duty_cycle (five seeds at ss): ck0 50.43 to 50.91 %, ck180 50.38 to 50.83 % over the seeds (signoff sim, ss, schematic) | partly met: ck180 reads 51.33 % at one of the five seeds in the CI run of bd70d37 (pending comet_rx:spec:ck180_mismatch_duty_cycle) |
| W7 ck250 and the nibble outputs carried no load | rx_lane's 16 word nets get 135 um of wire and two sky130_fd_sc_hd__edfxtp_1 D pins each, ck250 170 um and the clkbuf_16 at the root of the logic's clock tree, each pin as the kit cell's own devices (what the flow puts there) | lane bench hand-off margins at ss: load_capture setup 788.9 ps, hold 2690.3 ps (844.3 and 2620.6 unloaded; lane bench, ss, h-loads branch) | met (CI run of bd70d37: 789 / 2690 ps at ss) |
| W9 in the cold ctle2's idle pair passed data into the trim | the idle pair's gate-drain capacitance was the path, not conduction; a cascode gated by calb now sits between each pair device and its output, and in cal small PMOS pull the pair's drains and sources to vdd; the MIM neutraliser and the common-mode sense are gone (docs/notes/crossed-cal-leak-ss-cold.md) | slicer_cm at tt / ss / ff and at the six crossings: at most 0.018 mV of data at the slicer pins (ss -40 C: 0.0178 mV, was 19.45; signoff sim and comet.crossed --bench slicer_cm, schematic); row cal_data_isolation | met (CI run of bd70d37: at most 0.0024 mV at tt / ss / ff; `make crossed` of 349ecb5: at most 0.0014 mV at the six crossings) |
| W10 comments and headers that no longer held | ctle2's header keeps one line of figures naming its run; dac_trim6 quotes dac_thr7's k (1.02 / 1.13 / 0.96, thr bench, schematic); clkbuf's seed figures follow the pi bench ; cdr_mm's header gives the settled phase at a bias of 0 (105 / 73 / 84 ps before the 1e-12 centre at tt / ss / ff) and names the trained bias, mm_pd's says the unbiased vote balances at h(+1) = h(-1) and the bias sets the lock point | reading against the runs named beside them (docs/notes/cdr-centre-bias.md) | met |
| X3 `.noise` of the clock path at its operating point gives no jitter | each stage's `.noise` run holds that stage at its crossing; the sum is checked by a seeded trrandom transient over 202 ck0 edges (W5) | clk_jitter bench, rows clock_jitter_noise and clock_jitter_transient | met (CI run of bd70d37: 0.74 / 0.81 ps at ss) |
| X5 a 500 +- 10 ps clock spacing failed at nominal | the circuit was inside it (ck180 497.5 to 500.9 ps after ck0 at ss, every code held four periods); the 504.5 to 514.5 ps came from the model's clock-table deck, which read ck0 0.1 ns after a code's switch, before the pi and clkbuf had settled: every code is now held four periods there (docs/notes/clock-table-odd-spacing.md) | pi bench rows decision_spacing (490 to 510 ps at every corner) and decision_spacing_mismatch (five seeds at ss): 494.7 to 504.4 ps over the seeds; committed clock tables (comet.paramgen, schematic): 504.2 to 505.2 / 505.7 to 507.0 / 502.1 to 504.0 ps at tt / ss / ff, against 503.9 to 510.7 / 504.5 to 514.5 / 503.0 to 508.6 before | met |
