* comet-rx pad bench: on-die capacitance at each pad and differential return loss of the front end
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../blocks/esd_clamp.spice
.include ../blocks/rail_clamp.spice
.include ../blocks/rx_term.spice
.include ../blocks/ctle1.spice
.include ../blocks/ctle2.spice
.include ../blocks/levels/frontend.spice
.include ../blocks/sa_latch.spice
.include ../blocks/dac_trim6.spice
.include ../blocks/dac_thr7.spice
.include ../blocks/levels/wire.spice
.include ../blocks/levels/slicer_data.spice
.include ../blocks/levels/slicer_err.spice
.include lane_clocks.spice
* The lane's input: frontend (clamps, rail clamp, termination, wire loads) -> ctle1 -> ctle2 into
* the lane's 100 um wire and its four slicers (slicer_data and slicer_err, DACs at mid code), CTLE
* code 8 (b3..b0 = 1000, the middle of the range). The AC analysis freezes the clocks as the lane is
* at any instant: ck0 high, its two slicers deciding, ck180 low, its two in reset. The pads are
* driven differentially, +-0.5 V AC behind the channel's 50 ohm a side and 1 uF (a short at 10 MHz
* and above; the pads keep the common mode that rx_term sets). With the drive balanced, rx_term's
* centre tap is an AC ground, so Y = i/v at a pad is 1/R_leg + j*w*C and C = Im(Y)/(2 pi f) is the
* pad's on-die capacitance. Every admittance below is the current into a pin over the voltage at
* that pin, so the 50 ohm ahead of it does not enter the figure.
* Bond pads (100 fF a pad) are left out of cpad_ff and put in for the return loss only.
*
* Contributors (design review R6), each measured the same way at 1 GHz on a copy of its own at the
* same bias: esd_clamp alone (c_esd_ff), split into ggNMOS and PMOS drain from the devices'
* operating-point capacitances (junction capbd plus gate overlap cgdo; schematic only);
* rx_term alone (c_term_ff: the legs' poly body); ctle1 with ctle2 behind it (c_ctle1_ff: its input
* with its Miller gain); wiring (c_wire_ff) is the whole frontend less esd_clamp and rx_term.
.param vcm_in={vdd*2/3}

* ===== the lane input, at the pads (no bond pads): cpad_ff
vdd vdd 0 dc {vdd}
* static codes
vhi hi 0 dc {vdd}
vlo lo 0 dc 0
ia vdd iba dc 50u
ib vdd ibb dc 50u
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180
rsp sp sp1 50
rsn sn sn1 50
ccp sp1 padp 1u
ccn sn1 padn 1u
Xfe padp padn vdd 0 frontend
X1 padp padn m1p m1n hi lo lo lo iba vdd 0 ctle1
X2 m1p m1n o2p o2n hi lo lo lo lo ibb vdd 0 ctle2
xwm1p m1p 0 wire um=30
xwm1n m1n 0 wire um=30
xwo2p o2p 0 wire um=100
xwo2n o2n 0 wire um=100
* static clock levels into the drive copy: ck0 high, ck180 low
vckp bp 0 dc 0
vckn bn 0 dc {vdd}
xck bp bn ck0 ck180 vdd 0 cknets
xsde o2p o2n ck0 hi lo lo lo lo lo sde sdeb vdd 0 slicer_data
xsdo o2p o2n ck180 hi lo lo lo lo lo sdo sdob vdd 0 slicer_data
xsee o2p o2n ck0 hi lo lo lo lo lo lo see seeb vdd 0 slicer_err
xseo o2p o2n ck180 hi lo lo lo lo lo lo seo seob vdd 0 slicer_err
* The op would leave the deciding latches at their balance point: start them from a decision.
.nodeset v(xsde.xs.rn)=0 v(xsde.xs.rp)={vdd} v(xsee.xs.rn)=0 v(xsee.xs.rp)={vdd}

* ===== the same with the 100 fF bond pads: return loss
vdb vdb 0 dc {vdd}
iab vdb ibab dc 50u
ibb vdb ibbb dc 50u
vbp bsp 0 dc 0 ac 0.5
vbn bsn 0 dc 0 ac 0.5 180
rbsp bsp bsp1 50
rbsn bsn bsn1 50
cbcp bsp1 bpadp 1u
cbcn bsn1 bpadn 1u
cbondp bpadp 0 100f
cbondn bpadn 0 100f
Xfeb bpadp bpadn vdb 0 frontend
X1b bpadp bpadn bm1p bm1n vdb 0 0 0 ibab vdb 0 ctle1
X2b bm1p bm1n bo2p bo2n vdb 0 0 0 0 ibbb vdb 0 ctle2
xwbm1p bm1p 0 wire um=30
xwbm1n bm1n 0 wire um=30
xwbo2p bo2p 0 wire um=100
xwbo2n bo2n 0 wire um=100
* static codes
vbhi bhi 0 dc {vdd}
* static clock levels into the drive copy: ck0 high, ck180 low
vckpb bpb 0 dc 0
vcknb bnb 0 dc {vdd}
xckb bpb bnb ck0b ck180b vdb 0 cknets
xsdeb bo2p bo2n ck0b bhi 0 0 0 0 0 sdeb sdebb vdb 0 slicer_data
xsdob bo2p bo2n ck180b bhi 0 0 0 0 0 sdob sdobb vdb 0 slicer_data
xseeb bo2p bo2n ck0b bhi 0 0 0 0 0 0 seeb seebb vdb 0 slicer_err
xseob bo2p bo2n ck180b bhi 0 0 0 0 0 0 seob seobb vdb 0 slicer_err
.nodeset v(xsdeb.xs.rn)=0 v(xsdeb.xs.rp)={vdd} v(xseeb.xs.rn)=0 v(xseeb.xs.rp)={vdd}

