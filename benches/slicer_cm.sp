* comet-rx slicer_cm bench: the sa_latch's own calibration reference (design review R3, second review case 1)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../blocks/sa_latch.spice
* One sa_latch with cal = 1, clocked at 1 GHz as during the trim search, its input pins at ctle2's
* output common mode through ctle2's load resistance (428 ohm a side), with +-50 mV differential
* PRBS data on them (the far end keeps sending while the slicers calibrate). Two runs, at the ends
* of the interfaces' common-mode range for ctle2's output, 1.10 and 1.45 V.
* At the start of each decision (ck rising through 5 % of vdd, before the edge itself kicks the gates),
* over 30 edges after 25 ns (the reference's filter, 25 kohm x 200 fF, has settled):
*   cal_cm_error_mv  worst |v(gate) - input common mode| over both gates, both runs (mV)
*   cal_leak_mv      worst |v(xdut.gp) - v(xdut.gn)|, the data left at the pair's gates (mV)
*   cal_ones         decisions outp = 1 out of the 30 of the last run (1.45 V): with the pair's gates
*                    shorted they follow the slicer's offset, not the data (reported, not judged)
*   cal_follow       decisions equal to the data bit then on the pins, same run (reported)
* A measurement that does not run leaves its figure unprinted (the row fails).
.param vcm=1.10 vdat=0.05
vdd vdd 0 dc {vdd}
vcal cal 0 dc {vdd}
vck ck 0 pulse(0 {vdd} 0.25n 30p 30p 470p 1n)
* data: one period of PRBS7 (x^7 + x^6 + 1, seed 0x5a), 500 ps a bit from 0.5 ns
* (changes mid-way between decisions), +-1 scaled by vdat below
vpat pat 0 pwl(0.000n 0 0.500n 0 0.530n 1 1.500n 1 1.530n -1 2.000n -1 2.030n 1 4.000n 1
+ 4.030n -1 4.500n -1 4.530n 1 5.500n 1 5.530n -1 7.000n -1 7.030n 1 8.000n 1
+ 8.030n -1 8.500n -1 8.530n 1 9.000n 1 9.030n -1 10.000n -1 10.030n 1 10.500n 1
+ 10.530n -1 11.000n -1 11.030n 1 12.500n 1 12.530n -1 13.000n -1 13.030n 1 14.500n 1
+ 14.530n -1 15.500n -1 15.530n 1 16.500n 1 16.530n -1 17.500n -1 17.530n 1 18.000n 1
+ 18.030n -1 18.500n -1 18.530n 1 19.000n 1 19.030n -1 19.500n -1 19.530n 1 20.000n 1
+ 20.030n -1 20.500n -1 20.530n 1 24.000n 1 24.030n -1 27.000n -1 27.030n 1 27.500n 1
+ 27.530n -1 30.000n -1 30.030n 1 31.000n 1 31.030n -1 33.000n -1 33.030n 1 33.500n 1
+ 33.530n -1 34.000n -1 34.030n 1 34.500n 1 34.530n -1 36.000n -1 36.030n 1 38.000n 1
+ 38.030n -1 39.000n -1 39.030n 1 39.500n 1 39.530n -1 41.000n -1 41.030n 1 41.500n 1
+ 41.530n -1 42.000n -1 42.030n 1 43.000n 1 43.030n -1 44.000n -1 44.030n 1 45.500n 1
+ 45.530n -1 46.000n -1 46.030n 1 46.500n 1 46.530n -1 47.000n -1 47.030n 1 47.500n 1
+ 47.530n -1 48.500n -1 48.530n 1 51.000n 1 51.030n -1 51.500n -1 51.530n 1 52.000n 1
+ 52.030n -1 54.000n -1 54.030n 1 55.500n 1 55.530n -1 57.000n -1 57.030n 1 57.500n 1
+ 57.530n -1 58.500n -1 58.530n 1 59.000n 1 59.030n -1 60.000n -1 60.030n 1 61.000n 1
+ 61.030n -1 61.500n -1 61.530n 1 62.500n 1 62.530n -1 63.000n -1 63.030n 1 63.500n 1
+ 63.530n -1)
bp sp 0 v = {vcm} + {vdat}/2*v(pat)
bn sn 0 v = {vcm} - {vdat}/2*v(pat)
rsp sp inp 428
rsn sn inn 428
xdut inp inn trp trn ck cal outp outn vdd 0 sa_latch
* threshold pair at its DAC's common mode (0.722 vdd), zero differential
vtp trp 0 dc {0.722*vdd}
vtn trn 0 dc {0.722*vdd}
* outputs: a deser4 input and wiring
cop outp 0 5f
con outn 0 5f

.control
set num_threads=1
let ok = 1
let cmerr = 0
let leak = 0
foreach cm 1.10 1.45
  alterparam vcm=$cm
  reset
  tran 2p 55.3n
  let ones = 0
  let follow = 0
  let k = 26
  while k < 56
    let tk = -1
    meas tran tk when v(ck)=0.09 rise=$&k
    if tk lt 0
      let ok = 0
    else
      let tp = tk + 0.45n
      let gpv = -9
      let gnv = -9
      let opv = -9
      let pav = -9
      meas tran gpv find v(xdut.gp) at=$&tk
      meas tran gnv find v(xdut.gn) at=$&tk
      meas tran opv find v(outp) at=$&tp
      meas tran pav find v(pat) at=$&tk
      if gpv lt -1 or gnv lt -1 or opv lt -1 or pav lt -2
        let ok = 0
      else
        let e1 = abs(gpv - $cm)
        let e2 = abs(gnv - $cm)
        let cmerr = max(cmerr, max(e1, e2))
        let leak = max(leak, abs(gpv - gnv))
        let dec = opv gt 0.5*v(vdd)[0]
        let dat = pav gt 0
        let ones = ones + dec
        let follow = follow + (dec eq dat)
      end
    end
    let k = k + 1
  end
end
if ok gt 0
  let cal_cm_error_mv = cmerr*1000
  let cal_leak_mv = leak*1000
  echo "cal_cm_error_mv = $&cal_cm_error_mv"
  echo "cal_leak_mv = $&cal_leak_mv"
  echo "cal_ones = $&ones"
  echo "cal_follow = $&follow"
else
  echo "slicer_cm: a measurement did not run; no figures printed"
end
.endc
.end
