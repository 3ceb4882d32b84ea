* rail_clamp, behavioural view: off in normal operation, a leakage resistance only.
.subckt rail_clamp vdd vss
Rleak vdd vss 1e9
.ends rail_clamp
