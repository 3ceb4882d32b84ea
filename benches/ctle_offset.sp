* comet-rx ctle offset bench: ctle1 -> ctle2 output offset at the slicers under device mismatch
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
* Mismatch on (the kit's per-device Gaussian terms, fixed by the header's .option seed), process
* variation off. Sixteen copies of the data path at code 15 and sixteen at code 8 side by side,
* each copy drawing its own devices; inputs shorted at the pad common mode (2/3 of vdd). Prints
* the rms over the copies and the largest magnitude of ctle2's output offset v(outp) - v(outn) (at
* the slicer inputs, where design review R9 budgets it), in mV, at code 15 and at code 8. The
* slicers' input networks are lumped as in ctle bench (12.5 kohm a side to a common node).
* The 32 copies were written out once by a loop that is not kept; the deck is maintained by hand.
.param MC_MM_SWITCH=1
.include ../blocks/ctle1.spice
.include ../blocks/ctle2.spice
vdd vdd 0 dc {vdd}
vhi hi 0 dc {vdd}
vlo lo 0 dc 0
vin in 0 dc {vdd*2/3}
iac15_0 vdd iac15_0 dc 50u
ibc15_0 vdd ibc15_0 dc 50u
X1c15_0 in in mc15_0p mc15_0n hi hi hi hi iac15_0 vdd 0 ctle1
X2c15_0 mc15_0p mc15_0n oc15_0p oc15_0n hi hi hi hi ibc15_0 vdd 0 ctle2
rpc15_0 oc15_0p cmc15_0 12.5k
rnc15_0 oc15_0n cmc15_0 12.5k
iac15_1 vdd iac15_1 dc 50u
ibc15_1 vdd ibc15_1 dc 50u
X1c15_1 in in mc15_1p mc15_1n hi hi hi hi iac15_1 vdd 0 ctle1
X2c15_1 mc15_1p mc15_1n oc15_1p oc15_1n hi hi hi hi ibc15_1 vdd 0 ctle2
rpc15_1 oc15_1p cmc15_1 12.5k
rnc15_1 oc15_1n cmc15_1 12.5k
iac15_2 vdd iac15_2 dc 50u
ibc15_2 vdd ibc15_2 dc 50u
X1c15_2 in in mc15_2p mc15_2n hi hi hi hi iac15_2 vdd 0 ctle1
X2c15_2 mc15_2p mc15_2n oc15_2p oc15_2n hi hi hi hi ibc15_2 vdd 0 ctle2
rpc15_2 oc15_2p cmc15_2 12.5k
rnc15_2 oc15_2n cmc15_2 12.5k
iac15_3 vdd iac15_3 dc 50u
ibc15_3 vdd ibc15_3 dc 50u
X1c15_3 in in mc15_3p mc15_3n hi hi hi hi iac15_3 vdd 0 ctle1
X2c15_3 mc15_3p mc15_3n oc15_3p oc15_3n hi hi hi hi ibc15_3 vdd 0 ctle2
rpc15_3 oc15_3p cmc15_3 12.5k
rnc15_3 oc15_3n cmc15_3 12.5k
iac15_4 vdd iac15_4 dc 50u
ibc15_4 vdd ibc15_4 dc 50u
X1c15_4 in in mc15_4p mc15_4n hi hi hi hi iac15_4 vdd 0 ctle1
X2c15_4 mc15_4p mc15_4n oc15_4p oc15_4n hi hi hi hi ibc15_4 vdd 0 ctle2
rpc15_4 oc15_4p cmc15_4 12.5k
rnc15_4 oc15_4n cmc15_4 12.5k
iac15_5 vdd iac15_5 dc 50u
ibc15_5 vdd ibc15_5 dc 50u
X1c15_5 in in mc15_5p mc15_5n hi hi hi hi iac15_5 vdd 0 ctle1
X2c15_5 mc15_5p mc15_5n oc15_5p oc15_5n hi hi hi hi ibc15_5 vdd 0 ctle2
rpc15_5 oc15_5p cmc15_5 12.5k
rnc15_5 oc15_5n cmc15_5 12.5k
iac15_6 vdd iac15_6 dc 50u
ibc15_6 vdd ibc15_6 dc 50u
X1c15_6 in in mc15_6p mc15_6n hi hi hi hi iac15_6 vdd 0 ctle1
X2c15_6 mc15_6p mc15_6n oc15_6p oc15_6n hi hi hi hi ibc15_6 vdd 0 ctle2
rpc15_6 oc15_6p cmc15_6 12.5k
rnc15_6 oc15_6n cmc15_6 12.5k
iac15_7 vdd iac15_7 dc 50u
ibc15_7 vdd ibc15_7 dc 50u
X1c15_7 in in mc15_7p mc15_7n hi hi hi hi iac15_7 vdd 0 ctle1
X2c15_7 mc15_7p mc15_7n oc15_7p oc15_7n hi hi hi hi ibc15_7 vdd 0 ctle2
rpc15_7 oc15_7p cmc15_7 12.5k
rnc15_7 oc15_7n cmc15_7 12.5k
iac15_8 vdd iac15_8 dc 50u
ibc15_8 vdd ibc15_8 dc 50u
X1c15_8 in in mc15_8p mc15_8n hi hi hi hi iac15_8 vdd 0 ctle1
X2c15_8 mc15_8p mc15_8n oc15_8p oc15_8n hi hi hi hi ibc15_8 vdd 0 ctle2
rpc15_8 oc15_8p cmc15_8 12.5k
rnc15_8 oc15_8n cmc15_8 12.5k
iac15_9 vdd iac15_9 dc 50u
ibc15_9 vdd ibc15_9 dc 50u
X1c15_9 in in mc15_9p mc15_9n hi hi hi hi iac15_9 vdd 0 ctle1
X2c15_9 mc15_9p mc15_9n oc15_9p oc15_9n hi hi hi hi ibc15_9 vdd 0 ctle2
rpc15_9 oc15_9p cmc15_9 12.5k
rnc15_9 oc15_9n cmc15_9 12.5k
iac15_10 vdd iac15_10 dc 50u
ibc15_10 vdd ibc15_10 dc 50u
X1c15_10 in in mc15_10p mc15_10n hi hi hi hi iac15_10 vdd 0 ctle1
X2c15_10 mc15_10p mc15_10n oc15_10p oc15_10n hi hi hi hi ibc15_10 vdd 0 ctle2
rpc15_10 oc15_10p cmc15_10 12.5k
rnc15_10 oc15_10n cmc15_10 12.5k
iac15_11 vdd iac15_11 dc 50u
ibc15_11 vdd ibc15_11 dc 50u
X1c15_11 in in mc15_11p mc15_11n hi hi hi hi iac15_11 vdd 0 ctle1
X2c15_11 mc15_11p mc15_11n oc15_11p oc15_11n hi hi hi hi ibc15_11 vdd 0 ctle2
rpc15_11 oc15_11p cmc15_11 12.5k
rnc15_11 oc15_11n cmc15_11 12.5k
iac15_12 vdd iac15_12 dc 50u
ibc15_12 vdd ibc15_12 dc 50u
X1c15_12 in in mc15_12p mc15_12n hi hi hi hi iac15_12 vdd 0 ctle1
X2c15_12 mc15_12p mc15_12n oc15_12p oc15_12n hi hi hi hi ibc15_12 vdd 0 ctle2
rpc15_12 oc15_12p cmc15_12 12.5k
rnc15_12 oc15_12n cmc15_12 12.5k
iac15_13 vdd iac15_13 dc 50u
ibc15_13 vdd ibc15_13 dc 50u
X1c15_13 in in mc15_13p mc15_13n hi hi hi hi iac15_13 vdd 0 ctle1
X2c15_13 mc15_13p mc15_13n oc15_13p oc15_13n hi hi hi hi ibc15_13 vdd 0 ctle2
rpc15_13 oc15_13p cmc15_13 12.5k
rnc15_13 oc15_13n cmc15_13 12.5k
iac15_14 vdd iac15_14 dc 50u
ibc15_14 vdd ibc15_14 dc 50u
X1c15_14 in in mc15_14p mc15_14n hi hi hi hi iac15_14 vdd 0 ctle1
X2c15_14 mc15_14p mc15_14n oc15_14p oc15_14n hi hi hi hi ibc15_14 vdd 0 ctle2
rpc15_14 oc15_14p cmc15_14 12.5k
rnc15_14 oc15_14n cmc15_14 12.5k
iac15_15 vdd iac15_15 dc 50u
ibc15_15 vdd ibc15_15 dc 50u
X1c15_15 in in mc15_15p mc15_15n hi hi hi hi iac15_15 vdd 0 ctle1
X2c15_15 mc15_15p mc15_15n oc15_15p oc15_15n hi hi hi hi ibc15_15 vdd 0 ctle2
rpc15_15 oc15_15p cmc15_15 12.5k
rnc15_15 oc15_15n cmc15_15 12.5k
iac8_0 vdd iac8_0 dc 50u
ibc8_0 vdd ibc8_0 dc 50u
X1c8_0 in in mc8_0p mc8_0n hi lo lo lo iac8_0 vdd 0 ctle1
X2c8_0 mc8_0p mc8_0n oc8_0p oc8_0n hi lo lo lo ibc8_0 vdd 0 ctle2
rpc8_0 oc8_0p cmc8_0 12.5k
rnc8_0 oc8_0n cmc8_0 12.5k
iac8_1 vdd iac8_1 dc 50u
ibc8_1 vdd ibc8_1 dc 50u
X1c8_1 in in mc8_1p mc8_1n hi lo lo lo iac8_1 vdd 0 ctle1
X2c8_1 mc8_1p mc8_1n oc8_1p oc8_1n hi lo lo lo ibc8_1 vdd 0 ctle2
rpc8_1 oc8_1p cmc8_1 12.5k
rnc8_1 oc8_1n cmc8_1 12.5k
iac8_2 vdd iac8_2 dc 50u
ibc8_2 vdd ibc8_2 dc 50u
X1c8_2 in in mc8_2p mc8_2n hi lo lo lo iac8_2 vdd 0 ctle1
X2c8_2 mc8_2p mc8_2n oc8_2p oc8_2n hi lo lo lo ibc8_2 vdd 0 ctle2
rpc8_2 oc8_2p cmc8_2 12.5k
rnc8_2 oc8_2n cmc8_2 12.5k
iac8_3 vdd iac8_3 dc 50u
ibc8_3 vdd ibc8_3 dc 50u
X1c8_3 in in mc8_3p mc8_3n hi lo lo lo iac8_3 vdd 0 ctle1
X2c8_3 mc8_3p mc8_3n oc8_3p oc8_3n hi lo lo lo ibc8_3 vdd 0 ctle2
rpc8_3 oc8_3p cmc8_3 12.5k
rnc8_3 oc8_3n cmc8_3 12.5k
iac8_4 vdd iac8_4 dc 50u
ibc8_4 vdd ibc8_4 dc 50u
X1c8_4 in in mc8_4p mc8_4n hi lo lo lo iac8_4 vdd 0 ctle1
X2c8_4 mc8_4p mc8_4n oc8_4p oc8_4n hi lo lo lo ibc8_4 vdd 0 ctle2
rpc8_4 oc8_4p cmc8_4 12.5k
rnc8_4 oc8_4n cmc8_4 12.5k
iac8_5 vdd iac8_5 dc 50u
ibc8_5 vdd ibc8_5 dc 50u
X1c8_5 in in mc8_5p mc8_5n hi lo lo lo iac8_5 vdd 0 ctle1
X2c8_5 mc8_5p mc8_5n oc8_5p oc8_5n hi lo lo lo ibc8_5 vdd 0 ctle2
rpc8_5 oc8_5p cmc8_5 12.5k
rnc8_5 oc8_5n cmc8_5 12.5k
iac8_6 vdd iac8_6 dc 50u
ibc8_6 vdd ibc8_6 dc 50u
X1c8_6 in in mc8_6p mc8_6n hi lo lo lo iac8_6 vdd 0 ctle1
X2c8_6 mc8_6p mc8_6n oc8_6p oc8_6n hi lo lo lo ibc8_6 vdd 0 ctle2
rpc8_6 oc8_6p cmc8_6 12.5k
rnc8_6 oc8_6n cmc8_6 12.5k
iac8_7 vdd iac8_7 dc 50u
ibc8_7 vdd ibc8_7 dc 50u
X1c8_7 in in mc8_7p mc8_7n hi lo lo lo iac8_7 vdd 0 ctle1
X2c8_7 mc8_7p mc8_7n oc8_7p oc8_7n hi lo lo lo ibc8_7 vdd 0 ctle2
rpc8_7 oc8_7p cmc8_7 12.5k
rnc8_7 oc8_7n cmc8_7 12.5k
iac8_8 vdd iac8_8 dc 50u
ibc8_8 vdd ibc8_8 dc 50u
X1c8_8 in in mc8_8p mc8_8n hi lo lo lo iac8_8 vdd 0 ctle1
X2c8_8 mc8_8p mc8_8n oc8_8p oc8_8n hi lo lo lo ibc8_8 vdd 0 ctle2
rpc8_8 oc8_8p cmc8_8 12.5k
rnc8_8 oc8_8n cmc8_8 12.5k
iac8_9 vdd iac8_9 dc 50u
ibc8_9 vdd ibc8_9 dc 50u
X1c8_9 in in mc8_9p mc8_9n hi lo lo lo iac8_9 vdd 0 ctle1
X2c8_9 mc8_9p mc8_9n oc8_9p oc8_9n hi lo lo lo ibc8_9 vdd 0 ctle2
rpc8_9 oc8_9p cmc8_9 12.5k
rnc8_9 oc8_9n cmc8_9 12.5k
iac8_10 vdd iac8_10 dc 50u
ibc8_10 vdd ibc8_10 dc 50u
X1c8_10 in in mc8_10p mc8_10n hi lo lo lo iac8_10 vdd 0 ctle1
X2c8_10 mc8_10p mc8_10n oc8_10p oc8_10n hi lo lo lo ibc8_10 vdd 0 ctle2
rpc8_10 oc8_10p cmc8_10 12.5k
rnc8_10 oc8_10n cmc8_10 12.5k
iac8_11 vdd iac8_11 dc 50u
ibc8_11 vdd ibc8_11 dc 50u
X1c8_11 in in mc8_11p mc8_11n hi lo lo lo iac8_11 vdd 0 ctle1
X2c8_11 mc8_11p mc8_11n oc8_11p oc8_11n hi lo lo lo ibc8_11 vdd 0 ctle2
rpc8_11 oc8_11p cmc8_11 12.5k
rnc8_11 oc8_11n cmc8_11 12.5k
iac8_12 vdd iac8_12 dc 50u
ibc8_12 vdd ibc8_12 dc 50u
X1c8_12 in in mc8_12p mc8_12n hi lo lo lo iac8_12 vdd 0 ctle1
X2c8_12 mc8_12p mc8_12n oc8_12p oc8_12n hi lo lo lo ibc8_12 vdd 0 ctle2
rpc8_12 oc8_12p cmc8_12 12.5k
rnc8_12 oc8_12n cmc8_12 12.5k
iac8_13 vdd iac8_13 dc 50u
ibc8_13 vdd ibc8_13 dc 50u
X1c8_13 in in mc8_13p mc8_13n hi lo lo lo iac8_13 vdd 0 ctle1
X2c8_13 mc8_13p mc8_13n oc8_13p oc8_13n hi lo lo lo ibc8_13 vdd 0 ctle2
rpc8_13 oc8_13p cmc8_13 12.5k
rnc8_13 oc8_13n cmc8_13 12.5k
iac8_14 vdd iac8_14 dc 50u
ibc8_14 vdd ibc8_14 dc 50u
X1c8_14 in in mc8_14p mc8_14n hi lo lo lo iac8_14 vdd 0 ctle1
X2c8_14 mc8_14p mc8_14n oc8_14p oc8_14n hi lo lo lo ibc8_14 vdd 0 ctle2
rpc8_14 oc8_14p cmc8_14 12.5k
rnc8_14 oc8_14n cmc8_14 12.5k
iac8_15 vdd iac8_15 dc 50u
ibc8_15 vdd ibc8_15 dc 50u
X1c8_15 in in mc8_15p mc8_15n hi lo lo lo iac8_15 vdd 0 ctle1
X2c8_15 mc8_15p mc8_15n oc8_15p oc8_15n hi lo lo lo ibc8_15 vdd 0 ctle2
rpc8_15 oc8_15p cmc8_15 12.5k
rnc8_15 oc8_15n cmc8_15 12.5k
.control
set num_threads=1
op
let s15 = 0
let w15 = 0
let o = (v(oc15_0p) - v(oc15_0n))*1e3
let s15 = s15 + o*o
let w15 = (abs(o) gt w15)*abs(o) + (abs(o) le w15)*w15
let o = (v(oc15_1p) - v(oc15_1n))*1e3
let s15 = s15 + o*o
let w15 = (abs(o) gt w15)*abs(o) + (abs(o) le w15)*w15
let o = (v(oc15_2p) - v(oc15_2n))*1e3
let s15 = s15 + o*o
let w15 = (abs(o) gt w15)*abs(o) + (abs(o) le w15)*w15
let o = (v(oc15_3p) - v(oc15_3n))*1e3
let s15 = s15 + o*o
let w15 = (abs(o) gt w15)*abs(o) + (abs(o) le w15)*w15
let o = (v(oc15_4p) - v(oc15_4n))*1e3
let s15 = s15 + o*o
let w15 = (abs(o) gt w15)*abs(o) + (abs(o) le w15)*w15
let o = (v(oc15_5p) - v(oc15_5n))*1e3
let s15 = s15 + o*o
let w15 = (abs(o) gt w15)*abs(o) + (abs(o) le w15)*w15
let o = (v(oc15_6p) - v(oc15_6n))*1e3
let s15 = s15 + o*o
let w15 = (abs(o) gt w15)*abs(o) + (abs(o) le w15)*w15
let o = (v(oc15_7p) - v(oc15_7n))*1e3
let s15 = s15 + o*o
let w15 = (abs(o) gt w15)*abs(o) + (abs(o) le w15)*w15
let o = (v(oc15_8p) - v(oc15_8n))*1e3
let s15 = s15 + o*o
let w15 = (abs(o) gt w15)*abs(o) + (abs(o) le w15)*w15
let o = (v(oc15_9p) - v(oc15_9n))*1e3
let s15 = s15 + o*o
let w15 = (abs(o) gt w15)*abs(o) + (abs(o) le w15)*w15
let o = (v(oc15_10p) - v(oc15_10n))*1e3
let s15 = s15 + o*o
let w15 = (abs(o) gt w15)*abs(o) + (abs(o) le w15)*w15
let o = (v(oc15_11p) - v(oc15_11n))*1e3
let s15 = s15 + o*o
let w15 = (abs(o) gt w15)*abs(o) + (abs(o) le w15)*w15
let o = (v(oc15_12p) - v(oc15_12n))*1e3
let s15 = s15 + o*o
let w15 = (abs(o) gt w15)*abs(o) + (abs(o) le w15)*w15
let o = (v(oc15_13p) - v(oc15_13n))*1e3
let s15 = s15 + o*o
let w15 = (abs(o) gt w15)*abs(o) + (abs(o) le w15)*w15
let o = (v(oc15_14p) - v(oc15_14n))*1e3
let s15 = s15 + o*o
let w15 = (abs(o) gt w15)*abs(o) + (abs(o) le w15)*w15
let o = (v(oc15_15p) - v(oc15_15n))*1e3
let s15 = s15 + o*o
let w15 = (abs(o) gt w15)*abs(o) + (abs(o) le w15)*w15
let offset_rms_mv = sqrt(s15/16)
let offset_max_mv = w15
echo "offset_rms_mv = $&offset_rms_mv"
echo "offset_max_mv = $&offset_max_mv"
let s8 = 0
let w8 = 0
let o = (v(oc8_0p) - v(oc8_0n))*1e3
let s8 = s8 + o*o
let w8 = (abs(o) gt w8)*abs(o) + (abs(o) le w8)*w8
let o = (v(oc8_1p) - v(oc8_1n))*1e3
let s8 = s8 + o*o
let w8 = (abs(o) gt w8)*abs(o) + (abs(o) le w8)*w8
let o = (v(oc8_2p) - v(oc8_2n))*1e3
let s8 = s8 + o*o
let w8 = (abs(o) gt w8)*abs(o) + (abs(o) le w8)*w8
let o = (v(oc8_3p) - v(oc8_3n))*1e3
let s8 = s8 + o*o
let w8 = (abs(o) gt w8)*abs(o) + (abs(o) le w8)*w8
let o = (v(oc8_4p) - v(oc8_4n))*1e3
let s8 = s8 + o*o
let w8 = (abs(o) gt w8)*abs(o) + (abs(o) le w8)*w8
let o = (v(oc8_5p) - v(oc8_5n))*1e3
let s8 = s8 + o*o
let w8 = (abs(o) gt w8)*abs(o) + (abs(o) le w8)*w8
let o = (v(oc8_6p) - v(oc8_6n))*1e3
let s8 = s8 + o*o
let w8 = (abs(o) gt w8)*abs(o) + (abs(o) le w8)*w8
let o = (v(oc8_7p) - v(oc8_7n))*1e3
let s8 = s8 + o*o
let w8 = (abs(o) gt w8)*abs(o) + (abs(o) le w8)*w8
let o = (v(oc8_8p) - v(oc8_8n))*1e3
let s8 = s8 + o*o
let w8 = (abs(o) gt w8)*abs(o) + (abs(o) le w8)*w8
let o = (v(oc8_9p) - v(oc8_9n))*1e3
let s8 = s8 + o*o
let w8 = (abs(o) gt w8)*abs(o) + (abs(o) le w8)*w8
let o = (v(oc8_10p) - v(oc8_10n))*1e3
let s8 = s8 + o*o
let w8 = (abs(o) gt w8)*abs(o) + (abs(o) le w8)*w8
let o = (v(oc8_11p) - v(oc8_11n))*1e3
let s8 = s8 + o*o
let w8 = (abs(o) gt w8)*abs(o) + (abs(o) le w8)*w8
let o = (v(oc8_12p) - v(oc8_12n))*1e3
let s8 = s8 + o*o
let w8 = (abs(o) gt w8)*abs(o) + (abs(o) le w8)*w8
let o = (v(oc8_13p) - v(oc8_13n))*1e3
let s8 = s8 + o*o
let w8 = (abs(o) gt w8)*abs(o) + (abs(o) le w8)*w8
let o = (v(oc8_14p) - v(oc8_14n))*1e3
let s8 = s8 + o*o
let w8 = (abs(o) gt w8)*abs(o) + (abs(o) le w8)*w8
let o = (v(oc8_15p) - v(oc8_15n))*1e3
let s8 = s8 + o*o
let w8 = (abs(o) gt w8)*abs(o) + (abs(o) le w8)*w8
let offset8_rms_mv = sqrt(s8/16)
let offset8_max_mv = w8
echo "offset8_rms_mv = $&offset8_rms_mv"
echo "offset8_max_mv = $&offset8_max_mv"
.endc
.end
