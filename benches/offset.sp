* comet-rx offset bench: slicer offsets after offset_cal's search in the operating state (T2, V4, R3, F5)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../blocks/ctle1.spice
.include ../blocks/ctle2.spice
.include ../blocks/sa_latch.spice
.include ../blocks/dac_trim6.spice
.include ../blocks/levels/wire.spice
.include ../blocks/levels/slicer_data.spice
.include lane_clocks.spice
.include thr_held.spice
* The lane's data path from ctle1 on: ctle1 -> ctle2 (register-default codes 12/12) into the four
* slicers on one pair of pins (vsp vsn), data even and odd with dac_trim6, error even and odd with
* their threshold held, with rx_afe's and rx_lane's wire loads, clocked at 1 GHz (ck0 and ck180) by
* clkbuf's drivers, with the deserialisers' and divider's pins on the clocks and the slicer outputs.
* offset_cal runs in the deck through d_cosim (benches/offset_cal_cosim.sv, built from the tree under
* test by benches/offset_cosim_build.sh). Its cal steers ctle2, its trims drive the data slicers'
* DACs. The far end keeps sending PRBS7 at ctle1's input through the whole search.
* The rows judge the data slicers only, so the deck runs no zero-code search and bisects no error
* slicer. The error slicers stay on the pins and clocked for their load and kickback, each threshold
* pair on dac_thr7's output impedance at its mid code (benches/thr_held.spice): the DAC's ladder and
* drivers took a fifth of the deck's CPU time. Once the trims are final, the deck holds offset_cal in
* the first step of its zero-code search, where the zero codes are still 64, and releases cal itself.
* An ideal source in series with each of ctle2's outputs adds a DC differential at the slicer pins for
* the bisections (0 V otherwise). A slicer's offset is the pins' differential at which it balances, so
* the CTLE's own offset, judged by the ctle_offset bench, is not counted against the slicer. Each
* bisection runs one slicer, 11 steps of 2 ns over +-150 mV. A step changes the pins half-way between
* two of the slicer's decisions and reads the second decision after the change. The pins' differential
* is averaged over the clock period before that decision, at the last step each way.
*   from 40 ns    untrimmed offset of the data slicers, offset_cal in reset (trims 32, zero codes 64)
*   then          PRBS on, offset_cal started: trim search, then held (cal back to 0)
*   then          data off, residual offset of the data slicers
* Figures are absolute values in mV. A measurement that does not run leaves the figures unprinted.
.param vdat=0.5 vcm_in={vdd*2/3}
vdd vdd 0 dc {vdd}

* BENCH CONTROLS
* data on/off, offset_cal's reset, go and hold: static levels
vkdat kdat 0 dc 0
vkrst krst 0 dc 0
vkgo kgo 0 dc 0
vkhold khold 0 dc 0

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
x2 m1p m1n o2p o2n hi hi 0 0 cal ibb vdd 0 ctle2
* bisection source, half a side
vbp vsp o2p dc 0
vbn vsn o2n dc 0
xwsp vsp 0 wire um=100
xwsn vsn 0 wire um=100

* OFFSET_CAL
* The bridges' delays are 1 ps, because their 1 ns default would shift the clock against the data.
bnck nck 0 v = v(ck0)/v(vdd)
bnda nda 0 v = v(sde)/v(vdd)
bndb ndb 0 v = v(sdo)/v(vdd)
bnea nea 0 v = v(see)/v(vdd)
bneb neb 0 v = v(seo)/v(vdd)
aadc [nck krst kgo khold nda ndb nea neb] [dck drst dgo dhold dda ddb dea deb] tologic
.model tologic adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p
acal [dck drst dgo dhold dda ddb dea deb] [dcal ddone dtrm drail dta5 dta4 dta3 dta2 dta1 dta0 dtb5 dtb4 dtb3
+ dtb2 dtb1 dtb0 dza6 dza5 dza4 dza3 dza2 dza1 dza0 dzb6 dzb5 dzb4 dzb3 dzb2 dzb1 dzb0] offcal
.model offcal d_cosim simulation="ivlng" sim_args=["offset_cal_cosim.vvp"] delay=10p
adac [dcal ddone dtrm drail dta5 dta4 dta3 dta2 dta1 dta0 dtb5 dtb4 dtb3 dtb2 dtb1 dtb0 dza6 dza5 dza4
+ dza3 dza2 dza1 dza0 dzb6 dzb5 dzb4 dzb3 dzb2 dzb1 dzb0] [kcal kdone ktrm krail kta5 kta4 kta3 kta2 kta1
+ kta0 ktb5 ktb4 ktb3 ktb2 ktb1 ktb0 kza6 kza5 kza4 kza3 kza2 kza1 kza0 kzb6 kzb5 kzb4 kzb3 kzb2 kzb1
+ kzb0] fromlogic
.model fromlogic dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=50p t_fall=50p
* the logic's codes and cal as ideal levels
bcal cal 0 v = v(vdd)*v(kcal)
bta5 ta5 0 v = v(vdd)*v(kta5)
bta4 ta4 0 v = v(vdd)*v(kta4)
bta3 ta3 0 v = v(vdd)*v(kta3)
bta2 ta2 0 v = v(vdd)*v(kta2)
bta1 ta1 0 v = v(vdd)*v(kta1)
bta0 ta0 0 v = v(vdd)*v(kta0)
btb5 tb5 0 v = v(vdd)*v(ktb5)
btb4 tb4 0 v = v(vdd)*v(ktb4)
btb3 tb3 0 v = v(vdd)*v(ktb3)
btb2 tb2 0 v = v(vdd)*v(ktb2)
btb1 tb1 0 v = v(vdd)*v(ktb1)
btb0 tb0 0 v = v(vdd)*v(ktb0)

