# offset_cal: the word under count is registered

**Failure.** At the flow's slow Liberty corner (ss 100 C 1.60 V) offset_cal's registers missed setup
(flow setup attempts, attempt 2: rail_flag -2.61 ns, zero_o -2.22, trim_o -2.18, trim_e -2.13, zero_e
-2.12, acc_o -1.65, acc_e -1.05). The gearbox changes data16 and err16 one ck250 period (4 ns) before
the ck125 edge that takes them, and the word's count, the majority and the code update all sat behind
them in that half cycle.

A first register was taken out again because the offset bench's residuals at ff moved by up to
4.5 mV with it. That move came from the bench, not from the register. With the old offset_cal and the
same lengthened bench the residuals were the same to the last digit, and the bench's bisection at
trtol 7 was set by the time grid (note on the offset bench's time grid).

**Fix.** The word (data16 in the trim search, err16 in the zero-code search, selected ahead of the
register) is registered before it is counted. Each step skips `settle_words + 1` registered words, so
the counted words are the same words after each code change as before. A step is `settle_words + 5`
cycles, and a calibration 13 x (settle_words + 5) cycles, 143 at the default 6 (130 before). The rail
flag is written from the last step's majority and the held code bits, one gate behind the majority.

Checks of the change:

- Old against new offset_cal in one Icarus testbench (scratch), each against its own stand-in whose
  words are a hash of the codes and of the cycles since the step began: 400 calibrations with
  settle_words 0 to 15 ended with the same codes and rail flag, and done came exactly 13 cycles later.
- `python3 tb/run_logic.py --only offset_cal`: 7 passed. With `tests/faults/offset_cal_majority.patch`
  applied to a copy of the tree, 6 of the 7 print `FAIL offset_cal.calibration_`.
- `python3 tb/run_logic.py --only comet_rx_link_tt` on a copy of the tree with this offset_cal and the
  rest of the logic as committed: 11 passed. The ss and ff link suites and the lane bench were not run.
- Yosys (`read_slang`, `synth -noabc`, `abc -D 4000` on sky130_fd_sc_hd ss_100C_1v60) and OpenSTA
  on offset_cal alone, before placement, with an 8 ns ck125, 0.2 ns uncertainty, 5 % late derate and
  data16 / err16 arriving 4.6 ns after the edge:

| | worst setup slack | path |
|---|---|---|
| before | -4.80 ns | data16 to rail_flag |
| after | +1.72 ns | word to rail_flag |

The flow bench's routed figures are the judge of this path.
