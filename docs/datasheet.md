# comet-rx datasheet (the lane trained by its logic; schematic)

2 GBd NRZ receiver lane, SKY130, 1.8 V ±5 %, -40 to 125 °C, pad to a 16-bit word at 125 MHz.
Corners: tt (1.80 V, 27 °C), ss (1.71 V, 125 °C, R and C high), ff (1.89 V, -40 °C, R and C low).

**Source of every figure.** Unless a row says otherwise, the figures are from the sign-off run
`signoff run signoff/comet_rx.toml` inside `.ci/run` on a clean clone of this revision (CI run of
2026-12-20, this machine). *Model* is the bit-by-bit link model (`comet/model.py`) built from the
corner's own simulations; *schematic* is the twelve transistor blocks' hand-written netlists. Nothing
is drawn or extracted yet, so no figure here is extracted. "Lane" and "model" are the two benches of
`python3 -m comet.lane`; the other benches are the plain decks in `benches/` and the command benches
`comet.thr` and `tb/run_logic.py`.

## Training: the logic against the corner's model (model bench; model built from schematic runs)

The RTL itself (`rtl/comet_rx_logic.sv` under Icarus and cocotb) brought up against the model to READY
at 0 ppm; its applied codes are the corner's codes. CTLE codes are the register defaults 12/12 at every
corner (a part does not know its corner).

| figure | tt | ss | ff | limit / budget | source |
|---|---|---|---|---|---|
| codes at READY: interpolator, trims (even, odd), thresholds (even, odd) | 9; 31, 31; 31, 31 | 8; 31, 31; 25, 25 | 13; 31, 31; 36, 36 | | model |
| error slicers' zero codes (even = odd), dLev in codes / mV | 63; 32 / 169 mV | 62; 37 / 199 mV | 63; 27 / 128 mV | | model |
| dLev's headroom: threshold codes left at READY | 31 | **25** | 36 | >= 8 (project row dlev_headroom, R4, P1) | model |
| ck125 cycles from reset to READY (SETTLE shortened to 32 by register) | 682 | 746 | 874 | | model |
| main cursor h0 at the best phase | 171 mV | 208 mV | 128 mV | 110 to 200 mV (R4): **over at ss** | model (pulse from schematic) |
| CDR's phase less the best-eye phase (F2) | -37 ps | -29 ps | -15 ps | | model |
| worst-case eye at the best phase / at the CDR's | 260 / 221 mV | 290 / 252 mV | 204 / 202 mV | | model |
| codes visited after READY at 0 ppm (dither), largest step from the READY code | 5, 3 | 3, 2 | 3, 1 | (R7) | model |
| error rate at +200 / -200 ppm, -log10, 2 x 10^5 bits each | 19.8 / 20.2 | 35.1 / 34.7 | 39.0 / 44.0 | >= 12 (model_ber) | model |
| slips and data errors in those runs | 0 / 0 | 0 / 0 | 0 / 0 | | model |
| phase spread at +200 ppm (rms) | 10.9 ps | 10.7 ps | 9.0 ps | | model |
| clock table, 64 codes: largest / smallest step; anchor to the whole lane | 21.1 / 10.2 ps; 7.0 ps | 22.0 / 8.6 ps; 6.2 ps | 19.7 / 11.4 ps; 6.6 ps | (F4) | schematic |

The error-rate figure takes the phases the CDR visited, 0.02 UI rms random jitter, 2 mV rms noise and,
as offsets, the limits the rows bound: 12 mV for the trimmed slicer and 20 mV for the CTLE, in the
worse direction. The model's bathtub at ss and the training trace at tt (`make trainplots`, model):

![bathtub ss](plots/bathtub_ss.png) ![training trace tt](plots/training_trace_tt.png)

## Lane with the logic's codes (lane bench, transistor lane, schematic)

