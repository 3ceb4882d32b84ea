* deser4, behavioural view: shift on ck falling (new bit in at s3, towards s0), load q3..q0 from s3..s0
* on ck rising where ld = 1 (design review R1). q0 is the earliest bit.
.subckt deser4 d ck ld q3 q2 q1 q0 vdd vss
Aadc [d ck ld] [dd dck dld] ds_adc
Ainv dck dckb ds_inv
Ainvl dld dldb ds_inv
As3 dd  dckb NULL NULL ds3 NULL ds_dff
As2 ds3 dckb NULL NULL ds2 NULL ds_dff
As1 ds2 dckb NULL NULL ds1 NULL ds_dff
As0 ds1 dckb NULL NULL ds0 NULL ds_dff
* load register: q <= ld ? s : q
Aa3 [dld ds3] a3 ds_and
Ab3 [dldb dq3] b3 ds_and
Ao3 [a3 b3] m3 ds_or
Aq3 m3 dck NULL NULL dq3 NULL ds_dff
Aa2 [dld ds2] a2 ds_and
Ab2 [dldb dq2] b2 ds_and
Ao2 [a2 b2] m2 ds_or
Aq2 m2 dck NULL NULL dq2 NULL ds_dff
Aa1 [dld ds1] a1 ds_and
Ab1 [dldb dq1] b1 ds_and
Ao1 [a1 b1] m1 ds_or
Aq1 m1 dck NULL NULL dq1 NULL ds_dff
Aa0 [dld ds0] a0 ds_and
Ab0 [dldb dq0] b0 ds_and
Ao0 [a0 b0] m0 ds_or
Aq0 m0 dck NULL NULL dq0 NULL ds_dff
Adac [ds3 ds2 ds1 ds0 dq3 dq2 dq1 dq0] [s3 s2 s1 s0 q3 q2 q1 q0] ds_dac
.model ds_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model ds_inv d_inverter(rise_delay=10e-12 fall_delay=10e-12)
.model ds_and d_and(rise_delay=10e-12 fall_delay=10e-12)
.model ds_or d_or(rise_delay=10e-12 fall_delay=10e-12)
.model ds_dff d_dff(clk_delay=60e-12 set_delay=1e-11 reset_delay=1e-11 rise_delay=1e-12 fall_delay=1e-12)
.model ds_dac dac_bridge(out_low=0 out_high={vdd} t_rise=20e-12 t_fall=20e-12)
.ends deser4
