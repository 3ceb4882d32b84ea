* comet-rx offset bench: trimmed and untrimmed offset of the data slicers under mismatch (design review R3)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../blocks/sa_latch.spice
.include ../blocks/dac_trim6.spice
.include ../blocks/levels/slicer_data.spice
* Two slicer_data instances (a, b: the even and odd data slicers), each with its own input pins at
* ctle2's output common mode (0.7*vdd: 1.26 / 1.20 / 1.32 V at tt / ss / ff, near ctle2's
* 1.27 / 1.16 / 1.36 V) through ctle2's 428 ohm loads, clocked at 1 GHz. Mismatch and its seed come
* from the run (the sign-off tool sets them); the deck changes only sources (alter), so a run keeps its
* mismatch throughout.
*   1. cal = 0, code 32 (mid): the input-referred offset, by bisection of a DC input (14 steps from
*      +-200 mV, the last of three decisions a step): untrimmed_mv, one a slicer.
*   2. cal = 1 while +-100 mV differential PRBS7 data stays on the pins (the far end keeps sending):
*      6-bit binary search of the trim code, MSB first, majority of 32 decisions a step (outp = 1 in
*      the majority: the code is too high, the bit is cleared).
*   3. cal = 0, the found code, DC input: residual_mv by the same bisection, one a slicer.
* Figures are absolute values in mV. A measurement that does not run leaves the figures unprinted.
.param vdat=0.1
vdd vdd 0 dc {vdd}
vck ck 0 pulse(0 {vdd} 0.25n 30p 30p 470p 1n)
* control sources, changed by alter in the .control block: cal (0/1), data on/off, DC inputs (V),
* code bits (0/1)
vkcal kcal 0 dc 0
vkdat kdat 0 dc 0
vdca dca 0 dc 0
vdcb dcb 0 dc 0
bcal cal 0 v = v(vdd)*v(kcal)
* data: one period of PRBS7 (x^7 + x^6 + 1, seed 0x5a), 500 ps a bit from 0.5 ns (changes mid-way
* between decisions), +-1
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
bap sap 0 v = 0.7*v(vdd) + v(kdat)*{vdat}/2*v(pat) + v(dca)/2
ban san 0 v = 0.7*v(vdd) - v(kdat)*{vdat}/2*v(pat) - v(dca)/2
bbp sbp 0 v = 0.7*v(vdd) + v(kdat)*{vdat}/2*v(pat) + v(dcb)/2
bbn sbn 0 v = 0.7*v(vdd) - v(kdat)*{vdat}/2*v(pat) - v(dcb)/2
rap sap inap 428
ran san inan 428
rbp sbp inbp 428
rbn sbn inbn 428
* trim code bits, MSB first
vka5 ka5 0 dc 0
ba5 ta5 0 v = v(vdd)*v(ka5)
vka4 ka4 0 dc 0
ba4 ta4 0 v = v(vdd)*v(ka4)
vka3 ka3 0 dc 0
ba3 ta3 0 v = v(vdd)*v(ka3)
vka2 ka2 0 dc 0
ba2 ta2 0 v = v(vdd)*v(ka2)
vka1 ka1 0 dc 0
ba1 ta1 0 v = v(vdd)*v(ka1)
vka0 ka0 0 dc 0
ba0 ta0 0 v = v(vdd)*v(ka0)
vkb5 kb5 0 dc 0
bb5 tb5 0 v = v(vdd)*v(kb5)
vkb4 kb4 0 dc 0
bb4 tb4 0 v = v(vdd)*v(kb4)
vkb3 kb3 0 dc 0
bb3 tb3 0 v = v(vdd)*v(kb3)
vkb2 kb2 0 dc 0
bb2 tb2 0 v = v(vdd)*v(kb2)
vkb1 kb1 0 dc 0
bb1 tb1 0 v = v(vdd)*v(kb1)
vkb0 kb0 0 dc 0
bb0 tb0 0 v = v(vdd)*v(kb0)
xa inap inan ck cal ta5 ta4 ta3 ta2 ta1 ta0 outa outab vdd 0 slicer_data
xb inbp inbn ck cal tb5 tb4 tb3 tb2 tb1 tb0 outb outbb vdd 0 slicer_data
* outputs: a deser4 input and wiring
coa outa 0 5f
cob outb 0 5f

