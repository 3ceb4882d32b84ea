* comet-rx ctle bench: ctle1 -> ctle2 into the four slicers, AC at code 15 and at code 0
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
* Two copies of the data path side by side, each on its own supply: code 15 (b3..b0 = 1111, most
* boost) and code 0 (least). Each ctle1 sees its pads as in the lane: 50 ohm legs (rx_term) to the
* pad common mode (2/3 of vdd), +-0.5 V AC differential behind them. The gain is taken from the
* differential at ctle1's pins to the one at the slicer inputs.
* ctle2 drives the lane's 100 um wire and its four slicers (slicer_data and slicer_err, DACs at mid
* code). The AC analysis freezes the clocks as the lane is at any instant: ck0 high, its two slicers
* deciding, ck180 low, its two in reset. ctle2's cal is held at 0 (operation).
* Each 50 uA bias reference is pushed from the chain's own supply into its ibias pin, so idd_ma
* counts both stages and both references; slicers, DACs and clocks have a supply of their own.
.param vcm_in={vdd*2/3}

* ---- code 15
vdd15 vdd15 0 dc {vdd}
vl15 vl15 0 dc {vdd}
* static codes
vhi15 hi15 0 dc {vdd}
vlo15 lo15 0 dc 0
ia15 vdd15 iba15 dc 50u
ib15 vdd15 ibb15 dc 50u
vip15 sp15 0 dc {vcm_in} ac 0.5
vin15 sn15 0 dc {vcm_in} ac 0.5 180
rip15 sp15 ip15 50
rin15 sn15 in15 50
X1c15 ip15 in15 m1p15 m1n15 hi15 hi15 hi15 hi15 iba15 vdd15 0 ctle1
X2c15 m1p15 m1n15 op15 on15 hi15 hi15 hi15 hi15 lo15 ibb15 vdd15 0 ctle2
xwm1p15 m1p15 0 wire um=30
xwm1n15 m1n15 0 wire um=30
xwop15 op15 0 wire um=100
xwon15 on15 0 wire um=100
* static clock levels into the drive copy: ck0 high, ck180 low
vbp15 bp15 0 dc 0
vbn15 bn15 0 dc {vdd}
xck15 bp15 bn15 ck0_15 ck180_15 vl15 0 cknets
xsde15 op15 on15 ck0_15 hi15 lo15 lo15 lo15 lo15 lo15 sde15 sdeb15 vl15 0 slicer_data
xsdo15 op15 on15 ck180_15 hi15 lo15 lo15 lo15 lo15 lo15 sdo15 sdob15 vl15 0 slicer_data
xsee15 op15 on15 ck0_15 hi15 lo15 lo15 lo15 lo15 lo15 lo15 see15 seeb15 vl15 0 slicer_err
xseo15 op15 on15 ck180_15 hi15 lo15 lo15 lo15 lo15 lo15 lo15 seo15 seob15 vl15 0 slicer_err
* The op would leave the deciding latches at their balance point: start them from a decision.
.nodeset v(xsde15.xs.rn)=0 v(xsde15.xs.rp)={vdd} v(xsee15.xs.rn)=0 v(xsee15.xs.rp)={vdd}

