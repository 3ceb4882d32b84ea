* clkdiv4, behavioural view: a 2-bit counter on ck0 falling, reset low by rstb. ld0 = (count = 0),
* changing on ck0 falling; ld180 = ld0 retimed on ck0 rising; ck250 = the counter's MSB, which rises
* 1.5 ns after the ck0 edge at which ld0 loads (design review R1).
.subckt clkdiv4 ck0 ck180 rstb ld0 ld180 ck250 vdd vss
Aadc [ck0 rstb] [dck drstb] cd_adc
Ainv dck dckb cd_inv
Arst drstb drst cd_inv
Ac0n dc0 dc0b cd_inv
Ac0 dc0b dckb NULL drst dc0 NULL cd_dff
Ax [dc1 dc0] dn1 cd_xor
Ac1 dn1 dckb NULL drst dc1 NULL cd_dff
Anor [dc1 dc0] dld0 cd_nor
Al180 dld0 dck NULL drst dld180 NULL cd_dff
Adac [dld0 dld180 dc1] [ld0 ld180 ck250] cd_dac
.model cd_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model cd_inv d_inverter(rise_delay=10e-12 fall_delay=10e-12)
.model cd_xor d_xor(rise_delay=10e-12 fall_delay=10e-12)
.model cd_nor d_nor(rise_delay=10e-12 fall_delay=10e-12)
.model cd_dff d_dff(clk_delay=60e-12 set_delay=1e-11 reset_delay=1e-11 rise_delay=1e-12 fall_delay=1e-12)
.model cd_dac dac_bridge(out_low=0 out_high={vdd} t_rise=20e-12 t_fall=20e-12)
.ends clkdiv4
