* comet-rx offset bench: trimmed and untrimmed offset of the data slicers under mismatch, the trims from rtl/offset_cal.sv (R3, F5)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../blocks/sa_latch.spice
.include ../blocks/dac_trim6.spice
.include ../blocks/levels/slicer_data.spice
* Two slicer_data instances (a, b: the even and odd data slicers), each with its own input pins at
* ctle2's output common mode (0.7*vdd: 1.26 / 1.20 / 1.32 V at tt / ss / ff, near ctle2's
* 1.27 / 1.16 / 1.36 V) through ctle2's 428 ohm loads, clocked at 1 GHz. Mismatch and its seed come
* from the run (the sign-off tool sets them).
* The trim codes come from the logic itself: rtl/offset_cal.sv runs in the deck through d_cosim
* (Icarus, simulation = "ivlng") inside benches/offset_cal_cosim.sv, a thin wrapper that makes data16
* words from the two slicers' decisions at an 8 ns ck125 it derives from the slicer clock (slicer a the
* even bits, b the odd ones) and brings out cal and the trims; it holds no search. The module is built
* from the tree under test at the start of each run (benches/offset_cosim_build.sh, into the run's
* folder); a module that cannot be built ends the run with an error. Icarus cannot go back in time,
* so the whole bench is ONE transient, paused (stop/resume) where the control block changes a source:
*   1. 60 to 102 ns, offset_cal in reset (trims 32, its reset value, checked; cal = 0). Its reset takes
*      effect at its first clock edge (4.8 ns; the trims are 0 in the operating point), and dac_trim6
*      then settles with a time constant of about 8 ns (0 to 32 at its pins: -37 mV at 12 ns, +2.0 at
*      30 ns, +4.4 at 60 ns; scratch copy of this deck run by hand, tt; docs/notes/offset-cosim.md),
*      so the bisection starts at 60 ns: the input-referred offset
*      by bisection of a DC input (14 steps from +-200 mV, 3 ns a step, the third decision after the
*      change): untrimmed_mv, one a slicer.
*   2. from 102 ns, +-100 mV differential PRBS7 on the pins (the far end keeps sending, design review
*      R3), reset released and offset_cal started: it sets cal = 1 and searches the trims (6 steps of
*      SETTLE + 4 words), then the error slicers' zero codes on a held err16 (7 steps; cal stays 1, as
*      in the lane). The data stays on until offset_cal says done (done and cal = 0 checked, 958 ns).
*   3. from 963 ns, data off, cal = 0 from offset_cal, its codes held by offset_cal itself (checked at
*      the end): residual_mv by the same bisection, one a slicer; trim_a and trim_b are the codes read
*      back at the DACs' bit pins.
* Figures are absolute values in mV. A measurement that does not run leaves the figures unprinted.
* Words skipped after each code change: SETTLE = 4 (the wrapper's parameter): the register's default 6
* less the deser4 and gearbox latency (about 2 words) that this bench does not have, so the DAC gets
* about the time it gets in the lane: the first counted decision comes 28.5 ns after a code change,
* 3.5 time constants (an MSB step of 67 mV at the pins is then within 2 mV, and within 0.1 mV by the
* step's last word).
.param vdat=0.1
vdd vdd 0 dc {vdd}
vck ck 0 pulse(0 {vdd} 0.25n 30p 30p 470p 1n)
* bench controls, changed by alter at the pauses: data on/off, DC inputs (V), offset_cal's reset and go
vkdat kdat 0 dc 0
vdca dca 0 dc 0
vdcb dcb 0 dc 0
vkrst krst 0 dc 0
vkgo kgo 0 dc 0
* data: PRBS7 (x^7 + x^6 + 1), 500 ps a bit, changing mid-way between decisions, +-1, repeated every
* 127 bits (63.5 ns) from 0.5 ns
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
+ 63.030n 1 63.500n 1 63.530n -1 64.000n -1) r=0.5n
bap sap 0 v = 0.7*v(vdd) + v(kdat)*{vdat}/2*v(pat) + v(dca)/2
ban san 0 v = 0.7*v(vdd) - v(kdat)*{vdat}/2*v(pat) - v(dca)/2
bbp sbp 0 v = 0.7*v(vdd) + v(kdat)*{vdat}/2*v(pat) + v(dcb)/2
bbn sbn 0 v = 0.7*v(vdd) - v(kdat)*{vdat}/2*v(pat) - v(dcb)/2
rap sap inap 428
ran san inan 428
rbp sbp inbp 428
rbn sbn inbn 428
* ---- offset_cal through d_cosim. Into the logic: the slicer clock and the decisions, as fractions of
* vdd at a 0.5 threshold; the bridges' delays are set to 1 ps (their 1 ns default would shift the
* clock against the data), and the sampling edge is 0.5 ns from any change of outa/outb, so the
* bridges' jitter of up to a time step does not matter.
bnck nck 0 v = v(ck)/v(vdd)
bnda nda 0 v = v(outa)/v(vdd)
bndb ndb 0 v = v(outb)/v(vdd)
aadc [nck krst kgo nda ndb] [dck drst dgo dda ddb] tologic
.model tologic adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p
acal [dck drst dgo dda ddb] [dcal ddone drail dta5 dta4 dta3 dta2 dta1 dta0 dtb5 dtb4 dtb3 dtb2 dtb1
+ dtb0] offcal
.model offcal d_cosim simulation="ivlng" sim_args=["offset_cal_cosim.vvp"] delay=10p
* out of the logic: 0/1 levels (50 ps edges), then CMOS levels on vdd for cal and the trim bits
adac [dcal ddone drail dta5 dta4 dta3 dta2 dta1 dta0 dtb5 dtb4 dtb3 dtb2 dtb1 dtb0] [kcal kdone
+ krail ka5 ka4 ka3 ka2 ka1 ka0 kb5 kb4 kb3 kb2 kb1 kb0] fromlogic
.model fromlogic dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=50p t_fall=50p
bcal cal 0 v = v(vdd)*v(kcal)
ba5 ta5 0 v = v(vdd)*v(ka5)
ba4 ta4 0 v = v(vdd)*v(ka4)
ba3 ta3 0 v = v(vdd)*v(ka3)
ba2 ta2 0 v = v(vdd)*v(ka2)
ba1 ta1 0 v = v(vdd)*v(ka1)
ba0 ta0 0 v = v(vdd)*v(ka0)
bb5 tb5 0 v = v(vdd)*v(kb5)
bb4 tb4 0 v = v(vdd)*v(kb4)
bb3 tb3 0 v = v(vdd)*v(kb3)
bb2 tb2 0 v = v(vdd)*v(kb2)
bb1 tb1 0 v = v(vdd)*v(kb1)
bb0 tb0 0 v = v(vdd)*v(kb0)
xa inap inan ck cal ta5 ta4 ta3 ta2 ta1 ta0 outa outab vdd 0 slicer_data
xb inbp inbn ck cal tb5 tb4 tb3 tb2 tb1 tb0 outb outbb vdd 0 slicer_data
* outputs: a deser4 input and wiring
coa outa 0 5f
cob outb 0 5f

