# layout: the guard rings' tap lay partly outside its implant

**Failure.** In the drawn front end, the inner 0.135 um of every guard ring's tap was under neither
nsdm nor psdm: 13 rings (both pads' clamps, the rail clamp's four rows and its trigger inverters' five
transistors), 140.7 um2 of tap in all. The kit's rule that diffusion and tap lie under n+ or p+ select
flags it; the sign-off's DRC of the front end (the kit's KLayout deck and Magic's full rules) passed
it.

**Cause.** `ring()` in `layout/frontend.py` stopped each side's implant 0.135 um short of the tap's
inner edge, where `finger_array` meant it to reach 0.135 um past it, to half the 0.27 um tap-to-
diffusion gap.

**Fix.** The ring's implant covers the whole tap, 0.125 um past it outside; inside it reaches half the
0.27 um gap and butts the device's implant, except on the gate-tie side, where it stops 0.125 um in so
that a p+ ring keeps 0.11 um from the poly bar's contacts (licon.9). The extracted front end is
unchanged (`make extract`, netlist compared line by line), `signoff run signoff/frontend.toml` passes,
and `tests/test_frontend_layout.py` checks that no diffusion or tap is left outside nsdm and psdm (it
reports the 140.7 um2 on the earlier drawing).
