# ctle: a fixed tail current left the output common modes at their window edges

**Failure.** With the tails mirrored from ibias alone (50 uA, fixed), ctle1's output common mode ran
1.315 / 1.458 / 1.596 V and ctle2's 1.108 / 1.274 / 1.433 V at ss / tt / ff (frontend scratch op runs of
the two stages, schematic, code 15). The block interfaces ask 1.3 to 1.6 V and 1.1 to 1.45 V: 4 to 17 mV
to spare, none for mismatch or the extracted resistors.

**Cause.** The output common mode is vdd - I*RD. With I fixed, I*RD follows the res_high_po body, +20 %
at ss (+14 % process, +6 % at 125 C) and -17 % at ff, and vdd moves the other way at both corners (1.71
V at ss, 1.89 V at ff).

**Fix.** A res_high_po from vdd (10.3 k, w 0.5, l 14.4 um) adds about 100 uA to ibias in each stage's
bias diode, so two thirds of the tail current goes as (vdd - Vgs)/R. I*RD then moves by about 3 %, and
the common modes are 1.357 / 1.454 / 1.546 V (ctle1) and 1.163 / 1.267 / 1.363 V (ctle2) at ss / tt / ff
(ctle bench). The price is 0.1 mA a stage: 3.95 mA for both stages and both references at tt, against
the architecture's 1.2 + 2.5 + 0.1 mA.