.control
set num_threads=1
* XSPICE devices would lower trtol from 7 to 1 for the whole circuit; keep the analog step control of
* a deck without them
set xtrtol=7
* build the logic from the tree under test; sourcing the flag file fails the run if it was not built
shell sh $ROOT/benches/offset_cosim_build.sh $ROOT
source offset_cosim_built.cir
* the sourced file is an empty circuit of its own: drop it, back to the bench
remcirc
if $?offset_cosim_built
  echo "offset: offset_cal_cosim.vvp built from rtl/offset_cal.sv"
else
  echo "ERROR: offset: the offset_cal co-simulation module was not built"
  quit 1
end
let ok = 1
let untr = vector(2)
let resid = vector(2)
let loa = 0
let hia = 0
let lob = 0
let hib = 0
let ma = 0
let mb = 0
let n = 0
let vh = 0
let tp = 60e-9
let tr = 0
let da = 0
let db = 0
let ca = 0
let cb = 0
let w = 0
let kbit = 0
let kdn = 0
let kcl = 0
* ---- the one transient: to the first pause. Maximum step 20 ps, for cost: 182 CPU-s a run at tt
* (signoff sim, run build/cal/d3_tt). At 5 ps the tt sample 4 deck of run build/cal/final took
* 507 CPU-s and read the same codes with residuals 9.97 / 6.48 mV against 11.12 / 7.04: this step
* reads high by up to about 1.2 mV (docs/notes/offset-cosim.md)
stop when time > 60e-9
tran 5p 1005n 0 20p
let vh = 0.5*v(vdd)[0]
foreach phase 1 3
  * offset_cal's codes on the DACs: its reset codes (32, 32) before the untrimmed bisection and at its
  * end, its own codes (read into ca, cb) after the calibration
  let w = 32
  let ca = 0
  let cb = 0
  foreach bit 5 4 3 2 1 0
    let kbit = -9
    meas tran kbit find v(ka$bit) at=$&tp
    let ca = ca + w*(kbit gt 0.5)
    let kbit = -9
    meas tran kbit find v(kb$bit) at=$&tp
    let cb = cb + w*(kbit gt 0.5)
    let w = w/2
  end
  if ca ne 32 or cb ne 32
    echo "offset: the trims were $&ca, $&cb, not offset_cal's reset code 32, at $&tp s"
    let ok = 0
  end
  if $phase eq 3
    * ---- 2. calibration by the RTL: data on, reset released, go
    alter vkdat dc = 1
    alter vkrst dc = 1
    alter vkgo dc = 1
    * start comes two ck125 edges after go (<= 16 ns); 13 steps of (4 + 4) words of 8 ns = 832 ns
    let tp = tp + 856e-9
    delete all
    stop when time > $&tp
    resume
    let kdn = -9
    let kcl = -9
    meas tran kdn find v(kdone) at=$&tp
    meas tran kcl find v(kcal) at=$&tp
    if kdn lt 0.5 or kcl gt 0.5
      echo "offset: offset_cal did not finish (done $&kdn, cal $&kcl at $&tp s)"
      let ok = 0
    end
    * offset_cal's codes, read back at the DACs' bit pins (MSB first)
    let ca = 0
    let cb = 0
    let w = 32
    foreach bit 5 4 3 2 1 0
      let kbit = -9
      meas tran kbit find v(ka$bit) at=$&tp
      let ca = ca + w*(kbit gt 0.5)
      let kbit = -9
      meas tran kbit find v(kb$bit) at=$&tp
      let cb = cb + w*(kbit gt 0.5)
      let w = w/2
    end
    alter vkdat dc = 0
    let tp = tp + 5e-9
    delete all
    stop when time > $&tp
    resume
  end
  * ---- bisection of the DC input, both slicers at once, 3 ns a step; the decision of the third
  * clock after the change (read at 2.7 ns)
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
    let tr = tp + 2.7e-9
    let tp = tp + 3e-9
    delete all
    stop when time > $&tp
    resume
    let da = -9
    let db = -9
    meas tran da find v(outa) at=$&tr
    meas tran db find v(outb) at=$&tr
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
    let n = n + 1
  end
  if $phase eq 1
    let untr[0] = abs(loa + hia)/2
    let untr[1] = abs(lob + hib)/2
  else
    let resid[0] = abs(loa + hia)/2
    let resid[1] = abs(lob + hib)/2
  end
end
* the transient ends at the last pause (1005 ns): nothing is left to run; the codes held from the
* calibration's end to the last bisection step
let w = 32
let qa = 0
let qb = 0
foreach bit 5 4 3 2 1 0
  let kbit = -9
  meas tran kbit find v(ka$bit) at=$&tr
  let qa = qa + w*(kbit gt 0.5)
  let kbit = -9
  meas tran kbit find v(kb$bit) at=$&tr
  let qb = qb + w*(kbit gt 0.5)
  let w = w/2
end
if qa ne ca or qb ne cb
  echo "offset: offset_cal's codes moved during the residual bisection ($&ca, $&cb to $&qa, $&qb)"
  let ok = 0
end
if ok gt 0
  let u0 = untr[0]*1000
  let u1 = untr[1]*1000
  let r0 = resid[0]*1000
  let r1 = resid[1]*1000
  echo "trim_a = $&ca"
  echo "trim_b = $&cb"
  echo "untrimmed_mv = $&u0"
  echo "untrimmed_mv = $&u1"
  echo "residual_mv = $&r0"
  echo "residual_mv = $&r1"
else
  echo "offset: a measurement did not run; no figures printed"
end
rusage cputime
.endc
.end