* SLICERS
xsde vsp vsn ck0 ta5 ta4 ta3 ta2 ta1 ta0 sde sdeb vdd 0 slicer_data
xsdo vsp vsn ck180 tb5 tb4 tb3 tb2 tb1 tb0 sdo sdob vdd 0 slicer_data
* error slicers, each threshold held at the mid code as dac_thr7's output impedance
xsee vsp vsn tpe tne ck0 see seeb vdd 0 sa_latch
xhe tpe tne vdd 0 thr_held
xwtpe tpe 0 wire um=15
xwtne tne 0 wire um=15
xseo vsp vsn tpo tno ck180 seo seob vdd 0 sa_latch
xho tpo tno vdd 0 thr_held
xwtpo tpo 0 wire um=15
xwtno tno 0 wire um=15
* each slicer to its deserialiser
xwsde sde 0 wire um=20
xwsdo sdo 0 wire um=20
xwsee see 0 wire um=20
xwseo seo 0 wire um=20

* CLOCKS
* These sections come after the blocks: the kit draws each device's mismatch in netlist order, so
* the blocks keep the draws that they had before these devices were added, and a sample stays the
* same part.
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

.save v(vdd) v(vsp) v(vsn) v(sde) v(sdo) v(kcal) v(ktrm)
.save v(kta5) v(kta4) v(kta3) v(kta2) v(kta1) v(kta0) v(ktb5) v(ktb4) v(ktb3) v(ktb2) v(ktb1) v(ktb0)
.save v(kza6) v(kza5) v(kza4) v(kza3) v(kza2) v(kza1) v(kza0)
.save v(kzb6) v(kzb5) v(kzb4) v(kzb3) v(kzb2) v(kzb1) v(kzb0)

.control
set num_threads=1
* build the logic from the tree under test; sourcing the flag file fails the run if it was not built
shell sh $ROOT/benches/offset_cosim_build.sh $ROOT
source offset_cosim_built.cir
* the sourced file is an empty circuit of its own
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
let codes = vector(4)
let lo = 0
let hi = 0
let m = 0
let half = 0
let n = 0
let k = 0
let vh = 0
let tp = 40e-9
let t1 = 0
let t2 = 0
let tr = 0
let d = 0
let pa = 0
let pb = 0
let plo = 0
let phi = 0
let nlo = 0
let nhi = 0
let shift = 0
let w = 0
let c = 0
let kbit = 0
let ktr = 0
let kcl = 0

* DAC SETTLING
* The codes are 0 in the operating point until offset_cal's reset takes effect at its first clock
* edge (4.8 ns); dac_trim6 settles with a time constant of about 4 ns.
* trtol stays at 1 (the XSPICE setting) for the whole transient. At trtol 7 the slicer's decision
* followed the time grid within several mV of its threshold at ff, in the bisections and in the
* trim search alike. At trtol 2 the untrimmed offsets at ff still moved by up to 1.5 mV, and four of
* eight trims by a code.
set xtrtol=1
option bypass=1
stop when time > 40e-9
tran 5p 700n 0 20p
let vh = 0.5*v(vdd)[0]

