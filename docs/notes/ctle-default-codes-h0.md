# ctle: the main cursor left R4's window at codes 8/8; register defaults 13/13, then 12/12 (design review R4, P1)

**Failure.** With both CTLEs at code 8 the main cursor at the data-slicer input was 231 / 268 / 178 mV
at tt / ss / ff (lane bench, schematic): over the 110 to 200 mV that design review R4 sets, and at ss,
with the error slicer's offset, past the threshold DAC's span (P1).

**Cause.** The data path's gain in the pulse's band is about 1.5 to 1.7 times higher at ss than at ff
at any one code: the degeneration's RC products move +33 % / -26 % with the resistors and MIM
capacitors, so the boost band slides down at ss, and the termination is 116 against 83 ohm
differential (docs/notes/ctle-main-cursor-window.md, the scratch-channel estimate this supersedes for
the committed channel). A part does not know its corner, so the codes are one register default.

**Measured** (comet.lane's pulse_response and best_phase at the slicer input, h0 at the best-eye phase;
build/thr/scratch/h0.py and the thr bench, schematic; the eye is the pulse's peak-distortion estimate
2*(h0 - sum|h_k|)):

| ctle1/ctle2 | h0 ss | h0 ff | ss / ff | eye estimate ss / ff |
|---|---|---|---|---|
| 8/8 | 268 | 178 | 1.51 | (lane bench) |
| 12/12 | 210.3 | 127.9 | 1.64 | 291.7 / 214.5 |
| 13/12 | 202.9 | 121.6 | 1.67 | 257.5 / 192.7 |
| 13/13 | 193.7 | 115.2 | 1.68 | 230.0 / 172.8 |
| 14/13 | 173.6 | 109.1 | 1.59 | 210.1 / 152.7 |
| 15/15 | 143.0 | 88.6 | 1.61 | 128.3 / 92.2 |

**Fix.** Register defaults ctle1 = 13, ctle2 = 13: h0 157.7 / 193.7 / 115.2 mV at tt / ss / ff (thr
bench), inside 110 to 200 mV at every corner, with the eye estimate 208 / 230 / 173 mV, above the
114 mV that the half-eye budget needs. With the threshold DAC of docs/notes/dac-thr-common-mode.md and
4 sigma of the error slicer's untrimmed offset (15.3 / 15.5 / 15.5 mV rms, 16 copies, seed 1; another
seed gave 11.4 / 11.7 / 11.4) the headroom is 19.3 / 13.6 / 24.1 codes, at least the 8 that P1 asks. No CTLE device changed: the boost row
(benches/ctle.sp, code 15) is as before.

**Left open.** The window is met with little to spare: 3 % at ss (193.7 against 200) and 5 % at ff
(115.2 against 110), since the ss/ff ratio (1.6 to 1.7 at codes 12 to 15) nearly fills the window's
1.82. Extraction or a channel change can push one corner out. The way to more margin is a data path
whose in-band gain moves less between ss and ff (a gain code, or a degeneration zero set by a ratio
rather than an RC product); not done here. The lane bench still picks its own CTLE codes from its
candidates (15/15, 12/12, 8/8, 15/8), which do not hold the register default 13/13.
The register defaults themselves are CTLE1_INIT and CTLE2_INIT of rtl/regs.sv (8 and 8 when this was
written); the thr bench reads them from there, so it judges 13/13 only once they say 13.

**Second failure: 13/13 over-equalised the pulse.** With the register defaults at 13/13 the model
bench at ff (`signoff sim signoff/comet_rx.toml model --corner ff`, schematic) gave ber_decades =
11.6 at +200 ppm, under the specification's 12: the RTL CDR locked 102 ps before the best-eye phase
(eye 126 mV there against 164 mV at the best phase). **Cause.** At 13/13 the pulse at the slicer has
a negative first post-cursor (h+1 = -16.5 / -18.0 / -11.0 mV at tt / ss / ff against h-1 = 0.3 /
2.8 / 0.1 mV at the best phase), and a sign-sign Mueller-Muller loop settles where h+1 = h-1: 73 to
76 ps early at every corner. A scan of CTLE codes (linkparams' pulse at each code, the committed
parameter set otherwise; build/lead/ctlescan, schematic) gave, for the static MM lock point against
the best phase, and h0 at tt / ss / ff:

| ctle1/ctle2 | h0 tt / ss / ff (mV) | MM lock - best (ps) tt / ss / ff | worst-case eye at the lock, ss / ff (mV) |
|---|---|---|---|
| 11/11 | 182 / 221 / 138 | -4 / -10 / -5 | 322 / 222 |
| 12/12 | 171 / 208 / 126 | -27 / -24 / -3 | 264 / 204 |
| 13/13 | 156 / 193 / 115 | -73 / -76 / -76 | 215 / 146 |
| 11/13 | 167 / 204 / 123 | -37 / -37 / -20 | 248 / 189 |

**Fix.** Register defaults 12/12. h0 at ss is 208 mV, 4 % over R4's 200 mV window (a budget, kept
as the project's row h0_window and listed as missed); what the window is for, dLev's headroom in the
threshold DAC (P1), holds: (325.9 - 208.2 - 4 x 15.5) / 5.19 = 10.7 codes at ss by the thr bench's
13/13 span and sigma (the sign-off run's thr bench gives the figure at 12/12). 11/11 would put h0 at
ss to 221 mV and the headroom to about 8 codes. The way to meet both is still a data path whose
in-band gain moves less between ss and ff.
