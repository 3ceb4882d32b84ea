* comet-rx board bench: Sdd21 of the board (Tx bond pads, 100 nF coupling caps, stripline, Rx bond
* pads) beside the stripline alone, both from the bench Tx (50 ohm a side) into 50 ohm a side.
* No transistors: no models. Sdd21 = 2 v(out) / v(txctl). Writes board_sdd21.txt (f, board re/im,
* stripline re/im) in the working directory, 10 MHz to 10 GHz, 50 points a decade.
.include board.spice
.include bench_tx.spice

vctl txctl 0 dc 0 ac 1
xtx txp txn txctl bench_tx
xbd txp txn padp padn board
rlp padp 0 50
rln padn 0 50

xtx2 txp2 txn2 txctl bench_tx
xch txp2 txn2 outp outn stripline
rlp2 outp 0 50
rln2 outn 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
ac lin 1 1g 1g
let board_loss_1g = -db(2*(v(padp)-v(padn)))
let line_loss_1g = -db(2*(v(outp)-v(outn)))
print board_loss_1g line_loss_1g
ac dec 50 10meg 10g
let sb = 2*(v(padp)-v(padn))
let sl = 2*(v(outp)-v(outn))
wrdata board_sdd21.txt real(sb) imag(sb) real(sl) imag(sl)
.endc
.end
