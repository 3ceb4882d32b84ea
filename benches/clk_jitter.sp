comet-rx clock jitter bench: I/Q -> pi -> clkbuf -> the lane's clock loads, code 0, noise per stage
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../blocks/pi.spice
.include ../blocks/clkbuf.spice
.include ../blocks/sa_latch.spice
.include ../blocks/levels/wire.spice

* SUPPLIES
vdd vdd 0 {vdd}
ibias vdd ibias 50u

* I/Q GENERATOR
* As in the pi bench. The DC values are the sines at t = 0, the I zero crossing: the operating point
* of the noise runs holds the pi at its rising crossing at code 0.
vip gip 0 dc 1.3 sin(1.3  0.15 1g 0 0 0)
vin gin 0 dc 1.3 sin(1.3 -0.15 1g 0 0 0)
vqp gqp 0 dc 1.15 sin(1.3  0.15 1g 0 0 -90)
vqn gqn 0 dc 1.45 sin(1.3 -0.15 1g 0 0 -90)
rip gip ckip 50
rin gin ckin 50
rqp gqp ckqp 50
rqn gqn ckqn 50

* CODE 0
* static levels: every unit on its I pair, no sign flipped
visgn isgn 0 0
vqsgn qsgn 0 0
vwon won 0 {vdd}

* CLOCK PATH
xpi ckip ckin ckqp ckqn isgn qsgn won won won won won won won won won won won won won won won won
+ ibias pip pin vdd 0 pi
xcb pip pin ck0 ck180 vdd 0 clkbuf
xwpip pip 0 wire um=20
xwpin pin 0 wire um=20
xwck0 ck0 0 wire um=150
xwck180 ck180 0 wire um=150

* SLICER LATCHES
* static levels, through ctle2's 428 ohm and the DACs' ~10 kohm, as in the pi bench
vsp sp 0 1.32
vsn sn 0 1.22
vtr tr 0 {0.65*vdd}
rsp sp vsp 428
rsn sn vsn 428
rtpde tr tpde 10k
rtnde tr tnde 10k
rtpee tr tpee 10k
rtnee tr tnee 10k
rtpdo tr tpdo 10k
rtndo tr tndo 10k
rtpeo tr tpeo 10k
rtneo tr tneo 10k
xsde vsp vsn tpde tnde ck0 sde sdeb vdd 0 sa_latch
xsee vsp vsn tpee tnee ck0 see seeb vdd 0 sa_latch
xsdo vsp vsn tpdo tndo ck180 sdo sdob vdd 0 sa_latch
xseo vsp vsn tpeo tneo ck180 seo seob vdd 0 sa_latch

* DESERIALISER AND DIVIDER CLOCK PINS
* their input inverters, as in the pi bench
.subckt ckpin a y vdd vss wn=1.26 wp=2.52
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends ckpin
xde ck0 deb vdd 0 ckpin
xee ck0 eeb vdd 0 ckpin
xdo ck180 dob vdd 0 ckpin
xeo ck180 eob vdd 0 ckpin
xdv0 ck0 dv0b vdd 0 ckpin
xdv1 ck180 dv1b vdd 0 ckpin wn=0.84 wp=1.68
cde deb 0 20f
cee eeb 0 20f
cdo dob 0 20f
ceo eob 0 20f
cdv0 dv0b 0 18f
cdv1 dv1b 0 10f

* STAGE HOLDS
* A stage's own noise is read with the nodes that drive it held by a source, through 1 mohm while it
* is read and 1 Tohm otherwise: the stages ahead add no noise, and the source sets the level that puts
* the stage at its crossing (a DC sweep for the inverters, the operating point for the rest).
vha ha 0 1
rhap xcb.gap ha 1e12
rhan xcb.gan ha 1e12
vhb hb 0 1
rhbp xcb.lap hb 1e12
rhbn xcb.lan hb 1e12
vh1 h1 0 1
rh1p xcb.lbp h1 1e12
rh1n xcb.lbn h1 1e12
vh2 h2 0 1
rh2p xcb.bp h2 1e12
rh2n xcb.bn h2 1e12
vh3 h3 0 1
rh3p xcb.cp h3 1e12
rh3n xcb.cn h3 1e12
vh4 h4 0 1
rh4p xcb.dp h4 1e12
rh4n xcb.dn h4 1e12

