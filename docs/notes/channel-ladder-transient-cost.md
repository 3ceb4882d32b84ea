# channel: the first ladder cost more CPU than a transistor lane can carry

**Failure.** The first cut of the stripline ladder (100 sections over 1 ns of delay, 6 skin R-L and
5 dielectric G-C branches a section on log-spaced corners, about 5000 elements for both sides) took
2 min 15 s of CPU for a 64 ns transient at 2 ps steps (channel/bench_channel.spice, ngspice 45, one
thread; the T line alone took 1 s). KLU made no difference (2 min 18 s). The pytest bench was meant to
stay under about 60 s, and in the lane each time step would have carried about 4 ms of channel,
of the order of the transistors' own cost per step.

**Cause.** ngspice loads and factors every element at every time step; the cost scales with the element
count, and the branch sets were repeated in every section. Fixed, log-spaced corners needed about one
and a half branches a decade for a few per cent of fit error.

**Fix.** The corners are now fitted too (least squares on log f around an inner NNLS), so 4 skin and
4 dielectric branches fit R(f) and G(f) within 2.7 % and 2.0 % (in attenuation units, 10 MHz to
20 GHz); the ladder keeps 0.7 ns of delay (the least that keeps C at infinite frequency positive is
0.55 ns) in 55 sections, still a 25 GHz cutoff. That is 1045 elements a side: the same bench takes
15 s of CPU at 5 ps steps, and its pulse response matches the FFT of its ac Sdd21 within 0.05 % of the
peak (tests/test_channel.py, tt). Sdd21 at 1 GHz is 14.00 dB in both cuts.
