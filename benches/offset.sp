* comet-rx offset bench: trimmed and untrimmed offset of the data slicers under mismatch, the trims from rtl/offset_cal.sv (R3, F5)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../blocks/sa_latch.spice
.include ../blocks/dac_trim6.spice
.include ../blocks/levels/wire.spice
.include ../blocks/levels/slicer_data.spice
* Two data slicers (a even, b odd) with their trims, pins at 0.7*vdd through ctle2's 428 ohm loads,
* clocked at 1 GHz. offset_cal runs in the deck through d_cosim (benches/offset_cal_cosim.sv, built
* from the tree under test by benches/offset_cosim_build.sh), so the whole bench is one transient,
* paused where a source changes:
*   60 to 102 ns    untrimmed offset by bisection, offset_cal in reset (trims 32)
*   from 102 ns     PRBS on the pins, offset_cal started: the trim search, then its first zero step
*   from 624 ns     data off, the slicers' cal released by the bench, residual offset by bisection
* Figures are absolute values in mV. A measurement that does not run leaves the figures unprinted.
.param vdat=0.1
vdd vdd 0 dc {vdd}
vck ck 0 pulse(0 {vdd} 0.25n 30p 30p 470p 1n)

* BENCH CONTROLS
* data on/off, DC inputs (V), offset_cal's reset and go, cal held (1) or released (0) by the bench
vkdat kdat 0 dc 0
vdca dca 0 dc 0
vdcb dcb 0 dc 0
vkrst krst 0 dc 0
vkgo kgo 0 dc 0
vkhold khold 0 dc 1

* PINS
* PRBS7 (x^7 + x^6 + 1), 500 ps a bit, changing mid-way between decisions, repeated every 63.5 ns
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

* OFFSET_CAL
* The bridges' delays are 1 ps, because their 1 ns default would shift the clock against the data.
bnck nck 0 v = v(ck)/v(vdd)
bnda nda 0 v = v(outa)/v(vdd)
bndb ndb 0 v = v(outb)/v(vdd)
aadc [nck krst kgo nda ndb] [dck drst dgo dda ddb] tologic
.model tologic adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p
acal [dck drst dgo dda ddb] [dcal ddone drail dzs dta5 dta4 dta3 dta2 dta1 dta0 dtb5 dtb4 dtb3
+ dtb2 dtb1 dtb0] offcal
.model offcal d_cosim simulation="ivlng" sim_args=["offset_cal_cosim.vvp"] delay=10p
adac [dcal ddone drail dzs dta5 dta4 dta3 dta2 dta1 dta0 dtb5 dtb4 dtb3 dtb2 dtb1 dtb0] [kcal kdone
+ krail kzs ka5 ka4 ka3 ka2 ka1 ka0 kb5 kb4 kb3 kb2 kb1 kb0] fromlogic
.model fromlogic dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=50p t_fall=50p
bcal cal 0 v = v(vdd)*v(kcal)*v(khold)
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

* SLICERS
xa inap inan ck cal ta5 ta4 ta3 ta2 ta1 ta0 outa outab vdd 0 slicer_data
xb inbp inbn ck cal tb5 tb4 tb3 tb2 tb1 tb0 outb outbb vdd 0 slicer_data
* a deser4 input and wiring
coa outa 0 5f
cob outb 0 5f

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
* no vector takes a node's name: a vector kzs would hide v(kzs) from meas
let kzf = 0
let kcl = 0

* DAC SETTLING
* The trims are 0 in the operating point until offset_cal's reset takes effect at its first clock
* edge (4.8 ns), and dac_trim6 settles with a time constant of about 8 ns.
* trtol stays at 1 (the XSPICE setting) for the whole transient. At trtol 7 the slicer's decision
* followed the time grid within several mV of its threshold at ff, in the bisections and in the
* trim search alike.
set xtrtol=1
stop when time > 60e-9
tran 5p 671n 0 20p
let vh = 0.5*v(vdd)[0]

foreach phase 1 2
  * offset_cal's codes on the DACs: its reset code before the untrimmed bisection, its own after the
  * trim search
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
  if $phase eq 1 and (ca ne 32 or cb ne 32)
    echo "offset: the trims were $&ca, $&cb, not offset_cal's reset code 32, at $&tp s"
    let ok = 0
  end

  * BISECTION
  * both slicers at once, 3 ns a step, the decision of the third clock after the change (read at
  * 2.7 ns)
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

    * CALIBRATION
    * The trims are final once the zero codes leave 64 (offset_cal searches them after the trims).
    * Start comes within two ck125 edges of go (16 ns), the trim search and the first zero step take
    * 7 steps of 4 + 5 cycles of 8 ns (504 ns), and the wait after the last trim change (72 ns, nine
    * time constants of the DAC) is that first zero step.
    alter vdca dc = 0
    alter vdcb dc = 0
    alter vkdat dc = 1
    alter vkrst dc = 1
    alter vkgo dc = 1
    let tp = tp + 522e-9
    delete all
    stop when time > $&tp
    resume
    let kzf = -9
    let kcl = -9
    meas tran kzf find v(kzs) at=$&tp
    meas tran kcl find v(kcal) at=$&tp
    if kzf lt 0.5 or kcl lt 0.5
      echo "offset: offset_cal had not finished its trim search (zero search $&kzf, cal $&kcl at $&tp s)"
      let ok = 0
    end
    alter vkdat dc = 0
    alter vkhold dc = 0
    let tp = tp + 5e-9
    delete all
    stop when time > $&tp
    resume
  else
    let resid[0] = abs(loa + hia)/2
    let resid[1] = abs(lob + hib)/2
  end
end

* the codes held from the end of the trim search to the last bisection step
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
let kcl = -9
meas tran kcl find v(kcal) at=$&tr
if kcl lt 0.5
  echo "offset: offset_cal left calibration during the residual bisection"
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