| figure | tt | ss | ff | limit / budget |
|---|---|---|---|---|
| PRBS7 errors / bits compared by the RTL checker | 0 / 192 | 0 / 192 | 0 / 192 | 0 errors, >= 127 bits |
| bit order from the known pattern | right | right | right | (R1) |
| eye height at the data-slicer input, at the CDR's code | 266 mVppd | 303 mVppd | 216 mVppd | >= 80 at ss, extracted |
| the model's eye at the same phases, bits and codes | 258 mVppd | 286 mVppd | 221 mVppd | |
| model against transistors | 2.9 % | 5.5 % | 2.7 % | <= 20 % (eye_agreement) |
| the lane's own words through the RTL phase detector: vote balance in codes of the model's curve (12 words) | **2.36** | 0.87 | 0.35 | <= 2 (project row r2_vote_codes, P2): **missed at tt** |
| worst hand-off window at the block pins (setup or hold) | 280 ps | 236 ps | 346 ps | >= 150 ps (budget, R1) |
| the CDR's ck0 decision phase, mod 1 UI: lane (measured at the slicers) / model's clock table | 358 / 353 ps | 412 / 405 ps | 355 / 351 ps | (R2) |
| coupling caps' initial differential voltage | 0 mV | 0 mV | 0 mV | < 1 mV (R5) |
| supply power, references included | 13.4 mW | 11.5 mW | 15.9 mW | 30 mW (stretch) |
| energy per bit | 6.7 pJ | 5.8 pJ | 8.0 pJ | <= 15 pJ at tt (stretch) |

The hand-off windows are between the clock edge at the receiving block's pin and the nearest change of
its data pin; the receiving flip-flop's own setup and hold are not subtracted. The logic's own energy
is not in these figures (its flow is not built).

Eye at the data-slicer input, tt (lane bench of the sign-off run, schematic; the dashed line is the CDR's
ck0 decision phase):
![eye tt](plots/eye_tt.png)

## Blocks (schematic)

| block | figure | tt | ss | ff | limit / budget | run |
|---|---|---|---|---|---|---|
| front end | on-die capacitance at each pad, bond pad excluded | 93.0 fF | 98.7 fF | 87.0 fF | <= 120 fF extracted | pad bench |
| | of it: ggNMOS drain, PMOS drain, termination, ctle1 input, wiring | 21.6, 27.7, 5.2, 13.6, 25.0 fF | 23.7, 30.0, 6.2, 13.9, 25.0 fF | 19.4, 25.4, 4.2, 13.1, 25.0 fF | (R6) | pad bench |
| | worst differential return loss, 10 MHz to 1 GHz, bond pads included | 30.1 dB | 21.7 dB | 20.3 dB | >= 12 dB extracted | pad bench |
| ctle1 + ctle2 | boost at 1 GHz over DC, code 15 | | 17.6 dB | | >= 12 dB at ss | ctle bench |
| | output offset under mismatch, 3 sigma of 64 copies, codes 12/12, two seeds | 14.3, 15.1 mV | 13.6, 14.6 mV | 14.6, 15.2 mV | <= 20 mV (project row ctle_offset, F3) | ctle_offset bench |
| | supply current, both stages and references | | 3.38 mA | | 1.2 + 2.5 mA (budget, tt) | ctle bench |
| pi + clkbuf | largest / smallest phase step over 64 codes, wrap included | | 21.8 / 11.3 ps | | <= 30 / >= 0 ps at ss | pi bench |
| | the same under mismatch, five seeds (largest of the largest, smallest of the smallest) | | 23.5 / 10.6 ps | | <= 30 / >= 0 ps (project rows pi_mismatch_*) | pi bench |
| | worst duty cycle of ck0 | | 49.3 % | | 50 ± 1 % (R7) | pi bench |
| | supply current | | 2.22 mA | | 3 mA (budget, tt) | pi bench |
| sa_latch + dac_trim6 | residual offset after the logic's trims (offset_cal through d_cosim), worst of two, 5 seeds | 11.1 mV | 9.4 mV | 11.5 mV | <= 12 mV | offset bench |
| | untrimmed offset, 5 seeds, largest | 45.0 mV | 43.8 mV | 44.3 mV | reported | offset bench |
| sa_latch | cal reference against the input common mode (1.10 and 1.45 V) | 17.5 mV | 16.7 mV | 18.9 mV | <= 25 mV (project row, S1) | slicer_cm bench |
| | data left at the pair's gates during cal, ±50 mV on the pins | 0.001 mV | 0.017 mV | 0.000 mV | <= 1 mV (project row, R3) | slicer_cm bench |
| sa_latch + dac_thr7 | threshold span, input-referred at ctle2's output common mode | ±316 mV | ±326 mV | ±287 mV | ±260 to ±350 mV (project row thr_span, F1) | thr bench |
| | step, average / largest | 4.97 / 5.02 mV | 5.13 / 5.19 mV | 4.52 / 4.55 mV | about 4 mV (F1) | thr bench |
| | threshold pair's gain k | 0.82 | 0.89 | 0.71 | | thr bench |
| | error slicer's untrimmed offset, sigma of 16 copies | 15.3 mV | 15.5 mV | 15.5 mV | | thr bench |
| | headroom (span - h0 - 4 sigma) / largest step, codes 12/12 | 16.1 | **10.4** | 21.3 | >= 8 (project row thr_headroom, P1) | thr bench |