.control
set num_threads=1
* every vector that outlives a tran is made here, in the const plot (a vector first made after a tran
* lives in that tran's plot and is gone at the next one)
let ok = 1
let ca = 32
let cb = 32
let untr = vector(2)
let resid = vector(2)
let ra = 0
let rb = 0
let w = 0
let ba = 0
let bb = 0
let loa = 0
let hia = 0
let lob = 0
let hib = 0
let ma = 0
let mb = 0
let n = 0
let offa = 0
let offb = 0
let sw = 0
let qa = 0
let qb = 0
let onesa = 0
let onesb = 0
let k = 0
let tk = 0
let vh = 0
foreach phase 1 3
  * ---- codes into the DACs
  let ra = ca
  let rb = cb
  let w = 32
  foreach bit 5 4 3 2 1 0
    let ba = floor(ra/w)
    let bb = floor(rb/w)
    let ra = ra - ba*w
    let rb = rb - bb*w
    let w = w/2
    alter vka$bit dc = $&ba
    alter vkb$bit dc = $&bb
  end
  alter vkcal dc = 0
  alter vkdat dc = 0
  * ---- bisection of the DC input, both slicers at once
  let loa = -0.2
  let hia = 0.2
  let lob = -0.2
  let hib = 0.2
  let n = 0
  while n lt 14
    let ma = (loa + hia)/2
    let mb = (lob + hib)/2
    alter vdca dc = $&ma
    alter vdcb dc = $&mb
    tran 5p 2.75n
    let vh = 0.5*v(vdd)[0]
    let da = -9
    let db = -9
    meas tran da find v(outa) at=2.7n
    meas tran db find v(outb) at=2.7n
    if da lt -1 or db lt -1
      let ok = 0
    end
    if da gt vh
      let hia = ma
    else
      let loa = ma
    end
    if db gt vh
      let hib = mb
    else
      let lob = mb
    end
    destroy all
    let n = n + 1
  end
  let offa = abs(loa + hia)/2
  let offb = abs(lob + hib)/2
  if $phase eq 1
    let untr[0] = offa
    let untr[1] = offb
    * ---- trim search: cal = 1, data on, DC off
    alter vdca dc = 0
    alter vdcb dc = 0
    alter vkcal dc = 1
    alter vkdat dc = 1
    let ca = 0
    let cb = 0
    let sw = 32
    while sw gt 0.5
      let qa = ca + sw
      let qb = cb + sw
      let ra = qa
      let rb = qb
      let w = 32
      foreach bit 5 4 3 2 1 0
        let ba = floor(ra/w)
        let bb = floor(rb/w)
        let ra = ra - ba*w
        let rb = rb - bb*w
        let w = w/2
        alter vka$bit dc = $&ba
        alter vkb$bit dc = $&bb
      end
      tran 5p 34.8n
      let onesa = 0
      let onesb = 0
      let k = 2
      while k lt 34
        let tk = (k + 0.7)*1e-9
        let da = -9
        let db = -9
        meas tran da find v(outa) at=$&tk
        meas tran db find v(outb) at=$&tk
        if da lt -1 or db lt -1
          let ok = 0
        end
        let onesa = onesa + (da gt vh)
        let onesb = onesb + (db gt vh)
        let k = k + 1
      end
      destroy all
      if onesa lt 16
        let ca = qa
      end
      if onesb lt 16
        let cb = qb
      end
      let sw = sw/2
    end
    echo "offset: trim codes found: slicer a $&ca, slicer b $&cb"
  else
    let resid[0] = offa
    let resid[1] = offb
  end
end
if ok gt 0
  let u0 = untr[0]*1000
  let u1 = untr[1]*1000
  let r0 = resid[0]*1000
  let r1 = resid[1]*1000
  echo "untrimmed_mv = $&u0"
  echo "untrimmed_mv = $&u1"
  echo "residual_mv = $&r0"
  echo "residual_mv = $&r1"
else
  echo "offset: a measurement did not run; no figures printed"
end
.endc
.end
