# ctle: at ss the best-eye codes put the main cursor above 200 mV (open, scratch channel)

**Failure.** Design review R4 holds the main cursor h0 at the slicer to 110 to 200 mV at every code in
use. A scratch estimate of the data path (a scratch Sdd21 of the channel at 14.0 dB loss at 1 GHz,
turned into a one-bit pulse of a 0.5 V symbol and driven as a Thevenin source of 50 ohm a side with the
100 fF bond pads into frontend -> ctle1 -> ctle2 -> four lumped slicers, schematic, codes 0 to 15) gave
the widest peak-distortion eye at code 8 (tt, h0 226 mV, eye 343 mVpp), code 6 (ss, h0 286 mV, eye 411
mVpp) and code 10 (ff, h0 149 mV, eye 236 mVpp). The pulse at the pads peaked at 195 / 211 / 178 mV
there, above the architecture's 150 mV.

**Cause.** The CTLE's gain in the pulse's band runs 2.3 dB higher at ss than at ff (gain at 1 GHz +2.1
dB at ss, -0.2 dB at ff, code 15, ctle bench): the RC products of the degeneration move +33 % / -26 %
with the resistors and MIM capacitors, so the boost band slides down at ss. The termination adds 18 %
more at the pads (116 against 83 ohm differential). Code 15 over-equalises this channel at every corner
(boost 16.5 to 17.6 dB against 14 dB of loss).

**Fix (not done).** Codes with h0 at or under 200 mV exist at every corner with wide eyes: tt code 10
(h0 195 mV, eye 326 mVpp), ss code 12 (200 mV, 291 mVpp), ff code 6 (199 mV, 212 mVpp). If the lane's
pulse at the pads is the architecture's 150 mV, the best-eye codes fall inside the window (scaled: 174 /
203 / 126 mV). To be settled on the committed channel by the lane's model, which picks the codes; a gain
code or less HF gain in ctle2 is the way if it is not.
