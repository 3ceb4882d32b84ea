# comet-rx

comet-rx is a 2 GBd NRZ receiver lane for accelerator-to-accelerator links over a board trace or a
short cable, on SKY130 at 1.8 V ±5 % from -40 to 125 °C. It takes the signal from a pad with local ESD
clamps and a 100 Ω termination, through two source-degenerated CTLE stages, to four StrongARM slicers
clocked at half rate by a 64-code phase interpolator, and deserialises it to a 16-bit word at 125 MHz.
The analog blocks are hand-written SPICE subcircuits sized from gm/ID and delay tables; the logic is
synthesisable SystemVerilog. The lane trains itself: the logic (offset calibration, a baud-rate
Mueller-Muller CDR with dLev tracking, a bring-up sequencer, registers) is run against a bit-by-bit link
model built from each corner's own simulations, and the transistor lane runs with the codes the logic
settled on after READY. The front end (pad clamps, rail clamp, termination and the pads' wiring) is drawn
(`layout/frontend.py`, gdstk) and every bench simulates its extracted netlist; the other nine blocks are
working transistor circuits on their schematics, not yet drawn (see `signoff/pending`).

## Block diagram

```
bench Tx 1.0 Vppd, 50 ohm, 30 ps ─ 100 nF ─ 100 fF ─ stripline RLGC, 14 dB @ 1 GHz ─ 100 fF ─ padp/padn
 frontend: esd_clamp x2 · rail_clamp · rx_term (100 ohm, centre tap at vcm)       [no isolation resistor]
 ─ ctle1 ─ ctle2 ─┬─ sa_latch+dac_trim6 (data even, ck0)   ─ deser4 ─┐
                  ├─ sa_latch+dac_thr7  (error even, ck0)  ─ deser4 ─┤ 4 x 4 b, captured on ck250
                  ├─ sa_latch+dac_trim6 (data odd, ck180)  ─ deser4 ─┤
                  └─ sa_latch+dac_thr7  (error odd, ck180) ─ deser4 ─┘
 bench 1 GHz I/Q ─ pi ─ clkbuf ─ ck0 / ck180 (CMOS)     clkdiv4: ld0, ld180, ck250
 logic (SystemVerilog, comet_rx_logic): gearbox_2to1 · prbs7_check · offset_cal · cdr_mm (mm_pd) · pi_decode
                                        · bringup_seq · regs  →  codes back to the analog blocks
```

## Results

Figures from the sign-off runs of 0794e31 (`signoff run signoff/comet_rx.toml` and
`signoff run signoff/frontend.toml`, inside `.ci/run` on a clean clone on two cores of the second
machine), the revision that trains the CDR's lock point. The front end is **extracted**
from its layout in every bench that holds it (pad, lane, model, thr); ctle1 to clkdiv4 are on their
**schematics**, so the sign-off tool reports those rows "on the schematic" (the front end's own
configuration judges pad_capacitance extracted alone). The esd bench takes the clamps' schematics
with series resistances from the drawn geometry. *Model* marks a figure of the link model (built in the same run from the corner's
simulations, with the RTL logic against it); the others are transistor runs. The CTLE codes are the
register defaults (12/12, the same at every corner); the interpolator code, trims and thresholds are
the ones the logic settled on against the corner's model (1000 words past READY, then the code used
most over 2000 words). The full table, block by block, is in
[docs/datasheet.md](docs/datasheet.md).

