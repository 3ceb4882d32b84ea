comet-rx pi bench: I/Q -> pi -> clkbuf -> the lane's clock loads, all 64 codes in one run
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../blocks/pi.spice
.include ../blocks/clkbuf.spice
.include ../blocks/sa_latch.spice
.include ../blocks/levels/wire.spice

* SUPPLIES
* The pi, the clock buffer and the loads each have their own source so that each current is read.
vddp vddp 0 {vdd}
vddb vddb 0 {vdd}
vddl vddl 0 {vdd}
ibias vddp ibias 50u

* I/Q GENERATOR
* 1 GHz sines, 0.6 Vppd around 1.3 V, Q lagging I by 90 degrees, 50 ohm a line as in the lane. The
* phase is taken at the generator (gip, gin), which is the lane's time origin.
vip gip 0 sin(1.3  0.15 1g 0 0 0)
vin gin 0 sin(1.3 -0.15 1g 0 0 0)
vqp gqp 0 sin(1.3  0.15 1g 0 0 -90)
vqn gqn 0 sin(1.3 -0.15 1g 0 0 -90)
rip gip ckip 50
rin gin ckin 50
rqp gqp ckqp 50
rqn gqn ckqn 50

* CODE DECODE
* pi_decode: c = 16 q + k, isgn = q in {1, 2}, qsgn = q in {2, 3}; nI = 16 - k in even quadrants and
* k in odd ones, wj = 1 for j < nI. Code 0 is held for a 12 ns lead-in, then every code for 4 ns.
* control levels: ideal sources, as the logic's register outputs held for each code
bc  c  0 V = max(floor((time - 12e-9)/4e-9), 0) - 64*floor(max(floor((time - 12e-9)/4e-9), 0)/64)
bq  q  0 V = floor(v(c)/16 + 1e-6)
bk  k  0 V = v(c) - 16*v(q)
bni ni 0 V = (v(q) < 0.5 || (v(q) > 1.5 && v(q) < 2.5)) ? 16 - v(k) : v(k)
bis isgn 0 V = (v(q) > 0.5 && v(q) < 2.5) ? {vdd} : 0
bqs qsgn 0 V = (v(q) > 1.5) ? {vdd} : 0
bw15 w15 0 V = (v(ni) > 15.5) ? {vdd} : 0
bw14 w14 0 V = (v(ni) > 14.5) ? {vdd} : 0
bw13 w13 0 V = (v(ni) > 13.5) ? {vdd} : 0
bw12 w12 0 V = (v(ni) > 12.5) ? {vdd} : 0
bw11 w11 0 V = (v(ni) > 11.5) ? {vdd} : 0
bw10 w10 0 V = (v(ni) > 10.5) ? {vdd} : 0
bw9  w9 0 V = (v(ni) > 9.5) ? {vdd} : 0
bw8  w8 0 V = (v(ni) > 8.5) ? {vdd} : 0
bw7  w7 0 V = (v(ni) > 7.5) ? {vdd} : 0
bw6  w6 0 V = (v(ni) > 6.5) ? {vdd} : 0
bw5  w5 0 V = (v(ni) > 5.5) ? {vdd} : 0
bw4  w4 0 V = (v(ni) > 4.5) ? {vdd} : 0
bw3  w3 0 V = (v(ni) > 3.5) ? {vdd} : 0
bw2  w2 0 V = (v(ni) > 2.5) ? {vdd} : 0
bw1  w1 0 V = (v(ni) > 1.5) ? {vdd} : 0
bw0  w0 0 V = (v(ni) > 0.5) ? {vdd} : 0

* CLOCK PATH
xpi ckip ckin ckqp ckqn isgn qsgn w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0
+ ibias pip pin vddp 0 pi
xcb pip pin ck0 ck180 vddb 0 clkbuf

* WIRES (lengths in um, as in rx_lane)
xwpip pip 0 wire um=20
xwpin pin 0 wire um=20
xwck0 ck0 0 wire um=150
xwck180 ck180 0 wire um=150

* SLICER LATCHES
* Data and error slicer of each phase. Their inputs come through ctle2's 428 ohm loads from levels
* 100 mV apart around ctle2's output common mode at tt (1.27 V) at every corner, so every decision is
* quick; trp/trn through the DACs' output resistance (ladder R against Rup || Rdn, about 10 kohm) from
* their common mode.
* static levels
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
xsde vsp vsn tpde tnde ck0 sde sdeb vddl 0 sa_latch
xsee vsp vsn tpee tnee ck0 see seeb vddl 0 sa_latch
xsdo vsp vsn tpdo tndo ck180 sdo sdob vddl 0 sa_latch
xseo vsp vsn tpeo tneo ck180 seo seob vddl 0 sa_latch

* DESERIALISER AND DIVIDER CLOCK PINS
* Each clock pin drives one inverter of the block's own size. What lies behind that inverter reaches
* the pin only through its gate-drain capacitance, so it is a capacitor here (about 1.8 fF a um of
* gate plus drains). Against the whole blocks this moved the clock by a constant 0.9 ps at ss
* (docs/notes/model-clock-deck-lean-load.md), for a third of the deck's devices.
.subckt ckpin a y vdd vss wn=1.26 wp=2.52
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends ckpin
xde ck0 deb vddl 0 ckpin
xee ck0 eeb vddl 0 ckpin
xdo ck180 dob vddl 0 ckpin
xeo ck180 eob vddl 0 ckpin
xdv0 ck0 dv0b vddl 0 ckpin
xdv1 ck180 dv1b vddl 0 ckpin wn=0.84 wp=1.68
cde deb 0 20f
cee eeb 0 20f
cdo dob 0 20f
ceo eob 0 20f
cdv0 dv0b 0 18f
cdv1 dv1b 0 10f

* Device bypass: about a sixth less CPU, and no step at ss moves by more than 0.26 ps (nominal and
* five seeds, docs/notes/pi-bench-cost.md).
.options klu bypass=1
.control
set num_threads=1
* Largest step 15 ps: against 10 ps no step moves by more than 0.13 ps, for 13 % less CPU
* (docs/notes/pi-bench-lane-loads.md).
save v(vddp) v(gip) v(gin) v(pip) v(pin) v(ck0) v(ck180) v(c) i(vddp) i(vddb) i(vddl)
tran 4p 268n 0 15p
set wr_vecnames
set wr_singlescale
wrdata pi_wave.txt v(vddp) v(gip) v(gin) v(pip) v(pin) v(ck0) v(ck180) v(c) i(vddp) i(vddb) i(vddl)
.endc
.end
