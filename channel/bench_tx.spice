* comet-rx bench transmitter (bench part, not IP).
* 1.0 Vppd into 50 ohm a side: open circuit +-0.5 V a side behind 50 ohm, so +-0.25 V a side and
* +-0.5 V differential across matched 50 ohm loads. Edges come from the control waveform: comet/tx.py
* tx_pwl() writes it with 30 ps (10-90 %) linear ramps, and holds 0 (0 V differential) through the
* operating point and the run-in before the first bit (design review R5).
*
* txctl: control voltage, +1 V = a one (txp above txn), -1 V = a zero, 0 V = idle. Referred to ground 0.
* txp/txn: the transmitter's output pins; the board (channel/board.spice) puts its bond pads here.
.subckt bench_tx txp txn txctl
ep sp 0 txctl 0 0.5    $ +0.5 V open circuit a side per volt of txctl
en sn 0 txctl 0 -0.5   $ the complement: common mode stays at 0 V (the link is AC-coupled)
rp sp txp 50           $ 50 ohm back termination a side (100 ohm differential)
rn sn txn 50
.ends bench_tx
