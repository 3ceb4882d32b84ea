* clkdiv4 -- load enables and the 250 MHz clock for the four deserialisers (comet-rx)
*
* A 2-bit twisted-ring (Johnson) counter on ck0 falling, a = not b, b = a, reset to 00 by rstb low
* (asynchronous). It steps 00 -> 01 -> 11 -> 10 (b a); one bit changes a step, so its decode cannot
* glitch.
*   ld0   = (state is 00), registered: a third flip-flop on ck0 falling takes (state is 10), so ld0
*           follows ck0 falling by one flip-flop delay and is high for one ck0 period around every
*           fourth ck0 rising edge, where the even deserialisers load. 0 while rstb = 0.
*   ld180 = ld0 retimed on ck180 falling (= ck0 rising): high around the following ck180 rising
*           edge, where the odd deserialisers load.
*   ck250 = b: a 50 % clock that rises at the ck0 falling edge 1.5 ns after the ck0 rising edge at
*           which ld0 loads, i.e. 1 ns after the odd nibble loads and 2.5 ns before the even
*           nibble changes again.
* Design review R1; levels and timing as in the block interfaces page (clkdiv4). The reset may be
* released at any time: both counter bits leave it at 0 and the next state, 01, is legal whichever
* edge takes it; the ld0 flip-flop's input is 0 throughout the reset.
* 92 transistors. Devices: sky130_fd_pr__nfet_01v8 / pfet_01v8, all L = 0.15 um; drain and source
* areas are single-finger estimates (a = 0.29 W, p = 2 (W + 0.29)).
*
* Timing, schematic, at 50 % of vdd, tt / ss / ff (deser hand-off bench, the pytest deser test's
* deck: ld0 and ld180 each drive one deserialiser and 10 fF for the second):
*   ck0 falling to ld0            185-198 / 244-257 / 147-156 ps
*   ck180 falling to ld180        176-181 / 232-239 / 142-145 ps
*   ck0 falling to ck250          232-256 / 312-337 / 184-200 ps

* ---------------------------------------------------------------------------------------------
* clkdiv4_dffr: master-slave flip-flop, q follows d at the rising edge of c (cb = not c), q = 0
* while rstb = 0 (asynchronous). As deser4_dff, with the master inverter a NAND (mb = 1) and the
* slave keeper a clocked NAND (sl = 1), so that the reset holds in either clock phase. 20 devices.
.subckt clkdiv4_dffr d q c cb rstb vdd vss
XTmn d  cb m  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTmp d  c  m  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* mb = nand(m, rstb): series n pair at 2x width to match one minimum inverter, p on m 3x as in
* deser4_dff (mb charges sl through the slave gate)
XNmp1 mb m    vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
XNmp2 mb rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNmn1 mb m    nm  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNmn2 nm rstb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* master keeper mb -> m, on while c is high
XKmp1 km1 mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKmp2 m   cb km1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKmn2 m   c  km2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKmn1 km2 mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* slave, transparent while c is high; p 2x, as a rising sl comes mostly through it
XTsn mb c  sl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTsp mb cb sl vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* q drives the next flip-flop, the bb inverter and the ld0 decode: minimum
XIsn q sl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIsp q sl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* slave keeper sl = nand(q, rstb), on while c is low; with rstb = 0 it pulls sl high (q = 0)
XKsp1 ks1 q    vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKsp3 ks1 rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKsp2 sl  c    ks1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKsn2 sl  cb   ks2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKsn1 ks2 q    ks3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKsn3 ks3 rstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends clkdiv4_dffr