* NOISE SOURCES
* One seeded source a stage, a current between the two outputs of the stage. In the noise runs each
* is the input the output noise is referred to (1 A/V); the transient sets its gain from that run.
vnpi npi 0 dc 0 ac 1 trrandom(2 40p 0 1 0)
vna na 0 dc 0 ac 1 trrandom(2 40p 0 1 0)
vnb nb 0 dc 0 ac 1 trrandom(2 40p 0 1 0)
vn1 n1 0 dc 0 ac 1 trrandom(2 40p 0 1 0)
vn2 n2 0 dc 0 ac 1 trrandom(2 40p 0 1 0)
vn3 n3 0 dc 0 ac 1 trrandom(2 40p 0 1 0)
vn4 n4 0 dc 0 ac 1 trrandom(2 40p 0 1 0)
gnpi xcb.gap xcb.gan npi 0 1
gna xcb.lap xcb.lan na 0 1
gnb xcb.lbp xcb.lbn nb 0 1
gn1 xcb.bp xcb.bn n1 0 1
gn2 xcb.cp xcb.cn n2 0 1
gn3 xcb.dp xcb.dn n3 0 1
gn4 ck0 ck180 n4 0 1

* No KLU: it breaks .noise (Tool and kit notes, ngspice).
.options bypass=1
.control
set num_threads=1
set rndseed=22
set wr_vecnames
set wr_singlescale
echo "* clock jitter bench: noise per stage" > jitter_noise.txt

* Each stage's source gain: a held Gaussian sequence of sigma g and hold TS has the one-sided density
* 2 g^2 TS sinc^2(f TS); through the transfer the run gives (onoise over inoise) it must carry the
* run's integrated noise. The integral over the 20 points a decade is a sum of f df/f.

* PI, AT ITS OWN CROSSING
op
let lev = v(vdd)/2
set vdd_half = "$&lev"
let lev = v(xcb.gap)
set lev_a = "$&lev"
let lev = v(xcb.lap)
set lev_b = "$&lev"
let lev = v(xcb.lbp)
set lev_1 = "$&lev"
noise v(xcb.gap,xcb.gan) vnpi dec 20 1meg 100g
let tot = onoise_total
set tot = "$&tot"
setplot previous
let zint = mean((onoise_spectrum/inoise_spectrum)^2*(sin(pi*frequency*40p)/(pi*frequency*40p))^2*frequency)*length(frequency)*ln(10)/20
let gain = $tot/sqrt(2*40p*zint)
set g_pi = "$&gain"
echo "pi $tot $g_pi $lev_a" >> jitter_noise.txt

* LIMITER STAGE A, INPUT HELD
alter vha dc = $lev_a
alter rhap = 1m
alter rhan = 1m
noise v(xcb.lap,xcb.lan) vna dec 20 1meg 100g
let tot = onoise_total
set tot = "$&tot"
setplot previous
let zint = mean((onoise_spectrum/inoise_spectrum)^2*(sin(pi*frequency*40p)/(pi*frequency*40p))^2*frequency)*length(frequency)*ln(10)/20
let gain = $tot/sqrt(2*40p*zint)
set g_a = "$&gain"
echo "a $tot $g_a $lev_a" >> jitter_noise.txt
alter rhap = 1e12
alter rhan = 1e12

* LIMITER STAGE B, INPUT HELD
alter vhb dc = $lev_b
alter rhbp = 1m
alter rhbn = 1m
noise v(xcb.lbp,xcb.lbn) vnb dec 20 1meg 100g
let tot = onoise_total
set tot = "$&tot"
setplot previous
let zint = mean((onoise_spectrum/inoise_spectrum)^2*(sin(pi*frequency*40p)/(pi*frequency*40p))^2*frequency)*length(frequency)*ln(10)/20
let gain = $tot/sqrt(2*40p*zint)
set g_b = "$&gain"
echo "b $tot $g_b $lev_b" >> jitter_noise.txt
alter rhbp = 1e12
alter rhbn = 1e12

* STAGE 1, INPUT COUPLING HELD (it biases itself at its trip point)
alter vh1 dc = $lev_1
alter rh1p = 1m
alter rh1n = 1m
noise v(xcb.bp,xcb.bn) vn1 dec 20 1meg 100g
let tot = onoise_total
set tot = "$&tot"
setplot previous
let zint = mean((onoise_spectrum/inoise_spectrum)^2*(sin(pi*frequency*40p)/(pi*frequency*40p))^2*frequency)*length(frequency)*ln(10)/20
let gain = $tot/sqrt(2*40p*zint)
set g_1 = "$&gain"
echo "s1 $tot $g_1 $lev_1" >> jitter_noise.txt
alter rh1p = 1e12
alter rh1n = 1e12