* ===== contributors, each on a copy at the pad common mode
* esd_clamp alone
vde vde 0 dc {vdd}
vep es 0 dc {vcm_in} ac 1
res es ep 50
Xesd ep vde 0 esd_clamp
* rx_term alone, driven differentially
vdt vdt 0 dc {vdd}
vtp tsp 0 dc 0 ac 0.5
vtn tsn 0 dc 0 ac 0.5 180
rtsp tsp tsp1 50
rtsn tsn tsn1 50
ctp tsp1 tp 1u
ctn tsn1 tn 1u
Xterm tp tn vdt 0 rx_term
* frontend alone, driven differentially (for the wiring)
vdf vdf 0 dc {vdd}
vfp fsp 0 dc 0 ac 0.5
vfn fsn 0 dc 0 ac 0.5 180
rfsp fsp fsp1 50
rfsn fsn fsn1 50
cfp fsp1 fp 1u
cfn fsn1 fn 1u
Xfeo fp fn vdf 0 frontend
* ctle1 input, with ctle2 and its slicers behind it, at code 8, from the pad common mode behind
* the termination's 50 ohm legs
vdc vdc 0 dc {vdd}
iac vdc ibac dc 50u
ibc vdc ibbc dc 50u
vcp csp 0 dc {vcm_in} ac 0.5
vcn csn 0 dc {vcm_in} ac 0.5 180
rcp csp cip 50
rcn csn cin 50
X1c cip cin cm1p cm1n vdc 0 0 0 ibac vdc 0 ctle1
X2c cm1p cm1n co2p co2n vdc 0 0 0 0 ibbc vdc 0 ctle2
xwcm1p cm1p 0 wire um=30
xwcm1n cm1n 0 wire um=30
xwco2p co2p 0 wire um=100
xwco2n co2n 0 wire um=100
* static codes
vchi chi 0 dc {vdd}
* static clock levels into the drive copy: ck0 high, ck180 low
vckpc bpc 0 dc 0
vcknc bnc 0 dc {vdd}
xckc bpc bnc ck0c ck180c vdc 0 cknets
xsdec co2p co2n ck0c chi 0 0 0 0 0 sdec sdebc vdc 0 slicer_data
xsdoc co2p co2n ck180c chi 0 0 0 0 0 sdoc sdobc vdc 0 slicer_data
xseec co2p co2n ck0c chi 0 0 0 0 0 0 seec seebc vdc 0 slicer_err
xseoc co2p co2n ck180c chi 0 0 0 0 0 0 seoc seobc vdc 0 slicer_err
.nodeset v(xsdec.xs.rn)=0 v(xsdec.xs.rp)={vdd} v(xseec.xs.rn)=0 v(xseec.xs.rp)={vdd}

.control
set num_threads=1
op
* ggNMOS and PMOS drain capacitance from the operating point (schematic devices of esd_clamp)
let c_ggnmos_ff = (@m.xesd.xn.msky130_fd_pr__nfet_01v8[capbd] + @m.xesd.xn.msky130_fd_pr__nfet_01v8[cgdo])*1e15
let c_pmos_ff = (@m.xesd.xp.msky130_fd_pr__pfet_01v8_hvt[capbd] + @m.xesd.xp.msky130_fd_pr__pfet_01v8_hvt[cgdo])*1e15
echo "c_ggnmos_ff = $&c_ggnmos_ff"
echo "c_pmos_ff = $&c_pmos_ff"

ac lin 1 1e9 1e9
let w = 2*pi*1e9
* current into each pad: through the 1 uF from its source (i(v) flows into the source's + node)
let cp = imag(-i(vsp)/v(padp))/w*1e15
let cn = imag(-i(vsn)/v(padn))/w*1e15
echo "cpad_ff = $&cp"
echo "cpad_ff = $&cn"
let cpadp_ff = cp
let cpadn_ff = cn
echo "cpadp_ff = $&cpadp_ff"
echo "cpadn_ff = $&cpadn_ff"
let c_esd_ff = imag(-i(vep)/v(ep))/w*1e15
let c_term_ff = imag(-i(vtp)/v(tp))/w*1e15
let c_ctle1_ff = imag(-i(vcp)/v(cip))/w*1e15
let c_fe_ff = imag(-i(vfp)/v(fp))/w*1e15
let c_wire_ff = c_fe_ff - c_esd_ff - c_term_ff
echo "c_esd_ff = $&c_esd_ff"
echo "c_term_ff = $&c_term_ff"
echo "c_ctle1_ff = $&c_ctle1_ff"
echo "c_wire_ff = $&c_wire_ff"
let r_leg_ohm = 1/real(-i(vtp)/v(tp))
echo "r_leg_ohm = $&r_leg_ohm"

* differential return loss against 100 ohm, bond pads in, 10 MHz to 1 GHz
ac dec 50 1e7 1e9
let zd = (v(bpadp) - v(bpadn))/(-i(vbp))
let gam = (zd - 100)/(zd + 100)
let rl = -db(gam)
let rl_min_db = vecmin(rl)
let rdiff_10m_ohm = real(zd[0])
echo "rl_min_db = $&rl_min_db"
echo "rdiff_10m_ohm = $&rdiff_10m_ohm"
.endc
.end