* ---------------------------------------------------------------------------------------------
* clkdiv4_dffr_x2: clkdiv4_dffr with a 3x output inverter (n 1.26 / p 2.52), for ld0.
.subckt clkdiv4_dffr_x2 d q c cb rstb vdd vss
XTmn d  cb m  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTmp d  c  m  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* mb = nand(m, rstb): series n pair at 2x width to match one minimum inverter, p on m 3x as in
* deser4_dff (mb charges sl through the slave gate)
XNmp1 mb m    vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
XNmp2 mb rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNmn1 mb m    nm  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNmn2 nm rstb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* master keeper mb -> m, on while c is high
XKmp1 km1 mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKmp2 m   cb km1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKmn2 m   c  km2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKmn1 km2 mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* slave, transparent while c is high; p 2x, as a rising sl comes mostly through it
XTsn mb c  sl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTsp mb cb sl vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* q drives the ld pins of the two even deserialisers and the ld180 flip-flop (about 20 fF with wire)
XIsn q sl vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
XIsp q sl vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
* slave keeper sl = nand(q, rstb), on while c is low; with rstb = 0 it pulls sl high (q = 0)
XKsp1 ks1 q    vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKsp3 ks1 rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKsp2 sl  c    ks1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKsn2 sl  cb   ks2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKsn1 ks2 q    ks3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKsn3 ks3 rstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends clkdiv4_dffr_x2

* ---------------------------------------------------------------------------------------------
* clkdiv4_dff: the same flip-flop without reset (16 devices), for the ld180 retiming; its input
* ld0 is set by the reset, so it is defined one ck180 edge after the reset too.
.subckt clkdiv4_dff d q c cb vdd vss
XTmn d  cb m  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTmp d  c  m  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XImn mb m  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XImp mb m  vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
XKmp1 km1 mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKmp2 m   cb km1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKmn2 m   c  km2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKmn1 km2 mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTsn mb c  sl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTsp mb cb sl vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* q drives the ld pins of the two odd deserialisers (about 16 fF with wire): n 0.84 / p 1.68
XIsn q sl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIsp q sl vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XKsp1 ks1 q  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKsp2 sl  c  ks1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKsn2 sl  cb ks2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKsn1 ks2 q  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends clkdiv4_dff

* ---------------------------------------------------------------------------------------------
.subckt clkdiv4 ck0 ck180 rstb ld0 ld180 ck250 vdd vss
* Local clocks, one inverter pair a phase. c0b / c0d carry 3 flip-flops x 4 gates (5 to 6.3 um,
* about 4 to 5 minimum-inverter loads) plus the next inverter: 3x-minimum inverters keep the
* fan-out near 2, about 45 ps a stage at tt (minimum-inverter delay table: 26 ps + 15.5 ps a
* fan-out). c1b / c1d carry one flip-flop: 2x-minimum. Pin loads (scratch pin-charge deck, tt,
* charge over one rising edge / vdd): ck0 4.8 fF, ck180 3.2 fF.
XA1n c0b ck0 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
XA1p c0b ck0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
XA2n c0d c0b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
XA2p c0d c0b vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
XB1n c1b ck180 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XB1p c1b ck180 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XB2n c1d c1b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XB2p c1d c1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* counter on ck0 falling (c = c0b): a <= not b, b <= a
Xa bb a c0b c0d rstb vdd vss clkdiv4_dffr
Xb a  b c0b c0d rstb vdd vss clkdiv4_dffr
* bb = not b: the D of a, one input of the ld0 decode, and the first stage of the ck250 driver
XBbn bb b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBbp bb b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* ck250 = b, driving the logic's clock input and its wire (about 20 fF): n 0.84 / p 1.68
XCkn ck250 bb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XCkp ck250 bb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* ld0 is registered, so that it follows ck0 falling by one flip-flop delay and no gate: its D is
* nor(bb, a) = (state is 10), the state before 00. The decode has a whole period, so it is minimum
* (series p 0.84). Reset holds ld0 at 0; the first ld0 comes in the first state 00 after it.
XDn1 ldn bb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDn2 ldn a  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDp1 dp  bb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XDp2 ldn a  dp  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xl ldn ld0 c0b c0d rstb vdd vss clkdiv4_dffr_x2

* ld180: ld0 retimed on ck180 falling (c = c1b), i.e. on ck0 rising
Xr ld0 ld180 c1b c1d vdd vss clkdiv4_dff
.ends clkdiv4
