# sa_latch: output latch loaded the regeneration nodes by its state

**Symptom.** First cut: a NAND SR latch straight on the StrongARM's regeneration nodes rn/rp. With
±10 mV alternating input (scratch clock-to-output deck, tt, cm 1.3 V) the slicer always returned the
previous decision: rn won every cycle. A second cut drove the outputs from PMOS gated by rn/rp and
NMOS gated by buffered copies; it decided wrongly at ff with +10 mV in (same deck, ff).

**Cause.** Both forms put a load on rn/rp that depends on the state held: the NAND input whose
other input is high has its NMOS channel formed (about 2 fF more on that node), and an output PMOS
gated by rn sees a full-swing Miller step only when its output is low. During the common-mode fall
both nodes discharge by about 1 V together, so a few fF of imbalance is worth tens of mV at the
input: a hysteresis towards the last decision.

**Fix.** Only inverters touch rn/rp (sp = not rn, sn = not rp; their output starts low every cycle, so
the load is the same at every decision). The outputs are driven in parallel from sp/sn and a second
inversion spb/snb, with weak keepers to hold through reset. Alternating ±1 mV then decides correctly at
tt, ss and ff (scratch clock-to-output deck). A cross-coupled SR behind the buffers also worked but
released its second output 90 ps after the first at ss; the parallel drive removed that.