The residual offset at ff, seed 4 (11.5 mV) is sensitive to the deck's time step: a faster variant of
the deck read 13.7 mV for the same sample, and a 5 ps reference was not run (`signoff/pending`,
offset_ff_step; docs/notes/offset-cosim.md).

Channel (bench part, no devices): 14.0 dB differential loss at 1 GHz, 9.7 ns delay; the transient pulse
response matches the FFT of the `.ac` S21 within 0.05 % of the peak (`tests/test_channel.py`).
![channel loss](plots/channel_loss.png)

## Logic (logic bench: cocotb under Icarus, Verilator lint, Yosys synthesis)

Modules: gearbox_2to1, prbs7_check, offset_cal, mm_pd, cdr_mm, pi_decode, bringup_seq, regs and the top
comet_rx_logic. The bench runs unit tests of each, the top against the link model at the committed
tt, ss and ff parameter sets (bring-up, calibration, CDR lock from 8 start codes, ±200 ppm over
2 x 10^5 bits, a dead channel, a stuck slicer, ±2000 ppm, an override jump in READY, a recalibration
request), jitter tolerance at tt, and lint and synthesis of every module as a top: 109 tests, 0 failed,
7 listed misses in the sign-off run. Listed misses (`tb/misses`): the jitter-tolerance floors at every
frequency, and calibration at ss one code off (4.00 mV against a 3.83 mV trim step).

Jitter tolerance at tt (RTL CDR against the tt model, sinusoidal jitter on the Tx edges, amplitude where
the estimated error rate reaches 1e-12; `make trainplots`, model): 0.31 UI at 100 kHz, 0.125 UI at
250 kHz and 1 MHz, 0.109 UI at 2.5 MHz, 0.094 UI at 10 and 20 MHz, under the floors the tests assert.

![jitter tolerance](plots/jitter_tolerance.png)

## Crossed corners

Each block's shortest bench and the model bench at six crossings of the specification's ranges that
the sign-off corners do not cross (`make crossed`, outside CI): `docs/crossed-corners.md`. Missed there:
the pi's largest step at ss, -40 °C (31.0 ps against 30) and the slicer's cal reference at ss, -40 °C
(28.1 mV against the project's 25); both on the pending list.

## Not measured yet

No HBM or leakage bench (hbm_peak, clamp_leakage), no drawn front end (frontend_area, and the extracted
form of eye_height, pad_capacitance and return_loss), no flow for the logic (flow_*, and the logic's
energy). `signoff/pending` lists each with its reason.
