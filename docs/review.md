# comet-rx review table

Each finding of the plan's design review (R1 to R10) and of the second review of the plan (S1, S2),
with the test or run that shows its fix, or the pending key that says it is not built yet. "Lane"
is the lane bench (`python3 -m comet.lane`, the sign-off bench `lane`), which runs at tt, ss and ff on
the transistor blocks (schematic).

| finding | fix in the design | shown by | state |
|---|---|---|---|
| R1 deserialiser hand-offs race, bit order flips | deser4 shifts on ck falling and loads on ck rising with ld0/ld180; clkdiv4's ck250 rises 1.5 ns after the even load (docs/interfaces.md, deser4 and clkdiv4) | lane prints `handoff_*_setup_ps` / `_hold_ps` for slicer to shift, shift to load, the load enable, and load to the ck250 capture, and `bit_order_ok` from a known 32-bit pattern ahead of the PRBS, at every corner; `tests/test_deser.py` checks the order and the >= 150 ps windows at tt | run; figures in the README |
| R2 the model's code does not carry over | the lane measures the slicer's decision instant (a data step swept across its clock edge), the clock path per code end to end in the whole lane deck (the four quadrant codes, then the 13 codes around the first guess, one step at a time; the pi bench measures all 64), and the data path's pulse response, all on the Tx's time origin, and picks the code from them | lane prints `phase_target_ps` (from the pulse response) beside `phase_lane_ps` (measured at the slicers' decision instants in the lane run) | run; the link model and the logic in the loop (d_cosim) are not built: pending `model`, `cdr_cosim` |
| R3 calibration shorted a live shared node | sa_latch's cal opens series gates and shorts its own gates to its own common-mode reference | `benches/slicer_cm.sp` (`cal_leak_mv`, the project's row cal_data_isolation: +-50 mV of PRBS on the pins during cal leaves at most 0.017 mV at the gates); the `offset` bench drives PRBS at the slicer inputs while its trim search runs (residual 9.9 mV worst over 5 seeds at three corners, at most 12) | run |
| R4 error-slicer threshold cannot reach dLev | CTLE bias held by a res_high_po-referenced current (ctle1, ctle2); cdr_mm to saturate and flag | lane prints `h0_mv` (the main cursor from the pulse response) at each corner | cdr_mm, the model's h0 and headroom print and its cocotb test are not built: pending `cdr_mm`, `model` |
| R5 AC coupling upsets the start | the bench Tx holds 0 V differential through the operating point and a run-in | lane prints `cap_initial_diff_mv` at every corner | run; bringup_seq's SETTLE and its cocotb test are not built: pending `bringup_seq` |
| R6 one CTLE cell broke the pad budget | ctle1 and ctle2 are separate cells; ctle1's pair is small | `benches/pad.sp` prints each contributor to the pad capacitance (`c_ggnmos_ff`, `c_pmos_ff`, `c_term_ff`, `c_ctle1_ff`, `c_wire_ff`) beside `cpad_ff` | run (schematic); extracted: pending `layout_frontend` |
| R7 the timing sum was 0.58 UI | fractional Kp and 50 +- 1 % duty cycle planned | `benches/pi.sp` prints the duty cycle (`duty_pct`) | run; the CDR and the model's dither histogram are not built: pending `cdr_mm`, `model` |
| R8 the PRBS7 checker locked onto junk | prbs7_check seeds only on command and never from zeros, locks after 32 clean bits, flags loss of lock | `tb/test_prbs7_check.py`: all-zero start, late seed, loss of lock, single errors counted exactly, both bit orders | run (logic bench) |
| R9 the half-eye budget spent its margin twice | CTLE offset included in the budget | `benches/ctle_offset.sp` reports the CTLE's offset under mismatch | run, over the 9 mV budget: pending `ctle_offset` |
| R10 the HBM figure would not follow the clamp sizes | the esd bench adds each junction's series resistance from its geometry | none yet | not built: pending `esd` |
| S1 slicers trimmed at a common mode that need not match the one they work at | sa_latch takes its cal reference from the midpoint of its own input pins through 2 x 52 kohm res_high_po and a 1 pF MIM, so it follows ctle2's output common mode at every corner | `benches/slicer_cm.sp` prints `cal_cm_error_mv` at input common modes of 1.10 and 1.45 V, judged by the project's own row cal_cm_tracking (at most 25 mV; 17.5 / 16.7 / 18.9 mV at tt / ss / ff); the `offset` bench measures the residual with cal = 0 at ctle2's output common mode of the corner | run |
| S2 overriding the interpolator code makes the logic's clock jump | pi_decode moves the applied code at most one step per ck125 cycle, the shorter way round, also on entering and leaving an override | `tb/test_pi_decode.py`: a 32-code jump, 33 and 31 codes, entering and leaving an override | run (logic bench); regs and cdr_mm not built: pending `regs`, `cdr_mm` |
