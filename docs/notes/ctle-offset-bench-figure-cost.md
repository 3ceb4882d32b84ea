# ctle_offset bench: the figures cost more than the operating point

**Seen.** A sample of the ctle_offset bench (64 copies of ctle1 -> ctle2, one operating point) took
22 CPU-s at ss, and the row runs six of them (two samples at tt, ss and ff). The operating point
itself took 1.3 s. With `rusage` at the start and end of the control block, reading the netlist and
expanding the 64 copies took about 12 s and the control block after the operating point 8.6 s.

**Cause.** The control block works out the figures with about 260 `let` lines in the operating
point's plot, which holds a vector for each of the deck's 14,937 circuit equations. Each `let` there
took about 30 ms. In an empty plot the same lines take about 1 s in all.

**Fix.** benches/gen_ctle_offset.py now writes the control block so that it keeps the operating
point's plot name, opens a new plot (`setplot new`) and reads the outputs from the old one
(`{$opplot}.o0p`). The copies, the operating point and the arithmetic are unchanged, and the deck was
written again with 64 copies. The generator's default is now 64 copies, the count the committed deck
has always had.

| ss, schematic | before | after |
|---|---|---|
| one sample (seed of sample 1), ngspice alone | 22.1 CPU-s | 14.9 CPU-s |
| two samples, signoff sim | 64.7 CPU-s | 28.0 CPU-s |
| offset_3sigma_mv, samples 1 and 2 | 13.6399, 14.5782 | 13.6399, 14.5782 |
| offset_rms_mv, offset_mean_mv, offset_max_mv | equal in every digit | |

The two signoff sim runs were made at different loads on a shared machine, so their difference
overstates the saving. About 7 CPU-s a sample is the change's own part, about 40 CPU-s a sign-off
run.
