# esd bench: 250 ns of strike for peaks that come at 13 ns

**Seen.** The esd bench took 100 CPU-s at ss (signoff sim: the corner's run and its 125 C run for
clamp_leakage, about 50 CPU-s each), and the sign-off runs it six times. Each run was one transient
of 250 ns at a 20 ps largest step, 12,515 time points for the eight strike cases side by side.

**Cause.** Every HBM figure is a peak: the bond pad's voltage and ctle1's gate to source and to body.
In all eight cases these peak at 13.07 to 13.19 ns, set by the HBM network (L/R 3.3 ns, R*C 150 ns),
and fall after it (ss, waveforms of the 250 ns run). At 40 ns each is at 86 to 87 % of its peak. The
180 ns after that measured nothing.

**Fix.** benches/gen_esd.py ends the transient at 40 ns, three times the peak time, with the same
20 ps largest step, and regenerates benches/esd.sp. The deck checks every case's pad voltage and gate
to source voltage at the end of the run. When one is still within 5 % of its peak, the peak may lie
beyond the run, and the deck prints no HBM figure, so the row fails. A copy of the deck cut to 12 ns
printed that line and no HBM figure.

| ss, schematic, signoff sim (two runs) | before | after |
|---|---|---|
| CPU-s | 100.2 | 20.7 |
| hbm_peak_v, ctle1_gate_source_peak_v, ctle1_gate_bulk_peak_v | 104.61, 104.25, 104.53 V | equal |
| the eight hbm_peak_*_v and the leakage figures | | equal in every printed digit |

tests/test_esd.py passes on the new generator (4.6 s).
