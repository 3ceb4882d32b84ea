# deser: the first flip-flop was slow on a rising slave node

**Failure.** The first cut of deser4 (flip-flop q inverter n 0.64 / p 1.26, slave transmission gate p
and master inverter p at 0.42 and 0.84, clock inverters n 1.0 / p 2.0 for 32 clock gates) shifted 152
to 224 ps after ck falling at tt (deser hand-off bench, tt, schematic). With 4x clock inverters it
still took 131 to 188 ps. At ss, scaled by the final cut's ss / tt ratio of 1.35, that would leave
about 200 ps between the shift and the load edge; the cut was not run at ss.

**Cause.** Probing one flip-flop at tt (4x clock inverters): ckd fell 87 ps after the ck pin, and a
rising slave node sl crossed 50 ps after ckd, against 10 ps for a falling one. sl rises through the
slave gate's small p from the master inverter's p, into the large gate of the q inverter.

**Fix.** Slave gate p 0.84, master inverter p 1.26, q inverter minimum (0.42 / 0.84), and 3x clock
inverters for the shift register, whose clock load halved once the load register got its own clock
(see the design note "deser: the load register needed ld too early"). The shift now takes 119-157 /
157-211 / 94-122 ps at tt / ss / ff (same bench).
