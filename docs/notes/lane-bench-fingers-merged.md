# Lane and model benches: a quarter of their CPU went into idle fingers and unread training runs

**Seen.** The lane bench took 20.7, 19.7 and 31.4 min at tt, ss and ff in CI. We reran it with
`signoff sim signoff/comet_rx.toml lane -j 1` on the committed code and RTL (the sign-off's netlist,
front end extracted, ngspice on one thread, a machine shared at a load of 6 to 10 on 8 cores):

| CPU-s | tt | ff |
|---|---|---|
| whole bench, as `signoff sim` runs it (extraction included) | 1277 | 1633 |
| the whole-lane transient (ngspice) | 1196 | about 1550 |
| the logic against the model, three runs (train, +200 and -200 ppm) | 56 | |

The ff transient was not timed apart from the bench. The figure above is the bench's 1633 CPU-s less
the 81 CPU-s that its other steps took at tt. Measuring the model's parameters (comet/linkparams.py)
took 241 and 283 CPU-s at tt in two runs of the committed code.

**Cause.**
- The lane bench ran both 2 x 10^5-bit runs at +-200 ppm only to print `ber_decades` and its slips,
  errors and phase spread. No lane row reads them, and the model bench judges `ber_decades`.
- The extracted front end carries 384 parallel fingers (see lane-transient-cost-ff.md), and each is
  loaded at every Newton iteration. They sit in the lane transient and in three of the model's
  decks: the whole-lane anchor, the pulse response and the DAC operating points.
- The DAC deck carried rx_afe, so each of its 192 operating points solved the front end and both
  CTLEs again.

**Fix.**
- The lane bench runs the 0 ppm bring-up alone: 11.5 CPU-s against 56.2 for the three runs (tt,
  the same parameter set and RTL). The +-200 ppm figures are printed by the model bench only.
- `Setup.deck` joins equal fingers (`merge_parallel` in comet/lane.py). Instances of one kit MOS
  model on the same four nets in the same order, with the same parameters and no m or mult of their
  own, become one instance with `m=N mult=N`. Fingers with drain and source swapped stay apart. In
  the front end 384 instances become 34, and the lane's circuit equations fall from 10911 to 9161.
  The kit uses mult only in its mismatch terms, which are zero with `MC_MM_SWITCH=0`, so the
  equations are those of the netlist as handed over. A deck whose last `MC_MM_SWITCH` is not 0 keeps
  the cells unchanged. The netlist files of a sign-off run are not touched. Only the written deck
  carries the joined instances.
- The DAC transfers run in a deck of their own, and rx_afe's output common mode in a second deck with
  one operating point.

We adopted the merge, which lane-transient-cost-ff.md had left out because the bench would rewrite
the netlist that the sign-off hands to it. The rewrite is exact for these benches, which run no
mismatch and join only equal devices on the same nets. At tt it changed no printed figure of the lane,
and the differences at ss and ff are the size of the decks' own noise (below).

**Checks: the lane.** Same deck apart from the merge, same codes from the committed RTL (pi code 9 and
thresholds 31 at tt, code 13 and thresholds 36 at ff), run side by side:

| | tt before | tt after | ff before | ff after |
|---|---|---|---|---|
| transient, CPU-s | 1196 | 948 | about 1550 | 1183 |
| eye_height_mv | 265.724 | 265.724 | 215.605 | 215.605 |
| prbs_errors, prbs_bits | 0, 192 | 0, 192 | 0, 192 | 0, 192 |
| energy_pj | 6.68363 | 6.68363 | 7.96656 | 7.96637 |
| eye_model_error_pct | 2.93462 | 2.93462 | 2.68708 | 2.68704 |
| r2_code_error | 2.36111 | 2.36111 | 0.3 | 0.3 |
| hand-off windows, largest change | | 0 | | 1.35 ps |

At tt every printed figure is equal to six digits.

**Checks: the model's parameters** (`python3 -m comet.paramgen`, compared with the sets made by the
committed code):
- tt: the pulse within 0.0004 mV, the clock table within 2e-7 ps. Aperture, DAC transfers and
  offsets are equal.
- ss: the pulse within 0.88 mV near its peak, h0 208.37 to 208.05 mV, best phase 9938 to 9936 ps,
  pulse eye 297.23 to 296.85 mV. The committed deck itself, with its largest step at 19.9 ps instead
  of 20 ps, moves the pulse by 0.77 mV, h0 by +0.17 mV and the best phase by +2 ps. DAC transfers,
  offsets and the clock table (within 1e-9 ps) are equal.
- ff: the pulse within 0.0001 mV, the clock table within 1.7 ps (anchor error 6.00 to 6.75 ps,
  smallest step 10.23 to 11.27 ps). The anchor is the whole lane at ff, where a change of the time
  grid alone moves the decision instants by 1.5 ps (lane-transient-cost-ff.md), and the 64-code
  deck places its code switches from the anchor. DAC transfers and offsets are equal.

Against the new ff set, the committed RTL reaches READY at pi code 12 with thresholds 37, against 13
and 36 with the old set. The ff lane figures therefore move by more than the merge alone moves them.
The merged ff lane at those codes (1062 CPU-s) read an eye of 211.528 mV, 0 errors in 192 PRBS bits,
7.97772 pJ a bit, eye_model_error_pct 0.257 and r2_code_error 0.625.

**Cost after** (CPU-s, paramgen runs one after another on two cores):

| bench part | tt | ss | ff |
|---|---|---|---|
| model's parameters, before | 241, 283 | 372 (committed set's record) | 631 (committed set's record) |
| model's parameters, after | 175, 203, 224 | 174 | 262 |
| lane transient, before | 1196 | not run | about 1550 |
| lane transient, after | 948 | not run | 1183 |
| lane bench's training, before / after | 56 / 11.5 | | |

The whole lane bench at tt, run again by `signoff sim` with the new sets (digest current, so
`model_params_measured = 0`), took 722 CPU-s against 1277 before. The machine was less loaded during
that run (load average 7 to 8, against 9 to 10), and the same merged transient had taken 948 CPU-s
beside the old one. With the RTL then in the working tree (READY after 695 cycles, against 682) it
trained to the same codes (pi code 9, thresholds 31). It printed the same eye (265.724 mV), PRBS
count (0 errors in 192 bits), energy (6.68363 pJ) and r2_code_error (2.36111). eye_model_error_pct
read 2.93468, from the regenerated tt set.

The ss and ff records of the committed sets were taken under another load and compare only roughly.
The lane bench at ss was not rerun. Its transient has tt's cost in CI, so about a fifth less is
expected.

**Not changed.** The run-in and the tail are kept. The tail carries the last PRBS words through the
channel's 9.7 ns and the deserialisers, and the hand-off windows are read up to 2 ns before the stop.
The time grid was left as it is, because a 10 ps largest step and gear integration saved nothing
(lane-transient-cost-ff.md). The save list is already the 48 probes that are written.