| row | figure (tt / ss / ff) | limit | run | state |
|---|---|---|---|---|
| PRBS7 through the 14 dB channel, logic's codes | 0 errors in 192 bits at each corner | 0 errors, >= 127 bits | lane bench, transistor lane | met |
| eye height at the data-slicer input | 260 / **293** / 216 mVppd | >= 80 at ss, extracted | lane bench, front end extracted | met (front end extracted, the rest schematic) |
| model against transistors on eye height | 4.9 / 7.0 / 3.1 % | <= 20 % | lane bench (model and transistors) | met |
| error rate at +-200 ppm, -log10 | 158.9 / **126.6** / 157.4 | >= 12 | model bench (model) | met |
| CDR's settled mean phase less the centre of the model's 1e-12 bathtub | **-14.4** / -11.7 / +5.3 ps | +-20 ps (project row cdr_centre) | model bench (model; trained bias) | met |
| margin from the visited phases (mean +- 3 rms) to the nearer 1e-12 edge | 76.0 / **72.0** / 100.8 ps | >= 60 ps (project row cdr_margin) | model bench (model) | met |
| energy per bit (stretch) | **7.4** / 6.4 / 8.8 pJ | <= 15 at tt | lane bench | met; the logic adds 1.27 pJ at tt (flow bench, typical Liberty): 8.7 pJ together |
| residual data-slicer offset with the logic's trims, found in the operating state, worst of two, 5 seeds | 4.3 / 3.7 / **4.4** mV | <= 12 (and the project's 6) | offset bench (ctle1, ctle2, four slicers; offset_cal through d_cosim) | met |
| untrimmed data-slicer offset, 5 seeds (reported) | up to 31.8 / 33.1 / 32.8 mV | | offset bench | reported |
| on-die capacitance at each pad | 101.2 / **107.0** / 95.1 fF | <= 120, extracted | pad bench, front end extracted (both configurations) | met |
| differential return loss, 10 MHz to 1 GHz | 29.8 / 21.6 / **20.3** dB | >= 12, extracted | pad bench, front end extracted | met |
| CTLE boost at 1 GHz, code 15 (ctle2 loaded by the four slicers) | 19.2 dB at ss | >= 12 at ss | ctle bench | met |
| interpolator largest / smallest step (the lane's clock loads, I/Q through 50 ohm) | 18.4 / 10.0, 19.8 / 6.5, 17.9 / 11.2 ps | <= 30 / >= 0 at ss | pi bench | met |
| logic tests | 151 run, 0 failed, 6 listed misses | >= 6, 0 failed | logic bench | met; the misses (jitter tolerance at 100 kHz, the calibration test's error-slicer zero codes at tt, ss and ff, SJ the loop cannot follow not reported at tt and ss) on the pending list (logic_misses, jtol_floors) |
| flow: setup and hold slack, DRC (sky130hd, slow and fast Liberty) | **-0.525** / +0.612 ns; 0.143 ns; 0 | >= 0, >= 0, 0 | flow bench (OpenROAD-flow-scripts, routed) | setup missed at the slow Liberty corner (pending comet_rx:spec:flow_setup_slack, docs/notes/flow-centre-train-timing.md) |
| HBM peak at the pad, 1 and 2 kV, both polarities (reported) | 101.9 / 104.6 / 99.4 V | no rating claimed | esd bench (clamps' schematics, series resistance from the drawing) | reported; upper-bound well terms (pending esd_hbm_series_bound) |
| leakage of both pads' clamps and the rail clamp at 125 C (reported) | 8.6 / 7.1 / 12.0 nA | (F6: rail clamp < 10 nA: 6.2 / 5.2 / 8.2) | esd bench at 125 C | reported |
| front-end area (reported) | 20415 um2 | | signoff/frontend.toml, drawn | reported |

The project's own rows in the same run:

| row | figure (tt / ss / ff) | limit | state |
|---|---|---|---|
| threshold DAC's span (thr bench) | +-321 / +-331 / +-309 mV | 260 to 350 | met |
| its headroom over h0 + 4 sigma (thr_headroom) | 17.6 / 11.8 / 24.0 codes | >= 8 | met |
| main cursor h0 at the register defaults, at the 1e-12 centre (h0_window) | 175.7 / **209.2** / 135.1 mV | 110 to 200 | missed at ss (pending) |
| dLev's headroom at READY (model) | 30 / 23 / 36 codes | >= 8 | met |
| the lane's own phase-detector votes (r2_vote_codes) | **5.43** / 1.03 / 4.81 codes | <= 2 | missed at tt and ff (pending) |
| interpolator, five mismatch seeds at ss: largest / smallest step | 20.64 / 6.26 ps | <= 30 / >= 0 | met |
| the model's clock table: largest / smallest step at ss | 19.7 / 6.3 ps | <= 30 / >= 0 | met |
| clkbuf's delay spread over the codes | 2.3 / 3.3 / 1.9 ps | <= 5 | met |
| ck0 / ck180 duty cycle, worst code | 50.25, 50.38 / 50.61, 50.69 / 49.62, 49.64 % | 49 to 51 | met |
| the same over five mismatch seeds at ss | ck0 49.65 to 50.66 %, ck180 50.71 to **51.33** % | 49 to 51 | ck180 missed at seed 4 (pending) |
| odd decision instants after the even ones, worst code | 497.5 / 497.5 / 498.5 ps; 492.4 to 497.2 ps over five seeds at ss | 490 to 510 | met |
| clock path's random jitter at ck0, ss: stages' `.noise` summed / seeded transient | 0.74 / 0.81 ps rms | <= 5 | met |
| offset after trim (offset_design) | 4.3 / 3.7 / 4.4 mV | <= 6 | met |
| ctle2 in cal: common-mode shift / data left at the slicer pins | 1.3 / 2.4 / 1.4 mV; 0.001 / 0.002 / 0.001 mV | <= 25; <= 1 | met |
| CTLE output offset, 3 sigma of 64 copies, two seeds | up to 11.3 / 10.9 / 11.3 mV | reported | reported |

Some figures are missed and on the pending list. h0 is over its window at ss
(docs/notes/ctle-default-codes-h0.md), the lane's own votes are over 2 codes at tt, and ck180's duty
cycle leaves 49 to 51 % under one mismatch seed at ss (docs/notes/ck180-duty-mismatch-ss.md). The
routed logic misses setup at the flow's slow Liberty corner (ss 100 °C 1.60 V) by 0.53 ns, in the
flow bench on the tree of 0794e31 before its commit (pending comet_rx:spec:flow_setup_slack). Jitter
tolerance at tt reads 0.438 UI at 100 kHz and 0.219 UI at 250 kHz, under floors of 0.489 and 0.255 UI
(`make jtol` on the same tree, seed 11; pending jtol_floors). After the eight restarts of the
eight-start test at ss the trained lock settles 28 to 45 ps after the centre of the model's 1e-12
bathtub, against 20 ps (quick probe runs, seed 11; pending centre_after_restart_ss). The drawn front
end's wiring is 30.7 fF a pad, over the architecture's pre-layout 25 fF (pending frontend_wiring);
the pad row holds. The lane's verdict is SIGNOFF OPEN, with those rows on the pending list, and the
front end's SIGNOFF PASS. Every planted fault was caught (see "Run cost").

The eye at the data-slicer input, tt, from `make lane` of the revision before the lane got its
junctions, wire loads and the new ctle2 and clkbuf (265.7 mVppd, 0 errors; the dashed line is the CDR's
decision phase). It was not drawn again for this revision, whose lane bench reads 262 mVppd at tt:

![eye at the data-slicer input, tt](docs/plots/eye_tt.png)

## Sign-off

The project is judged by the machine's sign-off command, `signoff`, a tool that the project needs
(`signoff run signoff/comet_rx.toml`; `signoff help` describes it). Its last line is its verdict, and
only **SIGNOFF PASS** is signed off. The configuration is `signoff/comet_rx.toml`; the specification's
limits are in `signoff/comet_rx.limits.toml`, an equal copy of the locked file. What is not met or not
built yet is listed, each with its reason, in `signoff/pending`, which the test command prints.

## Commands

On a fresh machine, from the repository root (each installs the Python packages it needs):

    make lane     # the model, the logic against it, then the whole transistor lane with the logic's
                  # codes at typical: prints the figures and writes docs/plots/eye_tt.png
    make test     # pytest, the front end's GDS, then the two sign-off runs side by side (the drawn
                  # front end, signoff/frontend.toml; the lane, signoff/comet_rx.toml, whose logic
                  # bench runs the logic tests), then signoff/pending

`make gds` draws the front end (build/gds/frontend.gds, never committed) and `make extract` extracts
it (build/extracted/frontend.spice, capacitance only, through `signoff extract`); `make lane`, `make
model` and `make params` use that netlist (`python3 -m comet.lane --frontend schematic` takes the
schematic instead); `python3 layout/frontend.py --png docs/plots/frontend_layout.png` redraws the
layout plot. `make touchstone` writes the receiver's input (tt, ss, ff) and the bench channel as Touchstone files
in docs/touchstone and draws docs/plots/return_loss.png. `make lane CORNER=ss` runs another corner; `make model` stops after the model and the logic against
it. `make params CORNER=tt` makes the committed parameter set of a corner again, which the logic bench and
the lane bench's training take (its digest must match the netlists, the channel, the front end's
drawing, the measuring code and the CTLE defaults: `tests/test_paramsets.py`);
`make jtol` runs the CDR's jitter tolerance at all six frequencies (the logic bench runs two of them)
and exits non-zero while a point is under its floor; `make trainplots` draws the jitter-tolerance curve,
the training trace and the ss bathtub;
`make crossed` runs the crossed corners (about 100 CPU-minutes, JOBS runs at a time, four by default; outside CI); `make crosstalk`
the second lane at tt and ss (two two-lane transients a corner side by side, about an hour each,
outside CI; docs/crosstalk.md); `make robust` the robustness cases; `make flow` the flow bench alone
(the logic through OpenROAD-flow-scripts, as the sign-off runs it) and the routed block's plot. `make
lane-behavioural` runs the lane on the behavioural views (not run since the training was added).

## Run cost

CI (`.ci/run`) runs the two sign-off configurations one after the other. The architecture shares out
190 CPU-minutes of the 200 that CI may take, so that a two-core machine ends inside CI's 120 minutes.
Each bench's share and its measured cost stand beside it in `signoff/comet_rx.toml`.

| run of `.ci/run` (clean clone, empty HOME) | machine | wall | CPU (user + system) |
|---|---|---|---|
| 89f60ae, eight cores | first | 21.9 min | 119.1 CPU-minutes |
| efe4ccf, two cores (`taskset -c 0,1`), other work beside it | second | 110.7 min | 217.2 CPU-minutes |
| bd70d37, eight cores | second | 48.9 min | 318.6 CPU-minutes |
| 235504e, two cores, nothing beside it | second | 104.7 min | 205.8 CPU-minutes |
| 7e2850a, two cores, nothing beside it | second | 98.2 min | 189.3 CPU-minutes (11,256.0 s user + 101.6 s system) |
| 0794e31, two cores, nothing beside it | second | **64.2 min** | **123.9 CPU-minutes** (7,340.6 s user + 92.8 s system) |
| f805318, two cores, nothing beside it | a KVM guest, Xeon at 2.0 GHz | **139.4 min** | **265.3 CPU-minutes** (15,772.5 s user + 146.5 s system) |

All seven exited 0 with comet_rx SIGNOFF OPEN and frontend SIGNOFF PASS. On the second machine a
run's CPU-seconds grow with the runs beside it (about 2.1 times with eight at once, 1.3 times with
four on two cores; design note "CI's cost follows the parallel load"), so the eight-core figure of
bd70d37 overstates what a two-core machine pays. 235504e put the offset deck's error-slicer
thresholds on dac_thr7's output impedance and ran the two configurations one after the other;
7e2850a lets a bench run no more ngspice runs or flow threads at once than the cores it was given.
7e2850a was not run on eight cores. 0794e31 ran on the same two cores with nothing beside it and
took a third less than 7e2850a; its logic bench runs the training in every bring-up (about 16
minutes of its folder's span against the share of 15).
f805318 ran the same checks to the same worst-case figures as 0794e31 (its change is the front end's
implant and the parameter sets' digest) on a KVM guest with Xeon cores at 2.0 GHz, where it took over
CI's 120 minutes and 200 CPU-minutes: there the measuring decks of the tt parameter set, alone on one
core, took 362 CPU-s against the 160 recorded when the set was made before (comet/params/tt.json of
5b8eecb), so that machine does less than half the work a CPU-second (pending ci_budget). Its clone
stood outside the project's folder, so its lock check had no ../shared/lock (N/A); `signoff lock` in
the project's folder passed.

Per bench in the run of 7e2850a, from the run folders' times (each run had a core to itself):

| bench | share | minutes |
|---|---|---|
| offset (15 runs) | 35 | 61.2 (pending offset_share) |
| lane (3 corners) | 40 | 20.9 |
| flow | 30 | 23.8 (1404 CPU-s in its own count, one thread) |
| pi (8 runs) and clk_jitter (1 run) | 15 | 13.1 and 4.1 |
| logic | 15 | 11.2 |
| model (3 corners) | 12 | 19.4 (pending model_share) |
| thr | 6 | 13.1 (pending thr_share) |
| pad, esd, ctle, ctle_offset, slicer_cm | 8 | 7.6 |
| planted faults | 20 | at most 16 (8.0 minutes of wall time on two cores) |
| front end's configuration, pytest, builds | 9 | about 5 (the front end's run 3.3 minutes of wall time) |

The design notes say what made each bench cheaper (offset-cal-short-steps, lane-bench-cost,
pi-bench-cost, flow-logic-cost, thr-bench-cost, ci-cost-parallel-load).

The planted faults, each a patch applied to a copy that says it is a deliberate test bug:

| fault | slip | caught by |
|---|---|---|
| ctle2_load_long | ctle2's loads typed l = 195 instead of 19.5 | ctle_boost, 9.01 dB at ss against 12 |
| pi_unit_q_swapped | one interpolator unit's Q pair crossed | clock_table_monotonic (model bench at ss), about -11 ps against 0 |
| cdr_pd_sign | the phase detector's sign flipped | the logic bench's CDR-lock test |
| pi_decode_no_reset | pi_decode's output registers out of the reset | the logic top's reset test |
| offset_cal_majority_logic | offset_cal's majority inverted | the logic bench's calibration tests (the offset row itself at a release only) |
| frontend_term_via1 (signoff/frontend.toml) | no via1 under the pads' routes onto rx_term's legs | LVS of the drawn front end |

ctle1_cs_open was retired: no single slip in the CTLE's degeneration can take the chain under 12 dB
(docs/notes/fault-ctle1-cs-open-uncaught.md).

## Where things are

| folder | what |
|---|---|
| `blocks/` | the twelve leaf blocks, one hand-written subcircuit a file; `blocks/behavioural/` the same ports as behavioural views; `blocks/levels/` frontend (the drawn cell's schematic), slicer_data, slicer_err, rx_afe, rx_lane |
| `layout/` | `frontend.py`: the front end's layout (gdstk), with the drawn geometry that the esd bench reads |
| `channel/` | the bench channel (fit and generated stripline), the board and the bench Tx |
| `benches/` | plain ngspice decks: pad, esd (and its generator, from the drawn geometry), ctle, ctle_offset (and its generator), pi, clk_jitter, slicer_cm, offset (offset_cal through d_cosim); `lane_clocks.spice`, the bench-side copy of clkbuf's output end, the clock and data pins and the lane's clock nets that every slicer clock in a deck comes from; `thr_held.spice`, an error slicer's threshold DAC held at its mid code as its output impedance (the offset deck) |
| `comet/` | the lane and model benches (`lane.py`), the link model (`model.py`), its parameters from a corner's runs (`linkparams.py`) and the committed sets with their generator (`params/`, `paramgen.py`), the logic against the model (`training.py`), the threshold bench (`thr.py`), crossed corners (`crossed.py`), measurement code, ngspice output reader, sizing tables and their generator |
| `rtl/`, `tb/` | the logic and its cocotb tests (Icarus), the tests against the link model, the listed misses (`tb/misses`) |
| `flow/` | the logic through OpenROAD-flow-scripts on sky130hd: configuration, constraints, the bench script and the routed block's plot |
| `signoff/` | the sign-off configurations (`comet_rx.toml`, the lane; `frontend.toml`, the drawn front end's checks and its one row), the limits' copy, the pending list |
| `docs/` | datasheet, review table (`review.md`), block interfaces, crossed corners (`crossed-corners.md`, generated), design notes (`notes/`), plots |
| `tests/` | pytest tests; `tests/cases/` inputs the project wrote; `tests/faults/` the sign-off's planted faults (each a patch that says it is a deliberate test bug) |
