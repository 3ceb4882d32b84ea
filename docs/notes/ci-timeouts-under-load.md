# CI: the lane bench at ff and the logic bench ran past their time-outs on a loaded machine

**Failure.** A clean-clone `.ci/run` of commit 534d38e, run while three helpers' jobs (the logic's
flow, lane-transient profiling, the robustness runs) loaded the same 8 cores to a load average of 12
to 16, ended in SIGNOFF FAIL after 64.5 minutes: the lane bench at ff had not finished after its 60
minutes, nor the logic bench after its 20 (`error ... had not finished`). Every other item passed as
in the quiet run of fdbfdf0 (43.4 minutes).

**Cause.** Load, not the change: on a quiet machine the lane bench at ff takes about 40 minutes (7 of
training, 31 of one single-threaded transistor transient) and the logic bench 13, so their time-outs
leave about 1.5 times. With twice as many runnable jobs as cores each took about twice as long.

**Fix.** CI was run again on a quiet machine (closing note). The margin stays thin: any other load on
a CI machine, or a slower one, reaches these time-outs before CI's own limit. The lane transient's
cost is the lever (pending ci_cost; docs/notes/lane-transient-cost-ff.md). Here the sign-off started
eight benches at once on eight cores; if it starts as many as there are cores on a two-core machine,
each bench's own time stays about as here. A later two-core run took 98.6 minutes (README, Commands).
