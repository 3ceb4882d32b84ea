* comet-rx channel bench: the stripline's Sdd21 (ac) and its single-bit pulse response (tran).
* Bench Tx (1.0 Vppd, 50 ohm a side) -> stripline -> 50 ohm a side to ground. No transistors: no models.
* Sdd21 = 2 v(outp, outn) / v(txctl): txctl of 1 V is 1.0 V differential open circuit behind 100 ohm.
* The FFT grid is 64 ns long, 15.625 ps a sample: ac from 15.625 MHz to 32 GHz in 2048 steps, plus a
* 1 Hz point for DC (the stripline passes DC). Writes sdd21.txt, sdd21_dc.txt, pulse.txt in the
* working directory; run with the working directory writable.
.include stripline.spice
.include bench_tx.spice

.param ui=500p tr=30p t0=1n
* one-UI pulse: 0 -> +1 -> 0, linear ramps of tr/0.8 (10-90 % = tr) centred on t0 and t0 + ui
vctl txctl 0 dc 0 ac 1 pwl(0 0 {t0-0.625*tr} 0 {t0+0.625*tr} 1 {t0+ui-0.625*tr} 1 {t0+ui+0.625*tr} 0)
xtx txp txn txctl bench_tx
xch txp txn outp outn stripline
rlp outp 0 50
rln outn 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
ac lin 1 1 1
let sdd21 = 2*(v(outp)-v(outn))
wrdata sdd21_dc.txt real(sdd21) imag(sdd21)
ac lin 1 1g 1g
let loss_1g = -db(2*(v(outp)-v(outn)))
print loss_1g
ac lin 2048 15.625meg 32g
let sdd21 = 2*(v(outp)-v(outn))
wrdata sdd21.txt real(sdd21) imag(sdd21)
tran 5p 64n 0 5p
let vd = v(outp)-v(outn)
wrdata pulse.txt vd
meas tran pulse_peak max vd
.endc
.end
