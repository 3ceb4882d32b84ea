# comet-rx

comet-rx is a 2 GBd NRZ receiver lane for accelerator-to-accelerator links over a board trace or a
short cable, on SKY130 at 1.8 V ±5 % from -40 to 125 °C. It takes the signal from a pad with local ESD
clamps and a 100 Ω termination, through two source-degenerated CTLE stages, to four StrongARM slicers
clocked at half rate by a 64-code phase interpolator, and deserialises it to a 16-bit word at 125 MHz.
The analog blocks are hand-written SPICE subcircuits sized from gm/ID and delay tables; the logic is
synthesisable SystemVerilog. This is the first cut of the whole lane: every block of the data path is
a working transistor circuit, not yet polished or drawn, and the codes it runs with are not yet the
logic's (see `signoff/pending`).

## Block diagram

```
bench Tx 1.0 Vppd, 50 ohm, 30 ps ─ 100 nF ─ 100 fF ─ stripline RLGC, 14 dB @ 1 GHz ─ 100 fF ─ padp/padn
 frontend: esd_clamp x2 · rail_clamp · rx_term (100 ohm, centre tap at vcm)       [no isolation resistor]
 ─ ctle1 ─ ctle2 ─┬─ sa_latch+dac_trim6 (data even, ck0)   ─ deser4 ─┐
                  ├─ sa_latch+dac_thr7  (error even, ck0)  ─ deser4 ─┤ 4 x 4 b, captured on ck250
                  ├─ sa_latch+dac_trim6 (data odd, ck180)  ─ deser4 ─┤
                  └─ sa_latch+dac_thr7  (error odd, ck180) ─ deser4 ─┘
 bench 1 GHz I/Q ─ pi ─ clkbuf ─ ck0 / ck180 (CMOS)     clkdiv4: ld0, ld180, ck250
 logic (SystemVerilog): gearbox_2to1 · prbs7_check · pi_decode  (offset_cal, cdr_mm, bringup_seq, regs: not yet)
```

## Results

Figures from the sign-off run of this revision (`signoff run signoff/comet_rx.toml`, inside `.ci/run`
on a clean clone), all on the **schematic** of the twelve transistor blocks (nothing is drawn or extracted yet). The lane runs with
CTLE and interpolator codes that the lane bench picks from its own pulse response and clock-path
table, and with trims and thresholds at mid code: not yet the logic's codes. The full table, block by
block, is in [docs/datasheet.md](docs/datasheet.md).

| row | figure (tt / ss / ff) | limit | run | state |
|---|---|---|---|---|
| PRBS7 through the 14 dB channel | 0 errors in 192 bits at each corner | 0 errors, >= 127 bits | lane bench, transistor lane | met; codes not yet the logic's |
| eye height at the data-slicer input | 382 / **417** / 275 mVppd | >= 80 at ss, extracted | lane bench | met on the schematic |
| energy per bit (stretch) | **6.6** / 5.7 / 7.9 pJ | <= 15 at tt | lane bench | met |
| residual data-slicer offset, worst of two slicers, 5 seeds | 9.9 / 8.0 / 9.7 mV | <= 12 | offset bench | met on the schematic (second attempt; first: 13.6 mV at ff) |
| untrimmed data-slicer offset, 5 seeds (reported) | up to 44.3 / 43.2 / 44.5 mV | | offset bench | reported |
| on-die capacitance at each pad | 93.0 / 98.7 / 87.0 fF | <= 120, extracted | pad bench | met on the schematic |
| differential return loss, 10 MHz to 1 GHz | 30.1 / 21.7 / 20.3 dB | >= 12, extracted | pad bench | met on the schematic |
| CTLE boost at 1 GHz, code 15 | 17.6 dB at ss | >= 12 at ss | ctle bench | met |
| interpolator largest / smallest step | 21.8 / 11.3 ps at ss | <= 30 / >= 0 at ss | pi bench | met |
| logic tests | 25 run, 0 failed | >= 6, 0 failed | logic bench | met, but only for the three modules built |
| model: eye agreement, error rate at +-200 ppm | | <= 20 %, >= 12 decades | | not built |
| flow: setup and hold slack, DRC | | >= 0, >= 0, 0 | | not built |
| HBM peak, clamp leakage, front-end area (reported) | | | | not built |

Worst hand-off window in the lane (design review R1, budget 150 ps): 303 / 243 / 346 ps, measured at
the block pins; the receiving flip-flop's own setup and hold (up to 80 / 240 ps at ss, deser4 note on
the load set-up) are not subtracted in the lane. The project's
own rows for the second review's case 1 (slicer_cm bench): the cal reference sits 17.5 / 16.7 / 18.9 mV
from the input common mode (at most 25 mV), and 0.001 / 0.017 / 0.000 mV of data reaches the pair's
gates during cal (at most 1 mV). The sign-off verdict of this revision is SIGNOFF OPEN: everything that
fails is on the pending list.

The eye at the data-slicer input, tt, from `make lane` (transistor lane, schematic; the dashed line is
the sampling phase the lane bench chose):

![eye at the data-slicer input, tt](docs/plots/eye_tt.png)

## Sign-off

The project is judged by the machine's sign-off command, `signoff`, a tool that the project needs
(`signoff run signoff/comet_rx.toml`; `signoff help` describes it). Its last line is its verdict, and
only **SIGNOFF PASS** is signed off. The configuration is `signoff/comet_rx.toml`; the specification's
limits are in `signoff/comet_rx.limits.toml`, an equal copy of the locked file. What is not met or not
built yet is listed, each with its reason, in `signoff/pending`, which the test command prints.

## Commands

On a fresh machine, from the repository root (each installs the Python packages it needs):

    make lane     # the whole transistor lane at typical: prints the figures and writes docs/plots/eye_tt.png
    make test     # pytest, the logic tests, the sign-off run, then signoff/pending

`make lane CORNER=ss` runs another corner; `make lane-behavioural` runs the lane on the behavioural
views. The lane at one corner takes about 17 minutes of one core (tt, this machine).

## Where things are

| folder | what |
|---|---|
| `blocks/` | the twelve blocks, one hand-written subcircuit a file; `blocks/behavioural/` the same ports as behavioural views; `blocks/levels/` frontend, slicer_data, slicer_err, rx_afe, rx_lane |
| `channel/` | the bench channel (fit and generated stripline), the board and the bench Tx |
| `benches/` | plain ngspice decks: pad, ctle, ctle_offset, pi, slicer_cm, offset |
| `comet/` | the lane bench (`lane.py`), measurement code, ngspice output reader, sizing tables and their generator |
| `rtl/`, `tb/` | the logic and its cocotb tests (Icarus) |
| `signoff/` | the sign-off configuration, the limits' copy, the pending list |
| `docs/` | datasheet, review table (`review.md`), block interfaces, design notes (`notes/`), plots |
| `tests/` | pytest tests; `tests/cases/` inputs the project wrote |
