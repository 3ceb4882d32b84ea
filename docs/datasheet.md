# comet-rx datasheet (first cut)

2 GBd NRZ receiver lane, SKY130, 1.8 V ±5 %, -40 to 125 °C, pad to a 16-bit word at 125 MHz.
Corners: tt (1.80 V, 27 °C), ss (1.71 V, 125 °C, R and C high), ff (1.89 V, -40 °C, R and C low).

Every figure below names its run. "Lane" is the lane bench (`python3 -m comet.lane`, sign-off bench
`lane`) on the twelve transistor blocks; the other benches are the plain decks in `benches/`. All
netlists are the **schematic**: nothing is drawn or extracted yet, so no figure here is extracted.
The figures are from the sign-off run `signoff run signoff/comet_rx.toml` of this revision, inside
`.ci/run` on a clean clone. The eye plot is from `make lane` (tt) on the same blocks.

## Lane (lane bench, schematic, codes from the lane bench itself, not yet the logic's)

| figure | tt | ss | ff | limit / budget |
|---|---|---|---|---|
| PRBS7 errors / bits compared by the RTL checker | 0 / 192 | 0 / 192 | 0 / 192 | 0 errors, >= 127 bits |
| bit order from the known pattern | right | right | right | (R1) |
| eye height at the data-slicer input, sampling phase used | 382 mVppd | 417 mVppd | 275 mVppd | >= 80 at ss, extracted |
| main cursor h0 at the slicer (pulse response) | 231 mV | 268 mV | 178 mV | 110 to 200 mV (budget, R4): **over at tt and ss** |
| CTLE codes (ctle1, ctle2), interpolator code | 8, 8, 49 | 8, 8, 46 | 8, 8, 51 | |
| sampling phase: pulse response target / lane | 462 / 470 ps | 490 / 489 ps | 450 / 449 ps | (R2) |
| slicer decision offset from its clock edge | -10 ps | -2 ps | -14 ps | |
| worst hand-off window at the block pins (setup or hold) | 303 ps | 243 ps | 346 ps | >= 150 ps (budget, R1) |
| coupling caps' initial differential voltage | 0 mV | 0 mV | 0 mV | < 1 mV (R5) |
| supply power, references included | 13.2 mW | 11.4 mW | 15.8 mW | 30 mW (stretch) |
| energy per bit | 6.6 pJ | 5.7 pJ | 7.9 pJ | <= 15 pJ at tt (stretch) |

The hand-offs, each the worst of the four deserialisers (ps, setup / hold). Each is the window between
the clock edge at the receiving block's pin and the nearest change of its data pin; the receiving
flip-flop's own needs (deser4 inputs at ss: d 50 / 50 ps, ld 80 / 240 ps, from a scratch bench of the
deser4's designer, not committed) are not subtracted. With them subtracted the load-enable set-up at ss
keeps about 160 ps.

| hand-off | tt | ss | ff |
|---|---|---|---|
| slicer output to shift (ck falling) | 340 / 595 | 306 / 629 | 358 / 574 |
| shift register to load (ck rising with ld) | 343 / 636 | 284 / 683 | 382 / 602 |
| load enable around every ck rising edge | 303 / 664 | 243 / 721 | 346 / 628 |
| load register to the ck250 capture | 874 / 2594 | 845 / 2621 | 894 / 2576 |

## Blocks (schematic)

| block | figure | tt | ss | ff | limit / budget | run |
|---|---|---|---|---|---|---|
| front end | on-die capacitance at each pad, bond pad excluded | 93.0 fF | 98.7 fF | 87.0 fF | <= 120 fF extracted | pad bench |
| | of it: ggNMOS drain, PMOS drain, termination, ctle1 input, wiring | 21.6, 27.7, 5.2, 13.6, 25.0 fF | 23.7, 30.0, 6.2, 13.9, 25.0 fF | 19.4, 25.4, 4.2, 13.1, 25.0 fF | (R6) | pad bench |
| | worst differential return loss, 10 MHz to 1 GHz, bond pads included | 30.1 dB | 21.7 dB | 20.3 dB | >= 12 dB extracted | pad bench |
| | differential termination at 10 MHz | 98.4 Ω | 116.2 Ω | 83.0 Ω | 100 Ω ±20 % | pad bench |
| ctle1 + ctle2 | boost at 1 GHz over DC, code 15 | | 17.6 dB | | >= 12 dB at ss | ctle bench |
| | DC gain at code 15 | | -15.5 dB | | | ctle bench |
| | supply current, both stages and references | | 3.38 mA | | 1.2 + 2.5 mA (budget, tt) | ctle bench |
| pi + clkbuf | largest / smallest phase step over 64 codes, wrap included | | 21.8 / 11.3 ps | | <= 30 / >= 0 ps at ss | pi bench |
| | worst duty cycle of ck0 | | 49.3 % (code 0) | | 50 ± 1 % (R7) | pi bench |
| | supply current | | 2.22 mA | | 3 mA (budget, tt) | pi bench |
| sa_latch + dac_trim6 | residual offset after trim, worst of two, 5 seeds | 9.9 mV | 8.0 mV | 9.7 mV | <= 12 mV | offset bench (second attempt; the first missed with 13.6 mV at ff) |
| | untrimmed offset, 5 seeds, largest | 44.3 mV | 43.2 mV | 44.5 mV | reported | offset bench |
| sa_latch | cal reference against the input common mode (1.10 and 1.45 V) | 17.5 mV | 16.7 mV | 18.9 mV | <= 25 mV (project row, S1) | slicer_cm bench |
| | data left at the pair's gates during cal, +-50 mV on the pins | 0.001 mV | 0.017 mV | 0.000 mV | <= 1 mV (project row, R3) | slicer_cm bench |
| logic | logic tests run / failed | 25 / 0 | | | >= 6 / 0 | logic bench (cocotb, Icarus, Verilator lint, Yosys) |

Channel (bench part, no devices): 14.0 dB differential loss at 1 GHz, 9.7 ns delay; the transient pulse
response matches the FFT of the `.ac` S21 within 0.05 % of the peak (`tests/test_channel.py`).
![channel loss](plots/channel_loss.png)

Eye at the data-slicer input, tt, transistor lane (lane bench, `make lane`):
![eye tt](plots/eye_tt.png)

## Not measured yet

No link model (rows eye_agreement, model_ber), no HBM or leakage bench (hbm_peak, clamp_leakage), no
drawn front end (frontend_area, and the extracted form of eye_height, pad_capacitance and
return_loss), no flow for the logic (flow_*). `signoff/pending` lists each with its reason.
