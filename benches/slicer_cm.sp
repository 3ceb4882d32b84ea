* comet-rx slicer_cm bench: the slicer pins in ctle2's calibration state (design review T2, V4, R3)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../blocks/ctle1.spice
.include ../blocks/ctle2.spice
.include ../blocks/sa_latch.spice
.include ../blocks/dac_trim6.spice
.include ../blocks/dac_thr7.spice
.include ../blocks/levels/wire.spice
.include ../blocks/levels/slicer_data.spice
.include ../blocks/levels/slicer_err.spice
.include lane_clocks.spice
* The slicers are trimmed while ctle2's tails feed its dummy path (cal = 1) and the far end sends.
* They must then see the operating common mode, and no data. ctle1 -> ctle2 (codes 12/12) into the
* four slicers on one pair of pins, with the lane's wire loads, clocked by clkbuf's drivers, with
* the deserialisers' and divider's pins on the clocks and the slicer outputs. The slicers' codes are
* held at the ends of their ranges (data 0 and 63, error 0 and 127), so every slicer decides the same
* way in every cycle and its kickback repeats exactly. One transient, three states:
*   A  20 ns, cal = 1, no data
*   B  64 ns, cal = 1, PRBS7 at ctle1's input, +-0.6 V a side: ctle1's tails fully steered, its
*      largest output swing (printed as ctle1_swing_mv, peak differential)
*   C  20 ns, cal = 0, no data
* The pins are read at every decision instant (ck0 or ck180 rising through 5 % of vdd, before its
* own edge kicks them), the last 8 ns of A and C and from the 4th ns of B on:
*   cm_shift_mv   |mean common mode of A - mean common mode of C| (mV)
*   data_leak_mv  worst |differential in B - mean differential of A at the same clock's instants| (mV)
*   idle_spread_mv  largest minus smallest differential of A (reported: kickback repeats, about 0)
* A measurement that does not run leaves its figure unprinted (the row fails).
.param vdat=1.2 vcm_in={vdd*2/3}
vdd vdd 0 dc {vdd}
* data on/off and cal: static levels
vkdat kdat 0 dc 0
vcal cal 0 dc {vdd}

* DATA
* PRBS7 (x^7 + x^6 + 1), 500 ps a bit, +-vdat/2 a side at ctle1's input around the lane's common
* mode. The far end drives the channel's 50 ohm into rx_term's 50 ohm to its centre tap, so ctle1
* sees 25 ohm a side. Delayed 0.4 ns, so the transitions reach the pins about half-way between
* decisions.
vpat pat 0 pwl(0.000n -1 0.500n -1 0.530n 1 1.500n 1 1.530n -1 2.000n -1 2.030n 1 4.000n 1
+ 4.030n -1 4.500n -1 4.530n 1 5.500n 1 5.530n -1 7.000n -1 7.030n 1 8.000n 1 8.030n -1 8.500n -1
+ 8.530n 1 9.000n 1 9.030n -1 10.000n -1 10.030n 1 10.500n 1 10.530n -1 11.000n -1 11.030n 1
+ 12.500n 1 12.530n -1 13.000n -1 13.030n 1 14.500n 1 14.530n -1 15.500n -1 15.530n 1 16.500n 1
+ 16.530n -1 17.500n -1 17.530n 1 18.000n 1 18.030n -1 18.500n -1 18.530n 1 19.000n 1 19.030n -1
+ 19.500n -1 19.530n 1 20.000n 1 20.030n -1 20.500n -1 20.530n 1 24.000n 1 24.030n -1 27.000n -1
+ 27.030n 1 27.500n 1 27.530n -1 30.000n -1 30.030n 1 31.000n 1 31.030n -1 33.000n -1 33.030n 1
+ 33.500n 1 33.530n -1 34.000n -1 34.030n 1 34.500n 1 34.530n -1 36.000n -1 36.030n 1 38.000n 1
+ 38.030n -1 39.000n -1 39.030n 1 39.500n 1 39.530n -1 41.000n -1 41.030n 1 41.500n 1 41.530n -1
+ 42.000n -1 42.030n 1 43.000n 1 43.030n -1 44.000n -1 44.030n 1 45.500n 1 45.530n -1 46.000n -1
+ 46.030n 1 46.500n 1 46.530n -1 47.000n -1 47.030n 1 47.500n 1 47.530n -1 48.500n -1 48.530n 1
+ 51.000n 1 51.030n -1 51.500n -1 51.530n 1 52.000n 1 52.030n -1 54.000n -1 54.030n 1 55.500n 1
+ 55.530n -1 57.000n -1 57.030n 1 57.500n 1 57.530n -1 58.500n -1 58.530n 1 59.000n 1 59.030n -1
+ 60.000n -1 60.030n 1 61.000n 1 61.030n -1 61.500n -1 61.530n 1 62.500n 1 62.530n -1 63.000n -1
+ 63.030n 1 63.500n 1 63.530n -1 64.000n -1) r=0.5n td=0.4n
* centre tap, a static level
vcm cm 0 dc {vcm_in}
* far end, channel and termination
btp tp 0 v = {vcm_in} + v(kdat)*{vdat}*v(pat)
btn tn 0 v = {vcm_in} - v(kdat)*{vdat}*v(pat)
rtp tp ip 50
rtn tn in 50
rcp ip cm 50
rcn in cm 50


* CTLE
* codes 12/12 and the bias references, static levels
vhi hi 0 dc {vdd}
ia vdd iba dc 50u
ib vdd ibb dc 50u
x1 ip in m1p m1n hi hi 0 0 iba vdd 0 ctle1
xwm1p m1p 0 wire um=30
xwm1n m1n 0 wire um=30
x2 m1p m1n vsp vsn hi hi 0 0 cal ibb vdd 0 ctle2
xwsp vsp 0 wire um=100
xwsn vsn 0 wire um=100