foreach phase 1 2
  * offset_cal's codes on the DACs: its reset codes before the untrimmed bisection, its own after
  * the search
  let k = 0
  foreach dac ta tb za zb
    let w = 32
    if k gt 1
      let w = 64
    end
    let c = 0
    foreach bit 6 5 4 3 2 1 0
      if (k lt 2 and $bit lt 6) or k gt 1
        let kbit = -9
        meas tran kbit find v(k$dac$bit) at=$&tp
        let c = c + w*(kbit gt 0.5)
        let w = w/2
      end
    end
    let codes[k] = c
    let k = k + 1
  end
  if $phase eq 1 and (codes[0] ne 32 or codes[1] ne 32 or codes[2] ne 64 or codes[3] ne 64)
    echo "offset: the codes were not offset_cal's reset codes at $&tp s"
    let ok = 0
  end
  if $phase eq 2 and (codes[2] ne 64 or codes[3] ne 64)
    echo "offset: offset_cal's zero codes were not at their mid code at $&tp s"
    let ok = 0
  end

  * BISECTION
  * one slicer at a time, sde then sdo; even slicers decide near 0.25 ns in each period, odd ones
  * near 0.75 ns, so a step starts at 0.75 ns or 0.25 ns
  let k = 0
  foreach s sde sdo
    let shift = 0.75 - (tp*1e9 - floor(tp*1e9 + 1e-6))
    if k eq 1
      let shift = shift - 0.5
    end
    if shift lt 0
      let shift = shift + 1
    end
    let tp = tp + shift*1e-9
    let lo = -0.15
    let hi = 0.15
    let nlo = 0
    let nhi = 0
    let n = 0
    while n lt 11
      let m = (lo + hi)/2
      let half = m/2
      alter vbp dc = $&half
      let half = -m/2
      alter vbn dc = $&half
      let t1 = tp + 0.5e-9
      let t2 = tp + 1.5e-9
      let tr = tp + 1.95e-9
      let tp = tp + 2e-9
      delete all
      stop when time > $&tp
      resume
      let d = -9
      let pa = -9
      let pb = -9
      meas tran d find v($s) at=$&tr
      meas tran pa avg v(vsp) from=$&t1 to=$&t2
      meas tran pb avg v(vsn) from=$&t1 to=$&t2
      if d lt -1 or pa lt -1 or pb lt -1
        let ok = 0
      end
      if d gt vh
        let hi = m
        let phi = pa - pb
        let nhi = nhi + 1
      else
        let lo = m
        let plo = pa - pb
        let nlo = nlo + 1
      end
      let n = n + 1
    end
    alter vbp dc = 0
    alter vbn dc = 0
    if nlo eq 0 or nhi eq 0
      echo "offset: $s did not balance within the bisection's range"
      let ok = 0
    end
    if $phase eq 1
      let untr[k] = abs(plo + phi)/2
    else
      let resid[k] = abs(plo + phi)/2
    end
    let k = k + 1
  end

  if $phase eq 1
    * CALIBRATION
    * Start comes within two ck125 edges of go (16 ns) and the trim search takes 4 steps of 4 + 2
    * words and 2 steps of 4 + 5 words, 8 ns a word (336 ns), so the trims are final by go + 352 ns.
    * The first zero-code step (4 + 2 words) changes no code before go + 400 ns. The deck holds
    * offset_cal at go + 364 ns, then allows 12 ns for ctle2 to leave cal.
    alter vkdat dc = 1
    alter vkrst dc = 1
    alter vkgo dc = 1
    let tp = tp + 364e-9
    delete all
    stop when time > $&tp
    resume
    let ktr = -9
    let kcl = -9
    meas tran ktr find v(ktrm) at=$&tp
    meas tran kcl find v(kcal) at=$&tp
    if ktr lt 0.5 or kcl lt 0.5
      echo "offset: offset_cal was not past its trim search (trimmed $&ktr, cal $&kcl at $&tp s)"
      let ok = 0
    end
    alter vkhold dc = 1
    alter vkdat dc = 0
    let tp = tp + 12e-9
    delete all
    stop when time > $&tp
    resume
  end
end

* the codes held from the end of the search to the last bisection step
let k = 0
let moved = 0
foreach dac ta tb za zb
  let w = 32
  if k gt 1
    let w = 64
  end
  let c = 0
  foreach bit 6 5 4 3 2 1 0
    if (k lt 2 and $bit lt 6) or k gt 1
      let kbit = -9
      meas tran kbit find v(k$dac$bit) at=$&tr
      let c = c + w*(kbit gt 0.5)
      let w = w/2
    end
  end
  let moved = moved + (c ne codes[k])
  let k = k + 1
end
if moved gt 0
  echo "offset: offset_cal's codes moved during the residual bisections"
  let ok = 0
end
let kcl = -9
meas tran kcl find v(kcal) at=$&tr
if kcl gt 0.5
  echo "offset: cal was not released during the residual bisections"
  let ok = 0
end

if ok gt 0
  let ta = codes[0]
  let tb = codes[1]
  let u0 = untr[0]*1000
  let u1 = untr[1]*1000
  let r0 = resid[0]*1000
  let r1 = resid[1]*1000
  echo "trim_a = $&ta"
  echo "trim_b = $&tb"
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