* ---- code 0
vdd0 vdd0 0 dc {vdd}
vl0 vl0 0 dc {vdd}
* static codes
vhi0 hi0 0 dc {vdd}
vlo0 lo0 0 dc 0
ia0 vdd0 iba0 dc 50u
ib0 vdd0 ibb0 dc 50u
vip0 sp0 0 dc {vcm_in} ac 0.5
vin0 sn0 0 dc {vcm_in} ac 0.5 180
rip0 sp0 ip0 50
rin0 sn0 in0 50
X1c0 ip0 in0 m1p0 m1n0 lo0 lo0 lo0 lo0 iba0 vdd0 0 ctle1
X2c0 m1p0 m1n0 op0 on0 lo0 lo0 lo0 lo0 lo0 ibb0 vdd0 0 ctle2
xwm1p0 m1p0 0 wire um=30
xwm1n0 m1n0 0 wire um=30
xwop0 op0 0 wire um=100
xwon0 on0 0 wire um=100
* static clock levels into the drive copy: ck0 high, ck180 low
vbp0 bp0 0 dc 0
vbn0 bn0 0 dc {vdd}
xck0 bp0 bn0 ck0_0 ck180_0 vl0 0 cknets
xsde0 op0 on0 ck0_0 hi0 lo0 lo0 lo0 lo0 lo0 sde0 sdeb0 vl0 0 slicer_data
xsdo0 op0 on0 ck180_0 hi0 lo0 lo0 lo0 lo0 lo0 sdo0 sdob0 vl0 0 slicer_data
xsee0 op0 on0 ck0_0 hi0 lo0 lo0 lo0 lo0 lo0 lo0 see0 seeb0 vl0 0 slicer_err
xseo0 op0 on0 ck180_0 hi0 lo0 lo0 lo0 lo0 lo0 lo0 seo0 seob0 vl0 0 slicer_err
.nodeset v(xsde0.xs.rn)=0 v(xsde0.xs.rp)={vdd} v(xsee0.xs.rn)=0 v(xsee0.xs.rp)={vdd}

.control
set num_threads=1
op
let idd_ma = -i(vdd15)*1e3
let idd0_ma = -i(vdd0)*1e3
let ocm1_v = (v(m1p15)+v(m1n15))/2
let ocm2_v = (v(op15)+v(on15))/2
let ocm1_code0_v = (v(m1p0)+v(m1n0))/2
let ocm2_code0_v = (v(op0)+v(on0))/2
echo "idd_ma = $&idd_ma"
echo "idd0_ma = $&idd0_ma"
echo "ocm1_v = $&ocm1_v"
echo "ocm2_v = $&ocm2_v"
echo "ocm1_code0_v = $&ocm1_code0_v"
echo "ocm2_code0_v = $&ocm2_code0_v"

ac dec 100 1e6 20e9
let g15 = db((v(op15)-v(on15))/(v(ip15)-v(in15)))
let g0 = db((v(op0)-v(on0))/(v(ip0)-v(in0)))
let g1st = db((v(m1p15)-v(m1n15))/(v(ip15)-v(in15)))
let dg15 = deriv(g15)
let dg0 = deriv(g0)
meas ac dcg15 find g15 at=1e6
meas ac g1g15 find g15 at=1e9
meas ac pk15 max g15
meas ac fpk15 when dg15=0 fall=last
meas ac dcg0 find g0 at=1e6
meas ac g1g0 find g0 at=1e9
meas ac pk0 max g0
meas ac fpk0 when dg0=0 fall=last
meas ac dcg1st find g1st at=1e6
meas ac g1g1st find g1st at=1e9
* upper -3 dB point from the peak (the second pole seen at the output), code 15
let lvl15 = pk15 - 3
meas ac f3hi15 when g15=$&lvl15 fall=last

let boost_db = g1g15 - dcg15
let dc_gain_db = dcg15
let gain_1g_db = g1g15
let peak_db = pk15
let f_peak_ghz = fpk15/1e9
let f_3db_ghz = f3hi15/1e9
let boost_ctle1_db = g1g1st - dcg1st
let boost0_db = g1g0 - dcg0
let dc_gain0_db = dcg0
let gain0_1g_db = g1g0
let peak0_db = pk0
let f_peak0_ghz = fpk0/1e9
echo "boost_db = $&boost_db"
echo "dc_gain_db = $&dc_gain_db"
echo "gain_1g_db = $&gain_1g_db"
echo "peak_db = $&peak_db"
echo "f_peak_ghz = $&f_peak_ghz"
echo "f_3db_ghz = $&f_3db_ghz"
echo "boost_ctle1_db = $&boost_ctle1_db"
echo "boost0_db = $&boost0_db"
echo "dc_gain0_db = $&dc_gain0_db"
echo "gain0_1g_db = $&gain0_1g_db"
echo "peak0_db = $&peak0_db"
echo "f_peak0_ghz = $&f_peak0_ghz"
.endc
.end
