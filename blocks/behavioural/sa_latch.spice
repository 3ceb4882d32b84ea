* sa_latch, behavioural view: a sampler that decides sign((inp - inn) + k*(trp - trn)) as ck rises,
* and holds it (SR latch) until the next rising edge. k as the transistor view's at tt (thr bench,
* dac_thr7 at full scale: 1.02).
.subckt sa_latch inp inn trp trn ck outp outn vdd vss
.param k=1.0
Bcmp c vss V = {vdd}*(((v(inp)-v(inn)) + {k}*(v(trp)-v(trn))) > 0)
Aadc [c ck] [dc dck] sa_adc
Aff dc dck NULL NULL dq dqb sa_dff
Adac [dq dqb] [outp outn] sa_dac
.model sa_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
* clock to output about 100 ps, as the transistor view's budget
.model sa_dff d_dff(clk_delay=80e-12 set_delay=1e-11 reset_delay=1e-11 rise_delay=1e-12 fall_delay=1e-12)
.model sa_dac dac_bridge(out_low=0 out_high={vdd} t_rise=20e-12 t_fall=20e-12)
* input capacitance budget
Cip inp vss 10f
Cin inn vss 10f
.ends sa_latch