* SLICERS
* data even at code 63, odd at 0; error even at 127, odd at 0
xsde vsp vsn ck0 hi hi hi hi hi hi sde sdeb vdd 0 slicer_data
xsdo vsp vsn ck180 0 0 0 0 0 0 sdo sdob vdd 0 slicer_data
xsee vsp vsn ck0 hi hi hi hi hi hi hi see seeb vdd 0 slicer_err
xseo vsp vsn ck180 0 0 0 0 0 0 0 seo seob vdd 0 slicer_err
* each slicer to its deserialiser
xwsde sde 0 wire um=20
xwsdo sdo 0 wire um=20
xwsee see 0 wire um=20
xwseo seo 0 wire um=20

* CLOCKS
* The lane's clock nets (benches/lane_clocks.spice) from an ideal edge pair in place of clkbuf's
* limiter and stage 1. ck0 rises through vdd/2 at 0.25 ns in each period at tt, 0.28 ns at ss and
* 0.22 ns at ff, ck180 half a period later.
vstp bp 0 pulse({vdd} 0 15p 150p 150p 350p 1n)
vstn bn 0 pulse(0 {vdd} 15p 150p 150p 350p 1n)
xck bp bn ck0 ck180 vdd 0 cknets

* DESERIALISER DATA PINS
xpde sde vdd 0 dpin
xpee see vdd 0 dpin
xpdo sdo vdd 0 dpin
xpeo seo vdd 0 dpin

.save v(vdd) v(vsp) v(vsn) v(ck0) v(ck180) v(m1p) v(m1n)

.control
set num_threads=1
let ok = 1
let tk = 0
let a = 0
let b = 0
let k = 0
let n = 0
let d = 0
let s = 0
let dmax = -1
let dmin = 1
let leak = 0
let vlo = 0
let vhi = 0
let cma = 0
let cmc = 0
let ref = vector(2)
let vth = 0
let t0 = 0
stop when time > 20e-9
tran 5p 104n 0 20p
let vth = 0.05*v(vdd)[0]

* A: cal = 1, no data. Each clock's last 8 instants before 20 ns.
let ph = 0
foreach ck ck0 ck180
  let s = 0
  let n = 0
  let k = 12
  while k lt 20
    let tk = -1
    let t0 = k*1e-9
    meas tran tk when v($ck)=$&vth rise=1 td=$&t0
    let a = -9
    let b = -9
    if tk gt 0
      meas tran a find v(vsp) at=$&tk
      meas tran b find v(vsn) at=$&tk
    end
    if tk lt 0 or a lt -1 or b lt -1
      let ok = 0
    else
      let d = a - b
      let s = s + d
      let cma = cma + (a + b)/2
      let dmax = max(dmax, d)
      let dmin = min(dmin, d)
      let n = n + 1
    end
    let k = k + 1
  end
  if n gt 0
    let ref[ph] = s/n
  end
  let ph = ph + 1
end
let cma = cma/16

* B: PRBS on from 20 ns, cal = 1, read from 24 ns to 84 ns
alter vkdat dc = 1
delete all
stop when time > 84e-9
resume
let ph = 0
foreach ck ck0 ck180
  let k = 24
  while k lt 84
    let tk = -1
    let t0 = k*1e-9
    meas tran tk when v($ck)=$&vth rise=1 td=$&t0
    let a = -9
    let b = -9
    if tk gt 0
      meas tran a find v(vsp) at=$&tk
      meas tran b find v(vsn) at=$&tk
    end
    if tk lt 0 or a lt -1 or b lt -1
      let ok = 0
    else
      let leak = max(leak, abs(a - b - ref[ph]))
    end
    let k = k + 1
  end
  let ph = ph + 1
end
let m1 = -1
let dm1 = abs(v(m1p) - v(m1n))
meas tran m1 max dm1 from=24n to=84n

* C: cal = 0, no data, from 84 ns; the last 8 instants of each clock before 104 ns
alter vkdat dc = 0
alter vcal dc = 0
delete all
stop when time > 104e-9
resume
foreach ck ck0 ck180
  let k = 96
  while k lt 104
    let tk = -1
    let t0 = k*1e-9
    meas tran tk when v($ck)=$&vth rise=1 td=$&t0
    let a = -9
    let b = -9
    if tk gt 0
      meas tran a find v(vsp) at=$&tk
      meas tran b find v(vsn) at=$&tk
    end
    if tk lt 0 or a lt -1 or b lt -1
      let ok = 0
    else
      let cmc = cmc + (a + b)/2
    end
    let k = k + 1
  end
end
let cmc = cmc/16

if ok gt 0 and m1 gt 0
  let cm_shift_mv = abs(cma - cmc)*1000
  let data_leak_mv = leak*1000
  let idle_spread_mv = (dmax - dmin)*1000
  let ctle1_swing_mv = m1*1000
  let cm_cal_v = cma
  let cm_operation_v = cmc
  echo "cm_shift_mv = $&cm_shift_mv"
  echo "data_leak_mv = $&data_leak_mv"
  echo "idle_spread_mv = $&idle_spread_mv"
  echo "ctle1_swing_mv = $&ctle1_swing_mv"
  echo "cm_cal_v = $&cm_cal_v"
  echo "cm_operation_v = $&cm_operation_v"
else
  echo "slicer_cm: a measurement did not run; no figures printed"
end
rusage cputime
.endc
.end