* STAGE 2, INPUT HELD WHERE ITS OUTPUT IS AT VDD/2
alter rh2p = 1m
alter rh2n = 1m
dc vh2 0.2 1.6 10m
meas dc lev when v(xcb.cp)=$vdd_half
set lev_2 = "$&lev"
alter vh2 dc = $lev_2
noise v(xcb.cp,xcb.cn) vn2 dec 20 1meg 100g
let tot = onoise_total
set tot = "$&tot"
setplot previous
let zint = mean((onoise_spectrum/inoise_spectrum)^2*(sin(pi*frequency*40p)/(pi*frequency*40p))^2*frequency)*length(frequency)*ln(10)/20
let gain = $tot/sqrt(2*40p*zint)
set g_2 = "$&gain"
echo "s2 $tot $g_2 $lev_2" >> jitter_noise.txt
alter rh2p = 1e12
alter rh2n = 1e12

* STAGE 3, INPUT HELD WHERE ITS OUTPUT IS AT VDD/2
alter rh3p = 1m
alter rh3n = 1m
dc vh3 0.2 1.6 10m
meas dc lev when v(xcb.dp)=$vdd_half
set lev_3 = "$&lev"
alter vh3 dc = $lev_3
noise v(xcb.dp,xcb.dn) vn3 dec 20 1meg 100g
let tot = onoise_total
set tot = "$&tot"
setplot previous
let zint = mean((onoise_spectrum/inoise_spectrum)^2*(sin(pi*frequency*40p)/(pi*frequency*40p))^2*frequency)*length(frequency)*ln(10)/20
let gain = $tot/sqrt(2*40p*zint)
set g_3 = "$&gain"
echo "s3 $tot $g_3 $lev_3" >> jitter_noise.txt
alter rh3p = 1e12
alter rh3n = 1e12

* DRIVER, INPUT HELD WHERE THE CLOCKS ARE AT VDD/2
alter rh4p = 1m
alter rh4n = 1m
dc vh4 0.2 1.6 10m
meas dc lev when v(ck0)=$vdd_half
set lev_4 = "$&lev"
alter vh4 dc = $lev_4
noise v(ck0,ck180) vn4 dec 20 1meg 100g
let tot = onoise_total
set tot = "$&tot"
setplot previous
let zint = mean((onoise_spectrum/inoise_spectrum)^2*(sin(pi*frequency*40p)/(pi*frequency*40p))^2*frequency)*length(frequency)*ln(10)/20
let gain = $tot/sqrt(2*40p*zint)
set g_4 = "$&gain"
echo "s4 $tot $g_4 $lev_4" >> jitter_noise.txt
alter rh4p = 1e12
alter rh4n = 1e12

* TRANSIENT
* Every source at the gain its stage's noise run gave, seeded; 222 periods, the first 20 left to
* settle. The sources hold each value 40 ps, and each gain takes that hold's spectrum into account:
* every new value is a breakpoint, and at 10 ps a 20 ns run took three times the CPU. With every gain
* at 0 the same run reads 0.03 ps.
alter gnpi gain = $g_pi
alter gna gain = $g_a
alter gnb gain = $g_b
alter gn1 gain = $g_1
alter gn2 gain = $g_2
alter gn3 gain = $g_3
alter gn4 gain = $g_4
save v(gip) v(gin) v(ck0) v(ck180) v(xcb.gap) v(xcb.gan) v(xcb.lap) v(xcb.lan) v(xcb.lbp) v(xcb.lbn) v(xcb.bp) v(xcb.bn) v(xcb.cp) v(xcb.cn) v(xcb.dp) v(xcb.dn)
tran 10p 222n 0 20p
wrdata jitter_wave.txt v(gip) v(gin) v(ck0) v(ck180) v(xcb.gap) v(xcb.gan) v(xcb.lap) v(xcb.lan) v(xcb.lbp) v(xcb.lbn) v(xcb.bp) v(xcb.bn) v(xcb.cp) v(xcb.cn) v(xcb.dp) v(xcb.dn)
.endc
.end
